.subckt octant_cp up upb dn dnb cp_en out ib vdd vss

* REFERENCE DIODE AND DOWN SOURCE
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ 20 uA diode, 0.14 V overdrive
xdn dn_source ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=20 m=20 $ 200 uA down source, ten diodes
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ mirror gate filter, 0.8 pF

* UP SOURCE
xup up_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=20 m=20 $ 200 uA, low saturation voltage for out up to vdd - 0.3 V

* STEERING SWITCHES, GATES DRIVEN BY THE PFD
xupout up_pass upb up_source vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=10 m=10 $ up to output, 0.1 V drop
xupdump up_spill up up_source vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=10 m=10 $ up to dump, same size
xdnout dn_pass dn dn_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10 $ down to output
xdndump dn_spill dnb dn_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10 $ down to dump, same size

* ENABLE SWITCHES, DUMP PATHS MATCHED
* with cp_en low both output paths open and the output switches lead to the dump
xupen out enable_b up_pass vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20 $ wide, small drop in series
xdnen out cp_en dn_pass vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20 $ wide, small drop in series
xupspill replica vss up_spill vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20 $ closed, source sees same drop
xdnspill replica vdd dn_spill vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20 $ closed, source sees same drop
xupbypass up_pass enable_b replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ cp_en low, up output switch to dump, mV drop
xdnbypass replica enable_b dn_pass vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ cp_en low, down output switch to dump, mV drop
xupbypassp up_pass cp_en replica vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ completes pass gate for out above vmid
xdnbypassp replica cp_en dn_pass vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ completes pass gate for out above vmid
xenp enable_b cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter, static
xenn enable_b cp_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter, static

* REPLICA BRANCH WITH DUMMY SWITCHES
xuprep replica_up vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2 $ tenth of up source
xupdummy replica vss replica_up vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ longer, matches switch and enable drop
xdndummy replica vdd replica_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer, matches switch and enable drop
xdnrep replica_dn ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ tenth of down source
xcrep replica vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ dump charge store, 2 pF

* AMPLIFIER N PAIR, WORKS FOR OUT ABOVE 0.8 V
xtailn tail_n ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA tail
xn1 n_left out tail_n vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverting input, high vgs lowers tail
xn2 sum_up replica tail_n vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ noninverting input
xnload n_left n_left vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, low vsg keeps pair saturated
xncopy sum_down n_left vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ left current folded down

* AMPLIFIER P PAIR, BODY ON TAIL, WORKS FOR OUT BELOW 0.7 V
xpbiasn pbias ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA to p bias diode
xpbiasd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p bias diode
xtailp tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA tail
xp1 p_left out tail_p tail_p sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ inverting input
xp2 sum_down replica tail_p tail_p sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ noninverting input
xpload p_left p_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ left load diode
xpcopy sum_up p_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ left current folded up

* AMPLIFIER OUTPUT, ONE STAGE, SUMS OF BOTH PAIRS
xsumupd sum_up sum_up vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pull-up sum diode
xsumupc vbp sum_up vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pull-up copy to up source gate
xsumdnd sum_down sum_down vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down sum diode
xsumdnc vbp sum_down vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down copy to up source gate

* COMPENSATION
xcc vbp comp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Miller capacitor, 1 pF
xrz comp replica vss sky130_fd_pr__res_high_po w=1 l=5 $ zero resistor, 2 kohm
.ends octant_cp
