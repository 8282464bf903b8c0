.subckt octant_pfd ref fb up upb dn dnb vdd vss

* UP FLOP, TRUE SINGLE PHASE, D HIGH
xu1 up_top ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, clock low, minimum
xu2 up_precharged clear up_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, clear low, minimum
xu3 up_precharged clear vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fast clear, sets overlap
xu4 up_hold up_precharged vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast restore, sets overlap
xu5 up_hold ref up_foot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ clock sets, settles before clear
xu6 up_foot up_precharged vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as clock device

* DOWN FLOP, TRUE SINGLE PHASE, D HIGH
xd1 dn_top fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up flop
xd2 dn_precharged clear dn_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as up flop
xd3 dn_precharged clear vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as up flop
xd4 dn_hold dn_precharged vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as up flop
xd5 dn_hold fb dn_foot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as up flop
xd6 dn_foot dn_precharged vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as up flop

* RESET, ITS DELAY IS THE OVERLAP
xr1 clear_top up_hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor, drives four clear gates
xr2 clear dn_hold clear_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor, drives four clear gates
xr3 clear up_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor pull-down
xr4 clear dn_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor pull-down

* UP OUTPUTS, MATCHED TRUE AND COMPLEMENT
xutgn up_passed vdd up_hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, one inverter delay
xutgp up_passed vss up_hold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass gate, one inverter delay
xuo1p up_inverted up_hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement path inverter
xuo1n up_inverted up_hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement path inverter
xuo2p up up_passed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 15 um dump switch
xuo2n up up_passed vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 15 um dump switch
xuo3p upb up_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 15 um output switch
xuo3n upb up_inverted vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ trims offset to zero, TSPC fb against 200 ohm ref

* DOWN OUTPUTS, MATCHED TRUE AND COMPLEMENT
xdtgn dn_passed vdd dn_hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, one inverter delay
xdtgp dn_passed vss dn_hold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass gate, one inverter delay
xdo1p dn_inverted dn_hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement path inverter
xdo1n dn_inverted dn_hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement path inverter
xdo2p dn dn_passed vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast rise into 10 um output switch
xdo2n dn dn_passed vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 10 um output switch
xdo3p dnb dn_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 10 um dump switch
xdo3n dnb dn_inverted vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 10 um dump switch
.ends octant_pfd
