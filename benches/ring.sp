pulse-octant ring: the main ring with its phase buffers and divider, free or injected from the CML divider
* The models, cells, codes, temperature and drive come from ring_setup.spice, which the bench script
* writes into its run folder for the corner that signoff gives; it also includes benches/replica.sp where
* a run counts the replica ring. The script keeps one ngspice session for a mismatch sample, changes
* codes, enable and temperature in it, and issues the analyses.
.include ring_setup.spice

* SUPPLIES
vsup vdd 0 {vdd_run}
vgnd vss 0 0
vpd pd 0 0
vrstb rstb 0 {vdd_run}

* BIAS
xbias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6
+ ib_buf7 ib_buf8 ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0 octant_bias
* no pump here: the trim steps ib_cp alone
vtrim1 icp_trim1 0 0
vtrim0 icp_trim0 0 0
* The pump and oscillator lines are not used here; they end near a diode's voltage.
rspare_cp ib_cp 0 30k
rspare_vco ib_vco 0 30k

* CODES AND INJECTION ENABLE
* Logic outputs: 100 ps edges through 1 kohm. Each bit of the code steps from its level at code_a to its
* level at code_b at t_step; the enable goes from en_start to en_mid at t_release and to en_end at t_return.
vrcode5 rcode5_drive 0 pwl(0 {bit5_a} {t_step} {bit5_a} {t_step + 100p} {bit5_b})
vrcode4 rcode4_drive 0 pwl(0 {bit4_a} {t_step} {bit4_a} {t_step + 100p} {bit4_b})
vrcode3 rcode3_drive 0 pwl(0 {bit3_a} {t_step} {bit3_a} {t_step + 100p} {bit3_b})
vrcode2 rcode2_drive 0 pwl(0 {bit2_a} {t_step} {bit2_a} {t_step + 100p} {bit2_b})
vrcode1 rcode1_drive 0 pwl(0 {bit1_a} {t_step} {bit1_a} {t_step + 100p} {bit1_b})
vrcode0 rcode0_drive 0 pwl(0 {bit0_a} {t_step} {bit0_a} {t_step + 100p} {bit0_b})
rrcode5 rcode5_drive rcode5 1k
rrcode4 rcode4_drive rcode4 1k
rrcode3 rcode3_drive rcode3 1k
rrcode2 rcode2_drive rcode2 1k
rrcode1 rcode1_drive rcode1 1k
rrcode0 rcode0_drive rcode0 1k
vinjen inj_en_drive 0 pwl(0 {en_start} {t_release} {en_start} {t_release + 100p} {en_mid}
+ {t_return} {en_mid} {t_return + 100p} {en_end})
rinjen inj_en_drive inj_en 1k

* OSCILLATOR DRIVE
* The tank's swing, 0.5 V a side about vdd/2 at f_drive, through 150 ohm a side.
vtankp tankp_drive 0 sin({vdd_run / 2} 0.5 {f_drive} 0 0 0)
vtankn tankn_drive 0 sin({vdd_run / 2} 0.5 {f_drive} 0 0 180)
rtankp tankp_drive tp 150
rtankn tankn_drive tn 150
xdiv tp tn injp injn ib_div vdd vss octant_div2cml
* the feedback divider's input buffer
xfbbuf injp injn fb800 ib_buf9 vdd vss octant_c2c

* MAIN RING
xring injp injn inj_en rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 o1p o1n o2p o2n o3p o3n o4p o4n ib_ring
+ vdd vss octant_ring
xph0 o1p o1n ph0 ib_buf0 vdd vss octant_c2c
xph1 o2p o2n ph1 ib_buf1 vdd vss octant_c2c
xph2 o3p o3n ph2 ib_buf2 vdd vss octant_c2c
xph3 o4p o4n ph3 ib_buf3 vdd vss octant_c2c
xph4 o1n o1p ph4 ib_buf4 vdd vss octant_c2c
xph5 o2n o2p ph5 ib_buf5 vdd vss octant_c2c
xph6 o3n o3p ph6 ib_buf6 vdd vss octant_c2c
xph7 o4n o4p ph7 ib_buf7 vdd vss octant_c2c
xrdiv o4p o4n rstb clk_ring ib_buf8 vdd vss octant_ringdiv

* PHASE LOADS
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f
cph5 ph5 0 20f
cph6 ph6 0 20f
cph7 ph7 0 20f

* START
* The ring starts from its balance point on a 10 fC kick at kick_at. A large initial condition would step
* o4, and the quiet pair's gate, coupled from o4, would then take about 50 ns to settle, with the ring
* running slow meanwhile. The kick's time sets the ring's phase against the drive.
ikick o1n o1p pulse(0 100u {kick_at} 20p 20p 100p 1)

.end
