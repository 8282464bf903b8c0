* Replica ring with its loads and divider, for the runs of benches/ring.sp that count it beside the main
* ring. ring_setup.spice includes it and sets the replica's code as rep5 .. rep0.

* REPLICA CODE
vrep5 rcode_rep5_drive 0 pwl(0 {rep5} 1 {rep5})
vrep4 rcode_rep4_drive 0 pwl(0 {rep4} 1 {rep4})
vrep3 rcode_rep3_drive 0 pwl(0 {rep3} 1 {rep3})
vrep2 rcode_rep2_drive 0 pwl(0 {rep2} 1 {rep2})
vrep1 rcode_rep1_drive 0 pwl(0 {rep1} 1 {rep1})
vrep0 rcode_rep0_drive 0 pwl(0 {rep0} 1 {rep0})
rrep5 rcode_rep5_drive rcode_rep5 1k
rrep4 rcode_rep4_drive rcode_rep4 1k
rrep3 rcode_rep3_drive rcode_rep3 1k
rrep2 rcode_rep2_drive rcode_rep2 1k
rrep1 rcode_rep1_drive rcode_rep1 1k
rrep0 rcode_rep0_drive rcode_rep0 1k

* REPLICA RING
* On its own supply, so that a run can take the replica's power.
vsup_rep vdd_rep 0 {vdd_run}
xtracker rcode_rep5 rcode_rep4 rcode_rep3 rcode_rep2 rcode_rep1 rcode_rep0 rep_ring rstb ib_rep ib_repload
+ ib_repdiv vdd_rep vss octant_tracker

* START
ikick_rep xtracker.r1n xtracker.r1p pulse(0 100u {kick_at} 20p 20p 100p 1)
