pulse-octant loop filter: impedance at vtune
* The models, cells and analysis come from filter_setup.spice, which octant/pump.py writes into its run
* folder for the corner that signoff gives.
.include filter_setup.spice

* SUPPLIES AND CONTROLS
vsup vdd 0 {vdd_run}
vgnd vss 0 0
vpd pd 0 0
vforce vt_force 0 0

* BIAS
xbias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6
+ ib_buf7 ib_buf8 ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0 octant_bias
* no pump here: the trim steps ib_cp alone
vtrim1 icp_trim1 0 0
vtrim0 icp_trim0 0 0
* Lines of blocks left out end near a diode's voltage.
rspare_cp ib_cp 0 30k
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

* FILTER
* A unit AC current into vtune makes v(vtune) its impedance. The 1 Gohm gives the node a DC path, as
* the pump's output would, without loading it in the band of the fit.
xlf vtune vt_force vmid vss octant_lf
iprobe 0 vtune dc 0 ac 1
rdc vtune vmid 1g

.end
