# Review table

Each finding of the plan's design review, what in the project covers it, and where it stands.
A finding is closed only when the test, bench case or planted fault that covers it runs in CI.
The failing cases themselves are kept in `doc/design_review.rst`.

| finding | fix in the design | covered by | status |
|---|---|---|---|
| R1 searches stop a whole step short | each search ends on the nearer of the two codes beside the crossing | the loop bench's band and ring searches (`octant/loop.py`, `nearer_search`); the ring bench's trim row and the logic's search tests when they are built | open: the logic and the ring bench are not built |
| R2 relock deadlock | injection returns on PLL lock alone, ring lock is confirmed after | the logic's cocotb bench (relock case) | open: the logic is not built |
| R3 band search forces vtune off the varactor's midpoint | varactors coupled through MIM, biased from a replica that tracks `vmid` (`octant_vco`); in the block's own bench the midpoint moved 1.07 V per volt of `vmid` at tt | the loop bench prints `band_code`, `vtune_v` and `kvco_mhz_per_v` at every corner; the vco bench's spare at the searched code when it is built | built; band_centre row open |
| R4 loop gain spread and slow settling | `ib_cp` is vdd over a res_high_po (`octant_bias`); R 25 kohm, C1 15.2 pF, C2 1.5 pF checked against the measured Kvco (76 to 97 MHz/V at tt gives zeta 1.0 to 1.2); PFD reset delay and pump matching (`octant_pfd`, `octant_cp`) | the lock and lock_tt rows of the loop bench; the model rows when the model is built | partly met: lock_tt met; in the block benches Icp R moves -5.2 % at ss and +5.3 % at ff (+/-5 % planned), the static offset is +2.8 ps at ff (2 ps planned) and the UP/DN overlap 119 ps at ff (150 to 200 ps planned) |
| R5 trimmed ring drifts with die temperature | the fixed load is res_high_po and the bank's gate bias comes from a replica held to a res_high_po reference (`octant_ring`) | the release bench's hot case when it is built; case S1 of the second review (`doc/design_review.rst`) | open: the ring alone at tt moves -0.09 %/C, twice the planned 0.05 %/C, so 20 C moves it about 1.8 % |
| R6 false loss of reference while locked | toggle flops counted across domains | the logic's cocotb bench (reference locked to `clk_ring` at several phases and duty cycles) | open: the logic is not built |
| R7 reference dropout during a search | qualification, abort and restart, recovery only from the closed loop, `cal_fail` | the logic's cocotb bench | open: the logic is not built |
| R8 the ring divider's buffer loads one output more | three dummy buffer inputs on the other ring outputs (`octant_ring`) | `spacing_err_deg` of the loop bench (see the README); the ring bench's spacing row when it is built | built; spacing row open |
| R9 spacing and duty budgets at their limits | phase buffer input pairs sized for about 2.5 mV offset sigma (`octant_c2c`) | the ring bench's spacing and duty rows with 30 mismatch samples when it is built | built; rows open |
| R10 divided clocks above 100 MHz during the searches | the two search counters are timed at those periods | the logic's flow clock definitions | open: the flow is not built |
| S1 the ring code is trimmed once, the free run drifts over temperature | none yet | the release and ring benches trimmed at one temperature extreme and run at the other (rule in `docs/benches.md`) | open, listed in `signoff/pending` |
| S2 injection returns at an arbitrary phase | none yet | the release bench's sweep of the return phase in 16 steps (rule in `docs/benches.md`) | open, listed in `signoff/pending` |
