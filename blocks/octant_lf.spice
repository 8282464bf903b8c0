.subckt octant_lf out vt_force vmid vss
.param r_zero_l=55.9 c1_units=13 c2_side=6.8

* The loop is designed against the lock row's residual first, the bandwidth rows second, and takes the
* phase margin that remains (review D2, D10). The oscillator's 1.26 to 1.46 pF on vtune sits beside C2,
* so the capacitor ratio b = 1 + C1 / (C2 + Cvar) caps the margin; C2 is kept near 0.1 pF so that b is
* 9 to 12 and the margin is the design's, 53 to 58 deg in the model at tt, ss and ff.

* ZERO RESISTOR
* 18.5 kohm at 0.331 kohm a micrometre of length (the tt fit of the 75.8 um resistor read 25.0 kohm):
* with the pump's slope at lock (213 uA at tt), C1 15 pF and Kvco 84 MHz/V at the lock point the model
* reads about 2.4 MHz at tt; 21 kohm read 2.73 MHz, over the bandwidth row (design failures, loop)
xr out zero vss sky130_fd_pr__res_high_po w=1 l={r_zero_l} $ 18.5 kohm, bandwidth near 2.4 MHz in the model

* INTEGRATING CAPACITOR
* 16.5 pF in 1.27 pF units of 25 x 25 um; b = 1 + C1 / (C2 + Cvar) is 9 to 12 with the varactors'
* load; the thirteenth unit keeps the peaking under 2.8 dB where ff's lock lands on band 11 (1.49 pF)
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult={c1_units} m={c1_units} $ 16.5 pF, sets b near 11

* RIPPLE CAPACITOR
* 0.1 pF: the varactors' load on vtune already holds the pump's pulses (vtune dips a few mV at each
* reference edge); a larger C2 lowers b and the margin (1.5 pF capped it near 45 deg). With the pump
* off, vtune carries the oscillator's 3.2 GHz tone, larger than with 1.5 pF (doc/blocks.md)
xc2 out vss sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side} $ 0.1 pF, keeps b near 10

* BAND SEARCH CLAMP
xforce out vt_force vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low leakage when open
.ends octant_lf
