pulse-octant PFD and pump: net charge a reference cycle against the feedback edge, output held
* The models, cells, held vtune and analysis come from charge_setup.spice, which octant/pump.py writes
* into its run folder for the corner that signoff gives. Its session sets the reference and clock edges
* of each run: a pair at the static offset, then one pair at the edge error under test.
.include charge_setup.spice

* SUPPLIES AND CONTROLS
vsup vdd 0 {vdd_run}
vgnd vss 0 0
vpd pd 0 0
vcpen cp_en 0 {vdd_run}

* REFERENCE
* 100 ps edges through the 200 ohm of an on-chip clock buffer, as in the loop; the session sets the edges.
vrefsrc refsrc 0 pwl(0 0 1 0)
rref refsrc ref 200

* FEEDBACK
* The last TSPC stage of the feedback divider, so fb has the divider's own edge and drive. Its clock
* comes from a source with the edges of the stage before it; the session sets them. The reset releases
* before the first clock edge.
vrst rstb 0 pwl(0 0 1n 0 1.1n {vdd_run})
vclksrc clksrc 0 pwl(0 0 1 0)
rclk clksrc clk 1k
xlast clk rstb fb fbb vdd vss octant_tspc2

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

* PFD AND PUMP, OUTPUT HELD AT THE LOCKED VTUNE
* vsense carries the pump's output current into the held node
xpfd ref fb up upb dn dnb vdd vss octant_pfd
xcp up upb dn dnb cp_en pump_out ib_cp vdd vss octant_cp
vsense pump_out vtune 0
vhold vtune 0 {vtune0}
.end
