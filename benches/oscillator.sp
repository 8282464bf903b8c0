pulse-octant oscillator: the LC oscillator free at its lock vtune, with small charge kicks into the tank
* The models, cells, band code, vtune, kick train, coil and analyses come from oscillator_setup.spice,
* which octant/noise.py writes into its run folder for the corner that signoff gives. The same deck holds
* the tank at points of its cycle for the noise runs (tank_hold.spice, empty for the transient).
.include oscillator_setup.spice

* SUPPLIES AND CONTROLS
* vsup carries ac 1 in the noise runs, because .noise needs an input source, and 0 in the ac run
vsup vdd 0 dc {vdd_run} ac {supply_ac}
vgnd vss 0 0
vpd pd 0 0
vtune vtune 0 {vtune_lock}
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
rspare9 ib_buf9 0 30k
rspare_rep ib_rep 0 30k
rspare_repload ib_repload 0 30k
rspare_repdiv ib_repdiv 0 30k

* OSCILLATOR AND ITS LOAD
* The vtune source is ideal: the filter's own noise is a source of its own in the model.
xvco tp tn vtune band3 band2 band1 band0 vmid ib_vco vdd vss octant_vco
xdiv tp tn injp injn ib_div vdd vss octant_div2cml
cinjp injp 0 50f $ ring injection gates and feedback c2c input, estimated
cinjn injn 0 50f $ ring injection gates and feedback c2c input, estimated

* KICKS
* A current pulse from tn to tp: charge kick_current * (kick_width + kick_edge) into tp, out of tn.
ikick tn tp pulse(0 {kick_current} {kick_start} {kick_edge} {kick_edge} {kick_width} {kick_period})

.include tank_hold.spice
.end
