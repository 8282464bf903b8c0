.subckt octant_lf out vt_force vmid vss
.param r_zero_l=84.9 c1_units=12 c2_side=15.8

* ZERO RESISTOR
* 28 kohm at 330 ohm per square; bandwidth about Icp R Kvco / N: 2.0 to 2.3 MHz for the measured
* Kvco of 55 to 71 MHz/V at the lock point (doc/blocks.md, loop filter)
xr out zero vss sky130_fd_pr__res_high_po w=1 l={r_zero_l} $ 28 kohm, 2.2 MHz at 63 MHz/V

* INTEGRATING CAPACITOR
* 15 pF in 1.25 pF units of 25 x 25 um; zeta = R C1 wn / 2 about 1.05 with
* wn = sqrt(Icp Kvco / (2 pi N C1)) about 4.6e6 rad/s at 63 MHz/V
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult={c1_units} m={c1_units} $ 15 pF, zeta about 1

* RIPPLE CAPACITOR
* Holds the pump's output through its pulses. The oscillator puts another 2.3 to 3.3 pF on vtune (its
* 1 pF ripple filter and the varactors), so the loop's C2 is about 3.3 pF, C1 / 4.5: the third pole
* 1 / (R C1 C2 / (C1 + C2)) sits near 2 MHz, at the bandwidth, and the closed loop peaks about 3.2 dB.
* The oscillator's 19 MHz filter keeps its 3.2 GHz ripple off this node (doc/blocks.md).
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side} $ 0.5 pF, pump output

* BAND SEARCH CLAMP
xforce out vt_force vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low leakage when open
.ends octant_lf
