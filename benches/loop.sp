pulse-octant whole loop on transistors
* The models, cells, codes, timing and analysis come from loop_setup.spice, which octant/loop.py
* writes into the run folder for the corner that signoff gives.
.include loop_setup.spice

* SUPPLIES AND CONTROLS
vsup vdd 0 {vdd_run}
vgnd vss 0 0
vpd pd 0 0
vdivrstb div_rstb 0 {vdd_run}
vforce vt_force 0 0
vinj inj_en 0 {vdd_run}
vcpen cp_en 0 pwl(0 0 {t_pump} 0 {t_pump + 100p} {vdd_run})
vband3 band3 0 {vdd_run * floor(band_code / 8)}
vband2 band2 0 {vdd_run * (floor(band_code / 4) - 2 * floor(band_code / 8))}
vband1 band1 0 {vdd_run * (floor(band_code / 2) - 2 * floor(band_code / 4))}
vband0 band0 0 {vdd_run * (band_code - 2 * floor(band_code / 2))}
vrcode5 rcode5 0 {vdd_run * floor(ring_code / 32)}
vrcode4 rcode4 0 {vdd_run * (floor(ring_code / 16) - 2 * floor(ring_code / 32))}
vrcode3 rcode3 0 {vdd_run * (floor(ring_code / 8) - 2 * floor(ring_code / 16))}
vrcode2 rcode2 0 {vdd_run * (floor(ring_code / 4) - 2 * floor(ring_code / 8))}
vrcode1 rcode1 0 {vdd_run * (floor(ring_code / 2) - 2 * floor(ring_code / 4))}
vrcode0 rcode0 0 {vdd_run * (ring_code - 2 * floor(ring_code / 2))}
* pump current step for band_code, the logic's table (octant/rules.py icp_trim, a test holds them equal)
.param loop_trim={(band_code <= 3) + 2 * (band_code == 11)}
vtrim1 icp_trim1 0 {vdd_run * floor(loop_trim / 2)}
vtrim0 icp_trim0 0 {vdd_run * (loop_trim - 2 * floor(loop_trim / 2))}

* REFERENCE
* 50 MHz with 100 ps edges through the 200 ohm of an on-chip clock buffer. The reference starts with one
* short priming pulse half a period ahead, which clears the DN state that the feedback edges left in the PFD.
vrefsrc refsum 0 pulse(0 {vdd_run} {t_ref} 100p 100p 9.9n 20n)
vprime refsrc refsum pulse(0 {vdd_run} {t_ref - 10n} 100p 100p 2n 1)
rref refsrc ref 200

* The chip without its replica ring, whose power the bench takes from its own run and adds: with it,
* the deck would run over 30 minutes a corner. The replica's bias lines end near a diode's voltage.
xtop vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_ring fb100 band3 band2 band1 band0
+ rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 inj_en cp_en vt_force pd div_rstb vtune rstb ib_rep ib_repload
+ ib_repdiv icp_trim1 icp_trim0 octant_core
rspare_rep ib_rep 0 30k
rspare_repload ib_repload 0 30k
rspare_repdiv ib_repdiv 0 30k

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
* vtune at its preset value; the tank and the ring are released off their balance points
.ic v(vtune)={vtune0} v(xtop.xpll.tp)={vdd_run / 2 + 0.1} v(xtop.xpll.tn)={vdd_run / 2 - 0.1}
+ v(xtop.o1p)={vdd_run} v(xtop.o1n)={vdd_run - 0.4}

.end
