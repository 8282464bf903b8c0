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
* The inverter is AC coupled and held at its own threshold, so neither the input pair's offset nor the
* common mode reaches the output. Its threshold mismatch against the slow coupled edge (about 1.3 mV/ps)
* and the next inverter's against mid set the delay spread, so both are wide: 8 um nfets cut the threshold
* sigma and steepen mid. The input stage and the coupling are unchanged, so the ring sees the same load.
xcouple stage gate sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF against the gate
xfeedback gate mid vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kOhm bias, settles in a few ns
xselfp mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for threshold sigma and a steep mid
xselfn mid gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for threshold sigma and a steep mid

* OUTPUT INVERTERS
xinvap midb mid vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ threshold matched against mid's edge; 1.5 ratio centres duty at tt
xinvan midb mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ threshold matched against mid's edge
xoutp out midb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25 ps edge into 20 fF or a TSPC clock
xoutn out midb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 21 ps edge into 20 fF or a TSPC clock

.ends octant_c2c
