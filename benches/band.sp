pulse-octant band trial: the LC oscillator with its filter, CML divider and feedback divider, pump off
* The models, cells, band code, vt_force, the start of vtune and the analysis come from band_setup.spice,
* which the bench script writes into its run folder for the corner that signoff gives.
.include band_setup.spice

* SUPPLIES AND CONTROLS
vsup vdd 0 {vdd_run}
vgnd vss 0 0
vpd pd 0 0
vrstb rstb 0 {vdd_run}
vdivrstb div_rstb 0 {vdd_run}
vforce vt_force 0 {vdd_run * force}
vband3 band3 0 {vdd_run * floor(band_code / 8)}
vband2 band2 0 {vdd_run * (floor(band_code / 4) - 2 * floor(band_code / 8))}
vband1 band1 0 {vdd_run * (floor(band_code / 2) - 2 * floor(band_code / 4))}
vband0 band0 0 {vdd_run * (band_code - 2 * floor(band_code / 2))}

* BIAS
xbias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6
+ ib_buf7 ib_buf8 ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0 octant_bias
* no pump here: the trim steps ib_cp alone
vtrim1 icp_trim1 0 0
vtrim0 icp_trim0 0 0
* Lines of blocks left out end near a diode's voltage.
rspare_cp ib_cp 0 30k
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

* OSCILLATOR AND DIVIDERS
xlf vtune vt_force vmid vss octant_lf
xvco tp tn vtune band3 band2 band1 band0 vmid ib_vco vdd vss octant_vco
xcoil tp tn vss octant_coil
xdiv tp tn injp injn ib_div vdd vss octant_div2cml
xfb injp injn rstb div_rstb fb100 fb50 ib_buf9 vdd vss octant_fbdiv
* the ring's injection pair gates, estimated
cinjp injp 0 40f
cinjn injn 0 40f

.end
