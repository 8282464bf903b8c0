.subckt octant_c2c inp inn out ib vdd vss

* BIAS MIRROR
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=7 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 uA tail

* INPUT PAIR
xinp stage inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for 2.5 mV offset sigma
xinn stageb inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for 2.5 mV offset sigma
xloadp vdd stage vss sky130_fd_pr__res_high_po w=1.41 l=11 $ 0.4 V swing at 140 uA
xloadn vdd stageb vss sky130_fd_pr__res_high_po w=1.41 l=11 $ balances the pair

* SELF-BIASED INVERTER
* The inverter is AC coupled and held at its own threshold, so the duty cycle does not follow the
* input common mode or the corner.
xcouple stage gate sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF against the gate
xfeedback gate mid vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kOhm bias
xselfp mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same ratio as the inverters
xselfn mid gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same ratio as the inverters

* OUTPUT INVERTERS
xinvap midb mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ restores edges
xinvan midb mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores edges
xoutp out midb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 20 fF
xoutn out midb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 fF

.ends octant_c2c
