pulse-octant charge pump: UP and DN output currents over the compliance range
* The models, cells, gate levels and sweep come from pump_setup.spice, which octant/pump.py writes
* into its run folder for the corner that signoff gives.
.include pump_setup.spice

* SUPPLIES AND CONTROLS
vsup vdd 0 {vdd_run}
vgnd vss 0 0
vpd pd 0 0
vcpen cp_en 0 {vdd_run}

* STATIC GATES
* The setup's control block sets UP alone on, then DN alone on.
vup up 0 pwl(0 0 1 0)
vupb upb 0 pwl(0 {vdd_run} 1 {vdd_run})
vdn dn 0 pwl(0 0 1 0)
vdnb dnb 0 pwl(0 {vdd_run} 1 {vdd_run})

* BIAS
xbias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6
+ ib_buf7 ib_buf8 ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0 octant_bias
* pump current step for the band of this run (icp_trim from octant/rules.py, in the setup)
vtrim1 icp_trim1 0 {vdd_run * floor(icp_trim / 2)}
vtrim0 icp_trim0 0 {vdd_run * (icp_trim - 2 * floor(icp_trim / 2))}
* Lines of blocks left out end near a diode's voltage.
rspare_vco ib_vco 0 30k
rspare_div ib_div 0 30k
rspare_ring ib_ring 0 30k
rspare0 ib_buf0 0 30k
rspare1 ib_buf1 0 30k
rspare2 ib_buf2 0 30k
rspare3 ib_buf3 0 30k
rspare4 ib_buf4 0 30k
rspare5 ib_buf5 0 30k
rspare6 ib_buf6 0 30k
rspare7 ib_buf7 0 30k
rspare8 ib_buf8 0 30k
rspare9 ib_buf9 0 30k
rspare_rep ib_rep 0 30k
rspare_repload ib_repload 0 30k
rspare_repdiv ib_repdiv 0 30k

* PUMP, OUTPUT HELD
xcp up upb dn dnb cp_en out ib_cp vdd vss octant_cp
vout out 0 {vdd_run / 2}

.end
