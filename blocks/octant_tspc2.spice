.subckt octant_tspc2 clk rstb q qb vdd vss

* SAMPLE STAGE TRANSPARENT WHILE CLK LOW
xsample_p1 sample_top state vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pull-up matching stage two
xsample_p2 sample clk sample_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock gate of the stack
xsample_n1 sample state vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ single pull-down

* PRECHARGE STAGE EVALUATING ON CLK HIGH
xcharge_p3 charge clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ precharge in half a cycle
xcharge_n2 charge sample charge_foot vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two-high stack
xcharge_n3 charge_foot clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two-high stack

* STATE STAGE
xstate_p4 state charge vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rise against output inverter
xstate_n4 state clk state_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high stack
xstate_n5 state_mid charge state_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high stack
xstate_n6 state_foot rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset opens the stack

* RESET AND KEEPERS
xsample_keep sample q sample_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, holds sample low while clk high
xsample_gate sample_keep clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper only while clk high
xcharge_keep charge state charge_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, holds charge low while clk high
xreset_p state rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds state high in reset
xkeep_p state q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, holds state while clk low
xkeep_n state q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, holds state while clk low

* OUTPUT INVERTERS
xq_p q state vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives next clk and 10 fF
xq_n q state vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives next clk and 10 fF
xqb_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives next clk and 10 fF
xqb_n qb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives next clk and 10 fF

* ESTIMATED WIRE LOADS
cwire_state state vss 1f $ estimated wire load, feedback route
.ends octant_tspc2
