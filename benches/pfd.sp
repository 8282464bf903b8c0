pulse-octant PFD and pump: reference and feedback edges at the same instant
* The models, cells and analysis come from pfd_setup.spice, which octant/pump.py writes into its run
* folder for the corner that signoff gives.
.include pfd_setup.spice

* SUPPLIES AND CONTROLS
vsup vdd 0 {vdd_run}
vgnd vss 0 0
vpd pd 0 0
vcpen cp_en 0 {vdd_run}
vforce vt_force 0 0

* REFERENCE AND FEEDBACK
* Both 50 MHz with 100 ps edges through the 200 ohm of an on-chip clock buffer, rising together.
vrefsrc refsrc 0 pulse(0 {vdd_run} {t_edge} 100p 100p 9.9n 20n)
rref refsrc ref 200
vfbsrc fbsrc 0 pulse(0 {vdd_run} {t_edge} 100p 100p 9.9n 20n)
rfb fbsrc fb 200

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

* PFD, PUMP AND FILTER
xpfd ref fb up upb dn dnb vdd vss octant_pfd
xcp up upb dn dnb cp_en vtune ib_cp vdd vss octant_cp
xlf vtune vt_force vmid vss octant_lf

.ic v(vtune)={vtune0} v(xlf.zero)={vtune0}
.end
