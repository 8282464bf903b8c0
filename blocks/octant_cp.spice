.subckt octant_cp up upb dn dnb cp_en out ib vdd vss

* REFERENCE DIODE AND DOWN SOURCE
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ 20 uA diode, 0.14 V overdrive
xdn dn_source ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=20 m=20 $ 200 uA down source, ten diodes
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ mirror gate filter, 0.8 pF

* UP SOURCE
xup up_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=20 m=20 $ 200 uA up source, set by amplifier

* STEERING SWITCHES
xupout out gate_up_out up_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10 $ up to output
xupdump replica gate_up_dump up_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10 $ up to dump, same size
xdnout out gate_dn_out dn_source vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=10 m=10 $ down to output
xdndump replica gate_dn_dump dn_source vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=10 m=10 $ down to dump, same size
xupcancel out gate_up_dump out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5 $ half size, cancels up injection
xdncancel out gate_dn_dump out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=5 m=5 $ half size, cancels down injection

* REPLICA BRANCH WITH DUMMY SWITCHES
xuprep replica_up vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ tenth of up source
xupdummy replica vss replica_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy of closed up switch
xdndummy replica vdd replica_dn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy of closed down switch
xdnrep replica_dn ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ tenth of down source
xcrep replica vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ dump charge store, 2 pF

* AMPLIFIER BIAS
xtailn tail_n ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA n pair tail
xpbias pbias ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA to p bias diode
xpbiasd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p bias diode
xtailp tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA p pair tail

* AMPLIFIER N PAIR, REPLICA FOLLOWS OUTPUT
xn1 n_left out tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverting input
xn2 n_right replica tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ noninverting input
xn1load n_left n_left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ left load diode
xn2load n_right n_right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ right load diode
xn2copy vbp n_right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ right copy to output
xn1copy n_fold n_left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ left copy to fold
xnfold n_fold n_fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold diode
xnfoldcopy vbp n_fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold copy to output

* AMPLIFIER P PAIR, BODY ON TAIL
xp1 p_left out tail_p tail_p sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ inverting input
xp2 p_right replica tail_p tail_p sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ noninverting input
xp1load p_left p_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ left load diode
xp2load p_right p_right vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ right load diode
xp2copy vbp p_right vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ right copy to output
xp1copy p_fold p_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ left copy to fold
xpfold p_fold p_fold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold diode
xpfoldcopy vbp p_fold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold copy to output

* COMPENSATION
xcc vbp comp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Miller capacitor, 1 pF
xrz comp replica vss sky130_fd_pr__res_high_po w=1 l=5 $ zero resistor, 2 kohm

* ENABLE GATING AND SWITCH DRIVERS
* down drivers take one more stage, so true and complement skew shifts up and down alike
xenp enable_b cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter
xenn enable_b cp_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter
* nand up, cp_en to gate_up_out
xa1p gate_up_out up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xa2p gate_up_out cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xa1n gate_up_out up a_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nand series, fast turn-on
xa2n a_mid cp_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nand series, fast turn-on
* nor upb, enable_b to gate_up_dump
xb1p b_mid upb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nor series pull-up
xb2p gate_up_dump enable_b b_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nor series pull-up
xb1n gate_up_dump upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-down
xb2n gate_up_dump enable_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-down
* nor dnb, enable_b, then inverter to gate_dn_dump
xc1p c_mid dnb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nor series pull-up
xc2p dn_dump_b enable_b c_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nor series pull-up
xc1n dn_dump_b dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-down
xc2n dn_dump_b enable_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-down
xcip gate_dn_dump dn_dump_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second stage, keeps widths
xcin gate_dn_dump dn_dump_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage, keeps widths
* nand dn, cp_en, then inverter to gate_dn_out
xd1p dn_out_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xd2p dn_out_b cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xd1n dn_out_b dn d_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nand series pull-down
xd2n d_mid cp_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nand series pull-down
xdip gate_dn_out dn_out_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ weaker rise, trims static offset to zero
xdin gate_dn_out dn_out_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage, keeps widths
.ends octant_cp
