* The divider resets while rstb (from pd) or div_rstb (the logic's realignment) is low.
.subckt octant_fbdiv clkp clkn rstb div_rstb fb100 fb50 ib vdd vss
xbuf clkp clkn clk800 ib vdd vss octant_c2c

* RESET GATE: fb_rstb = rstb and div_rstb
xnandp1 fb_rstbb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives one inverter
xnandp2 fb_rstbb div_rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives one inverter
xnandn1 fb_rstbb div_rstb nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack; div_rstb at the output, its node below already low
xnandn2 nand_mid rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack
xrstp fb_rstb fb_rstbb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 50 ps rise into four TSPC resets (12 um of gate) and wire
xrstn fb_rstb fb_rstbb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 50 ps fall into the same
cwire_rstb fb_rstb vss 10f $ estimated wire load, reset line along the four stages

xdiv1 clk800 fb_rstb clk400 clk400b vdd vss octant_tspc2
xdiv2 clk400 fb_rstb clk200 clk200b vdd vss octant_tspc2
xdiv3 clk200 fb_rstb fb100 fb100b vdd vss octant_tspc2
xdiv4 fb100 fb_rstb fb50 fb50b vdd vss octant_tspc2
.ends octant_fbdiv

.subckt octant_ringdiv clkp clkn rstb clk_ring ib vdd vss
xbuf clkp clkn ring800 ib vdd vss octant_c2c
xdiv1 ring800 rstb ring400 ring400b vdd vss octant_tspc2
xdiv2 ring400 rstb ring200 ring200b vdd vss octant_tspc2
xdiv3 ring200 rstb clk_ring clk_ringb vdd vss octant_tspc2
.ends octant_ringdiv

* The replica ring's outputs carry what the phase buffers put on the main ring: the c2c input stage,
* twice on each output pair, without the CMOS stages behind it.
.subckt octant_ringload o1p o1n o2p o2n o3p o3n o4p o4n ib vdd vss
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode
xload1 o1p o1n ib vdd vss octant_ringload_pair
xload2 o2p o2n ib vdd vss octant_ringload_pair
xload3 o3p o3n ib vdd vss octant_ringload_pair
xload4 o4p o4n ib vdd vss octant_ringload_pair
.ends octant_ringload

.subckt octant_ringload_pair inp inn ib vdd vss
xtaila taila ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=7 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 uA as in the buffer
xinpa stagea inp taila vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer input pair
xinna stageba inn taila vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ buffer input pair
xloadpa vdd stagea vss sky130_fd_pr__res_high_po w=1.41 l=11 $ buffer load
xloadna vdd stageba vss sky130_fd_pr__res_high_po w=1.41 l=11 $ buffer load
xtailb tailb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=7 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 140 uA as in the buffer
xinpb stageb inn tailb vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second buffer, inputs crossed
xinnb stagebb inp tailb vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second buffer, inputs crossed
xloadpb vdd stageb vss sky130_fd_pr__res_high_po w=1.41 l=11 $ buffer load
xloadnb vdd stagebb vss sky130_fd_pr__res_high_po w=1.41 l=11 $ buffer load
.ends octant_ringload_pair

* PLL: PFD, pump, filter, LC oscillator with its coil, CML /2 and feedback divider; div_rstb resets the
* feedback divider alone (D4)
.subckt octant_pll ref vtune band3 band2 band1 band0 cp_en vt_force rstb div_rstb vmid
+ ib_cp ib_vco ib_div ib_fb injp injn fb100 fb50 vdd vss
xpfd ref fb50 up upb dn dnb vdd vss octant_pfd
xcp up upb dn dnb cp_en vtune ib_cp vdd vss octant_cp
xlf vtune vt_force vmid vss octant_lf
xvco tp tn vtune band3 band2 band1 band0 vmid ib_vco vdd vss octant_vco
xcoil tp tn vss octant_coil
xdiv tp tn injp injn ib_div vdd vss octant_div2cml
xfb injp injn rstb div_rstb fb100 fb50 ib_fb vdd vss octant_fbdiv
.ends octant_pll

* Everything but the replica ring, which the whole-loop deck leaves out for its run time; its bias lines
* and reset are brought out. div_rstb resets the feedback divider alone; the ring divider stays on pd,
* since clk_ring clocks the lock detector (D4).
.subckt octant_core vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_ring fb100
+ band3 band2 band1 band0 rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 inj_en cp_en vt_force pd div_rstb vtune
+ rstb ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0

* RESET FROM POWER-DOWN
xrstp rstb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xrstn rstb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

xbias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6
+ ib_buf7 ib_buf8 ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0 octant_bias

xpll ref vtune band3 band2 band1 band0 cp_en vt_force rstb div_rstb vmid ib_cp ib_vco ib_div ib_buf9
+ injp injn fb100 fb50 vdd vss octant_pll

xring injp injn inj_en rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 o1p o1n o2p o2n o3p o3n o4p o4n ib_ring
+ vdd vss octant_ring

* PHASE BUFFERS
xph0 o1p o1n ph0 ib_buf0 vdd vss octant_c2c
xph1 o2p o2n ph1 ib_buf1 vdd vss octant_c2c
xph2 o3p o3n ph2 ib_buf2 vdd vss octant_c2c
xph3 o4p o4n ph3 ib_buf3 vdd vss octant_c2c
xph4 o1n o1p ph4 ib_buf4 vdd vss octant_c2c
xph5 o2n o2p ph5 ib_buf5 vdd vss octant_c2c
xph6 o3n o3p ph6 ib_buf6 vdd vss octant_c2c
xph7 o4n o4p ph7 ib_buf7 vdd vss octant_c2c

xrdiv o4p o4n rstb clk_ring ib_buf8 vdd vss octant_ringdiv
.ends octant_core

* REPLICA RING
* Never injected: its injection inputs sit on vdd and its coupling keeps the gates at their bias.
.subckt octant_tracker rcode_rep5 rcode_rep4 rcode_rep3 rcode_rep2 rcode_rep1 rcode_rep0 rep_ring rstb
+ ib_rep ib_repload ib_repdiv vdd vss
xrep vdd vdd vss rcode_rep5 rcode_rep4 rcode_rep3 rcode_rep2 rcode_rep1 rcode_rep0 r1p r1n r2p r2n r3p r3n
+ r4p r4n ib_rep vdd vss octant_ring
xrepload r1p r1n r2p r2n r3p r3n r4p r4n ib_repload vdd vss octant_ringload
xrepdiv r4p r4n rstb rep_ring ib_repdiv vdd vss octant_ringdiv
.ends octant_tracker

.subckt octant_top vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_ring rep_ring fb100
+ band3 band2 band1 band0 rcode5 rcode4 rcode3 rcode2 rcode1 rcode0
+ rcode_rep5 rcode_rep4 rcode_rep3 rcode_rep2 rcode_rep1 rcode_rep0 inj_en cp_en vt_force pd div_rstb vtune
+ icp_trim1 icp_trim0
xcore vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_ring fb100 band3 band2 band1 band0
+ rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 inj_en cp_en vt_force pd div_rstb vtune rstb ib_rep ib_repload
+ ib_repdiv icp_trim1 icp_trim0 octant_core
xtracker rcode_rep5 rcode_rep4 rcode_rep3 rcode_rep2 rcode_rep1 rcode_rep0 rep_ring rstb ib_rep ib_repload
+ ib_repdiv vdd vss octant_tracker
.ends octant_top
