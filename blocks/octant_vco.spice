.subckt octant_vco tp tn vtune band3 band2 band1 band0 vmid ib vdd vss

* TAIL MIRROR
xmdiode diode_drain tail_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA at 0.1 V overdrive
xmcasc ib vmid diode_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode drain near tail voltage
xmhelper vdd ib tail_gate vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ drives tail gates, 0.5 kOhm
xmhelper_load tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 40 uA helper current
xcib ib vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4 $ 3.4 pF, helper loop margin
xmtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=136 m=136 $ x136, 2.9 mA at 0.35 V drain

* CROSS-COUPLED PAIRS
xmn_p tp gate_p tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12 $ start-up gain at ss
xmn_n tn gate_n tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12 $ start-up gain at ss
xcx_p tn gate_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ gate coupling, 90 % of swing
xcx_n tp gate_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ gate coupling, 90 % of swing
xrx_p gate_p nbias vss sky130_fd_pr__res_high_po w=0.35 l=6 $ 7 kOhm, settles in 5 ns
xrx_n gate_n nbias vss sky130_fd_pr__res_high_po w=0.35 l=6 $ 7 kOhm, settles in 5 ns
xmp_p tp tn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=30 m=30 $ tank common mode, start-up gain
xmp_n tn tp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=30 m=30 $ tank common mode, start-up gain

* NMOS GATE BIAS
xrnb_pull vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=17.5 $ 40 uA pull-up
xmnb_shunt nbias nbias_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ sinks rectified gate charge
xrnb_shift nbias nbias_gate vss sky130_fd_pr__res_high_po w=0.35 l=44 $ 0.45 V shift, tail headroom
xmnb_sink nbias_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA shift current

* VARACTORS
xcc_p tp var_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=6 m=6 $ coupling, 4.9 pF
xcc_n tn var_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=6 m=6 $ coupling, 4.9 pF
xmv_p vtune var_p vtune vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=54 m=54 $ 4 % tuning, well at vtune
xmv_n vtune var_n vtune vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=54 m=54 $ 4 % tuning, well at vtune
xrv_p var_p var_bias vss sky130_fd_pr__res_high_po w=0.69 l=1 $ 1 kOhm, settles in 6 ns
xrv_n var_n var_bias vss sky130_fd_pr__res_high_po w=0.69 l=1 $ 1 kOhm, settles in 6 ns

* VARACTOR BIAS REPLICA
xmrep rep_gate rep_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=9 m=9 $ varactor threshold, 1 uA each
xrrep rep_gate rep_tap vss sky130_fd_pr__res_high_po w=0.35 l=25 $ current follows threshold
xrtap_hi vdd rep_tap vss sky130_fd_pr__res_high_po w=0.35 l=118.6 $ quarter of supply tap
xrtap_lo rep_tap vss vss sky130_fd_pr__res_high_po w=0.35 l=39.4 $ quarter of supply tap
xmrep_copy sink_gate rep_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18 $ twice replica current
xmsink_diode sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink mirror diode
xmsink follow_src sink_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.15 V drain at ss_cold

* VARACTOR BIAS FOLLOWER
xmfollow follow_drain vmid follow_src vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ only gate on vmid
xmshift shift_mid shift_mid follow_src vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cancels follower vgs
xrshift var_bias shift_mid vss sky130_fd_pr__res_high_po w=0.35 l=27 $ sets offset above vmid
xcshift var_bias follow_src sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, fast sensing
xrfollow vdd follow_drain vss sky130_fd_pr__res_high_po w=0.35 l=239 $ 5 uA follower current
xmshunt var_bias follow_drain vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16 $ sinks the pull-up and the start-up charge
xrpull vdd var_bias vss sky130_fd_pr__res_high_po w=0.35 l=4.1 $ 123 uA pull-up at tt (75 at ss, 171 at ff, operating point); at a quarter of this var_bias moved 0.1 V/V with vtune over 90 ns at ss

* FIXED TANK CAPACITANCE
xcfix tp tn sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45 mult=2 m=2 $ 1.6 GHz at code 7, tt

* SWITCHED BANK
xcb0_p tp bank0_p sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 $ 1.4 % step unit
xcb0_n tn bank0_n sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 $ 1.4 % step unit
xms0 bank0_p band0 bank0_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ switch Q above 20
xmi0_p band0_bar band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmi0_n band0_bar band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xrs0_p bank0_p band0_bar vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm switch bias
xrs0_n bank0_n band0_bar vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm switch bias

xcb1_p tp bank1_p sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 mult=2 m=2 $ 2 units
xcb1_n tn bank1_n sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 mult=2 m=2 $ 2 units
xms1 bank1_p band1 bank1_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4 $ 2 unit switches
xmi1_p band1_bar band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmi1_n band1_bar band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xrs1_p bank1_p band1_bar vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm switch bias
xrs1_n bank1_n band1_bar vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm switch bias

xcb2_p tp bank2_p sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 mult=4 m=4 $ 4 units
xcb2_n tn bank2_n sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 mult=4 m=4 $ 4 units
xms2 bank2_p band2 bank2_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8 $ 4 unit switches
xmi2_p band2_bar band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmi2_n band2_bar band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xrs2_p bank2_p band2_bar vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm switch bias
xrs2_n bank2_n band2_bar vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm switch bias

xcb3_p tp bank3_p sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 mult=8 m=8 $ 8 units
xcb3_n tn bank3_n sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 mult=8 m=8 $ 8 units
xms3 bank3_p band3 bank3_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16 $ 8 unit switches
xmi3_p band3_bar band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmi3_n band3_bar band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xrs3_p bank3_p band3_bar vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm switch bias
xrs3_n bank3_n band3_bar vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm switch bias

* WIRE LOADS
cwire_p tp vss 50f $ estimated tank wiring
cwire_n tn vss 50f $ estimated tank wiring
.ends octant_vco
