.subckt octant_bias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4
+ ib_buf5 ib_buf6 ib_buf7 ib_buf8 ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0

* POWER-DOWN CONTROL
xpdip pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down inverter
xpdin pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ power-down inverter
xpdp pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd high lifts mirror gates
xpdn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd high grounds core gate

* BETA MULTIPLIER CORE
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA core diode
xm2 pbias nbias source_r vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 $ four times m1
xrs source_r vss vss sky130_fd_pr__res_high_po w=1 l=25.3 $ sets 10 uA core current
xm3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA into core diode
xm4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ p mirror diode
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ mirror gate decoupling, 0.45 pF

* START-UP
xst1 start pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, off in power-down
xst2 start nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases start once core runs
xst3 pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks p mirror on
xst4 start pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds start low in power-down

* BIAS OUTPUTS, 20 UA EACH
xovco ib_vco pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xodiv ib_div pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xoring ib_ring pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xobuf0 ib_buf0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xobuf1 ib_buf1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xobuf2 ib_buf2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xobuf3 ib_buf3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xobuf4 ib_buf4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xobuf5 ib_buf5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xobuf6 ib_buf6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xobuf7 ib_buf7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xobuf8 ib_buf8 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xobuf9 ib_buf9 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, two mirror units
xorep ib_rep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, replica ring
xorepload ib_repload pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, replica ring loads
xorepdiv ib_repdiv pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 $ 20 uA, replica ring divider

* SUPPLY DIVIDER, VMID AND SIXTH OF SUPPLY
xr1 vdd tap5 vss sky130_fd_pr__res_high_po w=1 l=101.4 $ unit, 33 kohm
xr2 tap5 tap4 vss sky130_fd_pr__res_high_po w=1 l=101.4 $ unit, 33 kohm
xr3 tap4 vmid vss sky130_fd_pr__res_high_po w=1 l=101.4 $ unit, 33 kohm
xr4 vmid tap2 vss sky130_fd_pr__res_high_po w=1 l=101.4 $ unit, 33 kohm
xr5 tap2 sixth vss sky130_fd_pr__res_high_po w=1 l=101.4 $ unit, 33 kohm
xr6 sixth divider_foot vss sky130_fd_pr__res_high_po w=1 l=101.4 $ unit, 33 kohm
xfoot divider_foot pd_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 kohm, divider off in power-down
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mult=2 m=2 $ 6.5 pF, vmid decoupling
xcsixth sixth vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, reference filter

* PUMP REFERENCE, SIXTH OF SUPPLY ACROSS LOOP RESISTOR TYPE
xatail amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA tail
xain1 amp_left sixth amp_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ noninverting input
xain2 amp_out sense amp_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ inverting input
xaload1 amp_left amp_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load diode
xaload2 amp_out amp_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xcamp amp_out vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF dominant pole
xampoff amp_out pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ power-down clamp
xfollow cp_diode amp_out sense vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ forces sense to sixth
xrref sense vss vss sky130_fd_pr__res_high_po w=1 l=45.0 $ 15 kohm, same type and width as loop R
xcpd cp_diode cp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2 $ 20 uA diode, wide for cold headroom
xcpoff cp_diode pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp

* PUMP CURRENT OUTPUT, STEPPED BY THE BAND CODE (icp_trim from the logic)
* The base keeps the two 20 / 2 um fingers of the diode, so trim 0 is the current as before. The steps
* are one and two equal 5 / 2 um units, each with its own switch, so bit 1 is exactly twice bit 0. A
* 5 um unit carries more than a quarter of a 20 um finger (narrow-width threshold): the pump bench
* reads the steps at each corner. Switches at about 2.5 uA each, so every branch drops alike.
xocp ocp_base cp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2 $ 20 uA base, as before
xswb ocp_base vdd ib_cp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ always on, eight switches for 20 uA
xocp0 ocp_t0 cp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bit 0: one unit, the diode's length
xsw0 ocp_t0 icp_trim0 ib_cp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on at logic high; drops under 20 mV
xocp1 ocp_t1 cp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ bit 1: two units
xsw1 ocp_t1 icp_trim1 ib_cp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ one switch a unit
.ends octant_bias
