pulse-octant pump noise: the pump in its idle state, and in the reset overlap with its gates at the idle state's
* The models, held voltage and analyses come from pump_noise_setup.spice, which octant/noise.py writes into
* its run folder for the corner that signoff gives. A deck apart from block_noise.sp: with the three pumps
* beside the ring there, that deck's reference edge transient fails its first time point.
.include pump_noise_setup.spice

* SUPPLIES
* vsup is the input source that .noise needs
vsup vdd 0 dc {vdd_run} ac 1
vgnd vss 0 0
vpd pd 0 0
venable enable 0 {vdd_run}
vlow low 0 0

* BIAS, EVERY OUTPUT BUT THE PUMP'S INTO A SPARE LOAD
xbias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_buf5 ib_buf6
+ ib_buf7 ib_buf8 ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0 octant_bias
* pump current step for the band of this run (icp_trim from octant/rules.py, in the setup)
vtrim1 icp_trim1 0 {vdd_run * floor(icp_trim / 2)}
vtrim0 icp_trim0 0 {vdd_run * (icp_trim - 2 * floor(icp_trim / 2))}
rspare_vco ib_vco 0 30k
rspare_div ib_div 0 30k
rspare_ring ib_ring 0 30k
rspare_buf0 ib_buf0 0 30k
rspare_buf1 ib_buf1 0 30k
rspare_buf2 ib_buf2 0 30k
rspare_buf3 ib_buf3 0 30k
rspare_buf4 ib_buf4 0 30k
rspare_buf5 ib_buf5 0 30k
rspare_buf6 ib_buf6 0 30k
rspare_buf7 ib_buf7 0 30k
rspare_buf8 ib_buf8 0 30k
rspare_buf9 ib_buf9 0 30k
rspare_rep ib_rep 0 30k
rspare_repload ib_repload 0 30k
rspare_repdiv ib_repdiv 0 30k

* PUMP IN ITS IDLE STATE, AS IT SPENDS ALL BUT THE RESET OVERLAP OF EACH CYCLE
* Both sources steered into the dump node, the amplifier holding that node at the output, which is held
* at the lock vtune. Its UP gate (vbp) and the bias line (ib_cp) carry the noise that the sources' gates
* hold during the overlap: the amplifier's, its loop's answer to every source it sees, and the bias's.
xcp low enable low enable enable pump_out ib_cp vdd vss octant_cp
vpump_hold pump_out 0 {vtune_lock}

* THE SAME PUMP IN THE RESET OVERLAP, ITS GATES AT THE IDLE STATE'S
* Both sources into the output, held at the lock vtune; the sense source reads the current. Its UP gate
* and its ib copy the idle instance's, noise included, and its dump node is held at vtune as the
* amplifier holds it; so the bias line carries one pump.
xwindow enable low enable low enable window_out window_ib vdd vss octant_cp
vwindow_hold window_hold 0 {vtune_lock}
vwindow_sense window_hold window_out 0
hwindow window_noise 0 vwindow_sense 1
ewindow_gate xwindow.vbp 0 xcp.vbp 0 1
ewindow_ib window_ib 0 ib_cp 0 1
vwindow_replica xwindow.replica 0 {vtune_lock}

* AND AGAIN WITH ITS GATES QUIET: THE SOURCES' OWN NOISE
* The gates copy the idle instance's through 10 kH and 1 mF, which keep the dc and drop the noise (the
* filter resonates below 1 Hz and loads neither node).
xquiet enable low enable low enable quiet_out quiet_ib vdd vss octant_cp
vquiet_hold quiet_hold 0 {vtune_lock}
vquiet_sense quiet_hold quiet_out 0
hquiet quiet_noise 0 vquiet_sense 1
lquiet_gate xcp.vbp gate_filtered 1e4
cquiet_gate gate_filtered 0 1m
equiet_gate xquiet.vbp 0 gate_filtered 0 1
lquiet_ib ib_cp ib_filtered 1e4
cquiet_ib ib_filtered 0 1m
equiet_ib quiet_ib 0 ib_filtered 0 1
vquiet_replica xquiet.replica 0 {vtune_lock}

.end
