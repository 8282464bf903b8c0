.subckt octant_tspc2 clk rstb q qb vdd vss

* SAMPLE STAGE TRANSPARENT WHILE CLK LOW
* xq_p is also this stage's pull-up: while clk is low, sample follows q.
xsample_p sample clk q vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock gate, long for 100 MHz hold
xsample_n sample qb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ single pull-down

* PRECHARGE STAGE EVALUATING ON CLK HIGH
xcharge_p charge clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ precharge, long for 100 MHz hold
xcharge_n1 charge sample charge_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high stack, fast qb rise
xcharge_n2 charge_foot clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high stack

* STATE STAGE DRIVING QB
xstate_p qb charge vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives next clk and 10 fF
xstate_n1 qb clk state_mid vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three-high stack
xstate_n2 state_mid charge state_foot vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ three-high stack
xstate_n3 state_foot rstb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reset opens the stack

* RESET
xreset_p qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds qb high in reset

* OUTPUT INVERTER
xq_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives next clk and 10 fF
xq_n q qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives next clk and 10 fF
.ends octant_tspc2
