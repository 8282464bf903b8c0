pulse-octant ring alone: the main ring with its bias and the loads on its outputs, free, injection off
* The models, the ring (schematic, or extracted once the layout key is set), the other cells, the codes and
* temperature come from ring_alone_setup.spice, which octant.ring_alone writes into its run folder for the
* corner that signoff gives. One session a corner: the script changes the code by alter between trials.
.include ring_alone_setup.spice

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
* Lines of the blocks not here (pump, oscillator, CML divider, feedback buffer, replica) end near a
* diode's voltage, as in benches/ring.sp.
rspare_cp ib_cp 0 30k
rspare_vco ib_vco 0 30k
rspare_div ib_div 0 30k
rspare_fb ib_buf9 0 30k
rspare_rep ib_rep 0 30k
rspare_repload ib_repload 0 30k
rspare_repdiv ib_repdiv 0 30k

* CODES AND INJECTION ENABLE
* Logic outputs: levels through 1 kohm, as the logic drives rcode and inj_en. The script sets the code by
* alter between trials; the enable stays low.
vrcode5 rcode5_drive 0 pwl(0 {bit5} 1 {bit5})
vrcode4 rcode4_drive 0 pwl(0 {bit4} 1 {bit4})
vrcode3 rcode3_drive 0 pwl(0 {bit3} 1 {bit3})
vrcode2 rcode2_drive 0 pwl(0 {bit2} 1 {bit2})
vrcode1 rcode1_drive 0 pwl(0 {bit1} 1 {bit1})
vrcode0 rcode0_drive 0 pwl(0 {bit0} 1 {bit0})
rrcode5 rcode5_drive rcode5 1k
rrcode4 rcode4_drive rcode4 1k
rrcode3 rcode3_drive rcode3 1k
rrcode2 rcode2_drive rcode2 1k
rrcode1 rcode1_drive rcode1 1k
rrcode0 rcode0_drive rcode0 1k
vinjen inj_en_drive 0 pwl(0 0 1 0)
rinjen inj_en_drive inj_en 1k

* MAIN RING
* No CML divider: the injection inputs sit on vdd, as the replica ring's do (octant_tracker). They reach
* the ring only through its coupling capacitors, and with inj_en low the injection pair is steered off.
xring vdd vdd inj_en rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 o1p o1n o2p o2n o3p o3n o4p o4n ib_ring
+ vdd vss octant_ring

* OUTPUT LOADS
* Whole octant_c2c cells, as octant_core puts them on the ring: every output carries two input gates
* (each pair drives one buffer straight and one crossed), and o4p and o4n a third, the ring divider's
* buffer. Whole cells, not the input stage alone: the input pair's Miller capacitance rests on its stage
* node, which the coupling capacitor and the self-biased inverter behind it load. The divider stays
* behind its buffer so that the buffer's output carries what it carries in the product.
xph0 o1p o1n ph0 ib_buf0 vdd vss octant_c2c
xph1 o2p o2n ph1 ib_buf1 vdd vss octant_c2c
xph2 o3p o3n ph2 ib_buf2 vdd vss octant_c2c
xph3 o4p o4n ph3 ib_buf3 vdd vss octant_c2c
xph4 o1n o1p ph4 ib_buf4 vdd vss octant_c2c
xph5 o2n o2p ph5 ib_buf5 vdd vss octant_c2c
xph6 o3n o3p ph6 ib_buf6 vdd vss octant_c2c
xph7 o4n o4p ph7 ib_buf7 vdd vss octant_c2c
xrdiv o4p o4n rstb clk_ring ib_buf8 vdd vss octant_ringdiv

* PHASE LOADS, as in benches/ring.sp
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f
cph5 ph5 0 20f
cph6 ph6 0 20f
cph7 ph7 0 20f

* START
* A 10 fC kick from the balance point at kick_at, as in benches/ring.sp.
ikick o1n o1p pulse(0 100u {kick_at} 20p 20p 100p 1)

.end
