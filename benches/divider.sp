pulse-octant feedback divider realignment: div_rstb released at several phases of the 800 MHz clock
* The models, cells, release times and analysis come from divider_setup.spice, which octant/divider.py
* writes into its run folder for the corner that signoff gives.
.include divider_setup.spice

* SUPPLIES
vsup vdd 0 {vdd_run}
vgnd vss 0 0
vpd pd 0 0
vrstb rstb 0 {vdd_run}

* BIAS
xbias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6
+ ib_buf7 ib_buf8 ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0 octant_bias
vtrim1 icp_trim1 0 0
vtrim0 icp_trim0 0 0
* Lines of blocks left out end near a diode's voltage.
rspare_cp ib_cp 0 30k
rspare_vco ib_vco 0 30k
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
rspare_rep ib_rep 0 30k
rspare_repload ib_repload 0 30k
rspare_repdiv ib_repdiv 0 30k

* OSCILLATOR DRIVE
* The tank's swing, 0.5 V a side about vdd/2 at 1.6 GHz, through 150 ohm a side.
vtankp tankp_drive 0 sin({vdd_run / 2} 0.5 1.6g 0 0 0)
vtankn tankn_drive 0 sin({vdd_run / 2} 0.5 1.6g 0 0 180)
rtankp tankp_drive tp 150
rtankn tankn_drive tn 150

* REALIGNMENT
* A 50 MHz flop of the logic: 100 ps edges through 1 kohm. div_rstb is low for t_low in every t_cycle from
* t_start on; t_cycle is a whole number of 800 MHz periods plus a fraction, so each release comes at another
* phase of the 800 MHz clock.
vdivrstb div_rstb_drive 0 pulse({vdd_run} 0 {t_start} 100p 100p {t_low} {t_cycle})
rdivrstb div_rstb_drive div_rstb 1k

* DIVIDERS
xdiv tp tn injp injn ib_div vdd vss octant_div2cml
xfb injp injn rstb div_rstb fb100 fb50 ib_buf9 vdd vss octant_fbdiv
* the ring's injection pair gates, estimated as in the band bench
cinjp injp 0 40f
cinjn injn 0 40f
* the PFD's feedback input and the band counter's clock, estimated
cfb50 fb50 0 5f
cfb100 fb100 0 5f

.end
