pulse-octant reference edge: the reference input's 100 ps edge through 200 ohm into the PFD
* The slew at the PFD's input that the noise model takes for the reference's noise (octant/noise.py).
* The models, cells and supply come from reference_edge_setup.spice, written for the corner that signoff
* gives; the deck holds the reference input alone, as benches/block_noise.sp holds it for its .noise.
.include reference_edge_setup.spice

vsup vdd 0 {vdd_run}
vgnd vss 0 0
vlow low 0 0

* 200 ohm source, a 100 ps edge
vref ref_drive 0 pulse(0 {vdd_run} 1n 100p 100p 4n 10n)
rref ref_drive ref_in 200
xpfd ref_in low up upb dn dnb vdd vss octant_pfd

.end
