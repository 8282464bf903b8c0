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

* PUMP REFERENCE, BANDGAP VOLTAGE ACROSS LOOP RESISTOR TYPE
* Banba core: each branch carries Vbe/R2 + dVbe/R1 (4.7 uA at tt), a third copy into R3 gives vbg = 0.30 V
* flat over supply and temperature (R3/R2 Vbe + R3/R1 VT ln 8); the amplifier and follower force vbg across
* xrref, so Icp R = 10 vbg R/Rref is resistor ratios of one type times vbg
xbgd bg_gate bg_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core diode, long for low mirror error
xbga bg_a bg_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ branch A source, equal to the diode
xbgb bg_b bg_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ branch B source, equal to the diode
xbgo vbg bg_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy into R3, equal to the diode
xbgoff bg_gate pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp
xq1 vss vss bg_a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit, Vbe 0.70 V at tt
xq2 vss vss bg_q2 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=8 m=8 $ eight units around xq1, dVbe = VT ln 8
xrbg1 bg_b bg_q2 vss sky130_fd_pr__res_high_po w=1 l=82.7 $ R1 27.6 kohm, PTAT share; length sets the temperature slope
xrbg2at bg_a tap_a vss sky130_fd_pr__res_high_po w=1 l=474 $ R2 upper, 156 kohm; R2 260 kohm takes the Vbe share
xrbg2ab tap_a vss vss sky130_fd_pr__res_high_po w=1 l=316 $ R2 lower, 104 kohm; tap at 0.4 Vbe for the pmos pair
xrbg2bt bg_b tap_b vss sky130_fd_pr__res_high_po w=1 l=474 $ R2 upper, equal to branch A
xrbg2bb tap_b vss vss sky130_fd_pr__res_high_po w=1 l=316 $ R2 lower, equal to branch A
xrbg3 vbg vss vss sky130_fd_pr__res_high_po w=1 l=193.6 $ R3 64 kohm, length sets Icp R at tt
xcbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, reference filter
xbtail bg_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA tail, low gain-bandwidth
xbin1 bg_left tap_a bg_tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ noninverting, wide: tail headroom at ss -40 C 1.71 V
xbin2 bg_amp tap_b bg_tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ inverting, same size
xbload1 bg_left bg_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load diode
xbload2 bg_amp bg_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xbcamp bg_amp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF dominant pole, loop 1.4 to 3.6 MHz, margin 68 deg or more
xbampoff bg_amp pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ power-down clamp
xbgn bg_gate bg_amp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core sink into the diode
xbst1 bg_kick nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, 0.5 uA from the beta multiplier
xbst2 bg_kick bg_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ releases kick once the core runs
xbst3 bg_amp bg_kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick lifts the amplifier output
xbst4 bg_kick pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ kick off in power-down
xatail amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA tail
xain1 amp_left vbg amp_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ noninverting input
xain2 amp_out sense amp_tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ inverting input
xaload1 amp_left amp_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load diode
xaload2 amp_out amp_left vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xcamp amp_out vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF dominant pole
xampoff amp_out pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ power-down clamp
xfollow cp_diode amp_out sense vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ forces sense to vbg
xrref sense vss vss sky130_fd_pr__res_high_po w=1 l=45.0 $ 15 kohm, same type and width as loop R
xcpd cp_diode cp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2 $ 20 uA diode, wide for cold headroom
xcpoff cp_diode pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp

* PUMP CURRENT OUTPUT, STEPPED BY THE BAND CODE (icp_trim from the logic)
* The base keeps the two 20 / 2 um fingers of the diode, so trim 0 is the current as before. The steps
* are one and two equal 5 / 2 um units, each with its own switch, so bit 1 is exactly twice bit 0. A
* 5 um unit carries more than a quarter of a 20 um finger (narrow-width threshold): the pump bench
* reads the steps at each corner. Switches at about 2.5 uA each, so every branch drops alike.
xocp ocp_base cp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2 $ 20 uA base, vbg over R as before
xswb ocp_base vdd ib_cp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ always on, eight switches for 20 uA
xocp0 ocp_t0 cp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bit 0: one unit, the diode's length
xsw0 ocp_t0 icp_trim0 ib_cp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on at logic high; drops under 20 mV
xocp1 ocp_t1 cp_diode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ bit 1: two units
xsw1 ocp_t1 icp_trim1 ib_cp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ one switch a unit
.ends octant_bias
