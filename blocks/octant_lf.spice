.subckt octant_lf out vt_force vmid vss
.param r_zero_l=75.8 c1_units=12 c2_side=27.2

* ZERO RESISTOR
* 25 kohm at 325 ohm per square, for zeta about 1 (R C1 wn / 2) at Kvco 80 MHz/V, Icp 200 uA;
* rescale l with the measured Kvco, keeping R C1 wn / 2 near 1
xr out zero vss sky130_fd_pr__res_high_po w=1 l={r_zero_l} $ 25 kohm, zeta about 1

* INTEGRATING CAPACITOR
* 15 pF in 1.27 pF units of 25 x 25 um; wn = sqrt(Icp Kvco / (2 pi N C1)) about 5.8e6 rad/s,
* closed-loop bandwidth 2.3 to 2.5 MHz in the model with the measured blocks and the varactors on vtune
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult={c1_units} m={c1_units} $ 15 pF, model bandwidth 2.3 to 2.5 MHz

* RIPPLE CAPACITOR
* Holds the pump's output through its pulses. The oscillator's varactors add about 1.4 pF on vtune, so
* the third pole 1 / (R C1 C2 / (C1 + C2)) sits near 2.6 MHz, close to the bandwidth;
* with the pump off, vtune carries a 3.2 GHz tone of about 28 mV from the varactors (doc/blocks.md)
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side} $ 1.5 pF, pump output

* BAND SEARCH CLAMP
xforce out vt_force vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low leakage when open
.ends octant_lf
