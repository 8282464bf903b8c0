# Review table

Each finding of the plan's design review, what in the project covers it, and where it stands.
A finding is closed only when the test, bench case or planted fault that covers it runs in CI.
The failing cases themselves are kept in `doc/design_review.rst`.

| finding | fix in the design | covered by | status |
|---|---|---|---|
| R1 searches stop a whole step short | each search ends on the nearer of the two codes beside the crossing | `octant/rules.py` and its tests; the loop bench's band and ring searches; the ring bench's trim row (30 samples a corner); the logic bench's `test_band_search_takes_nearer_neighbour`, `test_ring_search_takes_neighbour_above` and `test_ring_search_keeps_code_over_neighbour_below`; planted fault `tests/faults/ring_search_no_neighbour.patch` fails row logic | met (trim row, logic row) |
| R2 relock deadlock | injection returns on PLL lock alone, ring lock is confirmed after | logic bench `test_loss_and_return` (recovery order, relock time) | met: relock 4.27 us |
| R3 band search forces vtune off the varactor's midpoint | varactors coupled through MIM, biased from a replica that tracks `vmid` (`octant_vco`); in the block's own bench the midpoint moved 1.07 V per volt of `vmid` at tt | the vco bench's spare at the code the logic's search picks (row band_centre) | met: 40.5, 30.6 and 28.7 % at tt, ss, ff against 20 % (vco bench at 4eb7cbd) |
| R4 loop gain spread and slow settling | `ib_cp` is vdd over a res_high_po (`octant_bias`); R 25 kohm, C1 15.2 pF, C2 1.5 pF, with the oscillator's 1.4 pF on vtune counted in the model; PFD reset delay and pump matching (`octant_pfd`, `octant_cp`) | the lock rows of the loop bench; the model bench's bandwidth row; the loop bench's model_bandwidth and model_settling rows | partly met: lock 1.7, 6.1, 9.2 ps and bandwidth 2.52, 2.30, 2.33 MHz at tt, ss, ff (4eb7cbd); Icp R moves -5.2 % at ss and +5.3 % at ff (+/-5 % planned), the UP/DN overlap is 118 ps at ff (150 to 200 ps planned); model_settling missed at tt (28.1 %) |
| R5 trimmed ring drifts with die temperature | the code is tracked on a replica ring (S1); since commit 1df2f8b most of each load follows a reference that rises with temperature (D8), and the held ring moves -0.004 to -0.020 %/C (-0.10 to -0.12 %/C before) | the `tracked` bench; the release bench's outage case (`drift_per_c_pct`, `outage_tolerance_c`) | covered by S1 and T5 |
| R6 false loss of reference while locked | toggle flops counted across domains | logic bench `test_phase_locked_reference_no_false_loss` (8 phases, duty 45, 50 and 55 %) and `test_missing_reference_edges` | met |
| R7 reference dropout during a search | qualification, abort and restart, recovery only from the closed loop, `cal_fail` | logic bench `test_loss_during_band_search`, `test_loss_during_ring_search`, `test_missing_reference_edges`, `test_calibration_that_cannot_succeed` | met |
| R8 the ring divider's buffer loads one output more | three dummy buffer inputs on the other ring outputs (`octant_ring`) | the ring bench's `spacing_sys_deg` (row spacing_sys, at most 0.4 degree without mismatch) and spacing row | met: spacing_sys 0.07 to 0.17 degree |
| R9 spacing and duty budgets at their limits | phase buffer input pairs sized for about 2.5 mV offset sigma, and the buffer's inverters widened for delay mismatch (`octant_c2c`) | the ring bench's spacing and duty rows with 30 mismatch samples a corner | spacing met (2.65 degree worst, at ff); duty not met at ff (3.32 %), listed in `signoff/pending` |
| R10 divided clocks above 100 MHz during the searches | the counted clocks are timed at the benches' tops at ff: `fb100` at 8.3 ns, `clk_ring` (the ring counter and the detector beside it) and `rep_ring` at 6.4 ns (`flow/octant_logic.sdc`) | the flow bench, row flow_setup at the slow Liberty corner with a 5 % derate | met in `signoff sim` at ce2d0de: 0.82 ns (`clk_ring`), 2.87 ns (`rep_ring`), 4.87 ns (`fb100`); not yet in a CI check |
| S1 the ring code is trimmed once, the free run drifts over temperature | replica ring (`octant_tracker` in `octant_top`) counted in the background; target `R0 + N800 - M0`; one step at most a tracking period | the `tracked` bench (rows tracked_trim and tracked_spacing, 5 samples a corner, both rings mismatched); the release bench's held code | spacing after tracking met; the free-run residual is not (T7), listed in `signoff/pending` |
| S2 injection returns at an arbitrary phase | injection ramps on and off over about 30 ring periods (`octant_ring`, injection ramps) | the release bench: 16 return phases at every corner, the narrowest pulse in release_pulse | met: 43.5 % worst, at ff |
| T1 tracking keeps the trim error | target aimed at 800 MHz, `R0 + N800 - M0` | `tests/test_rules.py`; the `tracked` bench | built |
| T2 a step at a carry passes through distant codes | each bit's driver sized to its gate load (`octant_ring`, code drivers) | the `carry` bench (rows carry_skew and carry_pulse); planted fault `tests/faults/minimum_bank_drivers.patch` fails carry_skew | met (see the README) |
| T3 a ramp on `inj_en` undone by an inverter | two complementary RC ramps on the steering gates, the inverter ahead of them | the release bench's return cases and `ramp_drop_dev_pct` (stage 1's load drop through the ramp) | met: the drop moves 1.5 % at most through a ramp |
| T4 an outage spans a tracking window | sticky loss flag voids the window | logic bench `test_loss_in_tracking_window_end` | met |
| T5 a held code drifts through a long outage | the datasheet states the drift per degree and the tolerated change | the release bench's `drift_per_c_pct` and `outage_tolerance_c` | printed, and in the datasheet (reference outage), where the tolerated change counts the held code's free-run offset alone |
| T6 tracking dithers on a counter's one-count error | a step needs the neighbour nearer by two counts | `tests/test_rules.py` | built |
| T7 tracking carries the rings' bank mismatch | none yet | the `tracked` bench, row tracked_trim | open: 2.55 % worst (ff), listed in `signoff/pending` |
| L1 `locked` stays high through an outage | `locked` cleared from the `clk_ring` side | logic bench `test_loss_and_return` | met |
| L2 enables return ahead of the divider's realignment | each enable held off until its request is withdrawn | logic bench `test_loss_and_return` | met |
| L3 fb100 can't be counted in `clk_ring` | ring lock over 64 fb50 periods | every lock and relock of the logic bench | met |
| M1 the pump sets most of the jitter | none yet: the replica branch of the pump is the source (`doc/model.md`) | the model bench's jitter row at tt, ss, ff | met with little margin: 1.53, 1.95, 1.17 ps at tt, ss, ff by estimate (4eb7cbd) against 2 ps |
| M2 the model and the whole deck differ on the step response | the model takes the block benches' own Icp, R, C, varactor capacitance, reset delay and offset at the corner | rows model_bandwidth and model_settling | bandwidth met (9.2, 8.7, 0.2 %); settling missed at tt (28.1 %, ss 3.7 %, ff 13.9 %), listed in `signoff/pending` |
| P1 pump currents unreadable with static gates; UP 26 to 30 % high in a 2 ns one-sided pulse | currents measured from the idle state by two pulse widths (`pump_currents`); the charge a cycle against the edge error measured as the loop drives the pump (`charge_curve`, `benches/charge.sp`: a pair at the offset, a reference period later a pair at the error under test) and taken by the model's step response: UP 4.1, 3.7, 1.0 % above Icp over 250 ps pulses, slope at lock 1.068, 1.066, 1.021 of Icp at tt, ss, ff (loop bench at c14f4ef); the 2 ns pulse is not reached by the 200 ps step; a buffered dump node is not built | `tests/test_pump.py` (pulse charge, idle current removed; charge figures and garbled curves); `tests/test_model.py` (a linear curve equals the plain model, a known first-cycle charge, garbled curves) | measured and in the model; the design change is open |
| P2 static offset with a TSPC feedback edge: -7.3 ps tt, -10.8 ps ss, -4.5 ps ff against 2 ps | `xuo3n` in `octant_pfd` widened from 1.64 to 2.4 um (input inverter pairs tried first: -10.5 ps at tt, not kept) | `spur` bench figure `static_offset_ps` (`static_offset`, secant search limited to 5 runs) | met in the spur bench: +0.8 ps tt, +1.1 ps ss, +1.3 ps ff; the lock rows need the next CI run |
| P3 UP/DN match 2.85 % at tt, up to 4.58 % at the crossings, against 1 % | none yet | the UP/DN match that the model and loop benches print; crossing row `crossing_match`; `tests/test_pump.py` (worst picked in both orders) | open, in `signoff/pending` |
| P4 reset delay 220 ps at ss, -40 C and 118 ps at ff, -40 C, 1.89 V | none yet | crossing rows `crossing_reset_up`, `crossing_reset_dn`; the reset delay that the model and loop benches print | open, in `signoff/pending` |
| P5 the oscillator's load on vtune (1.36 pF at tt) beside C2 (1.50 pF) | `vtune_capacitance` gives it to the model, added to C2 | the model bench and the loop bench (`block_parameters` in `octant/loop.py`) | measured at every corner |
| planted fault: the pump reference drawn at half width | `tests/faults/half_width_pump_reference.patch` halves `icp_a` (99.4 uA against 201.5 uA at tt) | `[[fault]]` entry in `signoff/octant.toml` (row bandwidth): 1.437, 1.355 and 1.318 MHz at tt, ss and ff with the patch | caught in CI at ss and ff (`.ci/run` at 1df2f8b) |
| repair: one documentation folder | `docs/` moved into `doc/` | the README's folder table | done |
| repair: trial decks as decks | `benches/band.sp`, `benches/ring.sp`, `benches/replica.sp` with setup files | every bench | done |
| repair: one module a bench | `octant/loop.py`, `bank.py`, `ring.py`, `release.py`; rules in `octant/rules.py` | `tests/test_rules.py`, `tests/test_benches.py` | done |
| repair: systematic spacing at the injected stage | the free-run trials' start, not the cell: see `doc/failures.md` | row spacing_sys | met |
| repair: bank range | span re-centred (`octant_ring`); 17 fF a ring node left as the drawn ring's wiring reserve at the top of ss | rows bank_top and bank_bottom | met: 7.18 % at the top of ss, 6.26 % at the bottom of ff |
| repair: loop bench figures | worst error, a prerun that does not converge fails, Kvco against vtune averaged by time, replica power counted | the loop bench | done |
| repair: loop deck time | replica out of the whole deck, its power from its own run | the loop bench prints both parts of the power | done |
| V1 Kvco follows the lock point along a peaked C-V step | attempt 1: three varactor groups at the bias and 0.4 V either side, filter rescaled; taken out (V5) | the vco bench's `kvco_mhz_per_v`; the loop bench's ring_lock rows | open: the landed oscillator's Kvco is 78, 81, 63 MHz/V at the lock point (loop bench, 4eb7cbd) |
| V2 3.2 GHz tone on vtune | attempt 1: varactors behind 3 kohm and 1 pF (19 MHz) inside `octant_vco`, 0.71 mV against 28.3 mV (scratch run, tt); taken out with V1 | the spur bench reads the 50 MHz component, not the tone | open |
| V3 third pole near the bandwidth | none yet: a larger Icp with a smaller R would move it | the model's peaking (2.8 to 3.2 dB) and phase margin (43 to 45 deg) in the model bench | open |
| V4 a count tie at ss keeps the band 1.1 % off | none yet | the vco bench, row band_centre | seen on the attempt-1 oscillator (25.5 %); the landed one reads 30.6 % at ss |
| V5 outer varactor offsets settle slowly, the loop overshoots | attempt 1 taken out; a low-impedance drive for the offsets is the next attempt | the loop bench's ring_lock rows | attempt 1 missed ring_lock at 187, 170, 170 ppm (e79f3f3); the landed oscillator reads 35.6, 3.2, 36.1 ppm (4eb7cbd) |
| repair: loop gain over corners | Kvco spread and the filter: attempt 1 (V1, V5, three varactor groups) and attempt 2 (R at three quarters, C1 at four thirds) taken out | the model bench's bandwidth row; the loop bench's bw_err_pct beside it | open: the model gives 2.30 to 2.52 MHz, inside 1.4 to 2.6 MHz, but the whole deck's step response fits 2.78 MHz at tt; attempt 2 missed ring_lock at ff (114 ppm) |
| repair: vtune ripple at 3.2 GHz | attempt 1 (V2) taken out; the filter's comment now says what is true | `octant_lf` comments | open |
| repair: spur figure | the 50 MHz Fourier component of vtune over whole reference periods, through the corner's Kvco | `octant/pump.py` `fourier_amplitude`, `spur_dbc` and their tests; the spur bench in `signoff/octant.toml` | met in CI: -89.8, -87.4, -77.2 dBc (`.ci/run` at 1df2f8b) |
| read again: two band searches (`benches/vco.sp` with a VCVS at `vmid`, `benches/band.sp` through the filter's clamp) could pick different codes at a count tie (V4) | the vco bench takes its band from `search_band` on `benches/band.sp`, as the loop and model benches do; `benches/vco.sp` only holds vtune for the curves | the vco bench at tt, ss, ff: bands 7, 3, 11 as in the loop and model benches, spare 40.5, 30.6, 28.7 % (signoff sim at d81f137) | done |
| read again: the tuning run repeated the session wrapper | `SessionRun` in `octant/spice.py`, the base of `RingRun` and `TuningRun` | every ring, tracked, release, carry, bank and vco bench | done |
| read again: the noise functions hold the tank by node names inside `octant_vco` | not mended | the model bench stops with the missing vector's name when the oscillator changes | open |
| CI time: 117 minutes by CI's clock at the last landing (7,031 s), over the 110 minutes then allowed | the project's rows ordered so that the tracked samples (16 to 20 minutes at ff) start first and the short runs end the list; the loop bench's ring search on the main ring alone | `.ci/run` on a clean clone | `.ci/run` 105.5 minutes on a clean clone of 25b3509 (111 before); CI's clock read 117 against 111 at the last landing, so about 111 is expected: open |
| D1 the whole deck's bandwidth is over its row at tt, Icp R follows vdd | a Banba bandgap forces 0.301 V across the pump reference resistor: Icp R within -1.2 to +0.6 % of 5.037 V over tt, ss, ff, the four crossings and 1.71 / 1.89 V (pll_crossing, e0aef25); a pump trim from the band code (`icp_trim`, one unit +14 %); the model's Kvco is the secant at the lock point, Icp the pump's slope at lock, and its step response starts from the deck's measured filter state | row bandwidth_transistors (loop bench); the planted fault `half_width_pump_reference` on the new reference; `tests/test_pump_trim.py`, `tests/test_loop_start.py` | bandwidth_transistors met: 2.452, 2.230, 2.254 MHz at tt, ss, ff (loop runs before e3fd95a); the tt gap of 1.141 is closed (fitted gain 1.01), the ss and ff decks answer at 0.84 to 0.85 of the model: open |
| D2 the phase margin is capped by b = 1 + C1 / (C2 + Cvar) | explicit C2 0.1 pF (b 9 to 12), R 18.5 kohm, C1 16.5 pF; the 3.2 GHz tone on vtune grows to 56 mV in lock, which moves the band trials and leaves about 7 ps in the tt deck's error | project rows phase_margin (> 45 deg) and peaking (< 2.8 dB) on the model bench | met before commit: 57.7, 58.3, 54.0 deg and 2.07, 1.63, 2.54 dB at tt, ss, ff; at the four crossings 56.4 to 60.5 deg, 1.42 to 2.31 dB |
| D3 the ring's wiring reserve covers 7 % of a node | `xnodecap` is the drawn ring's reserve (19 % of stage 1's node, 25 % of the others' at tt); each node's capacitance by part, and the drawn-to-bare speed ratio down to which the bank keeps 5 % at ss (0.729 of the ring without `xnodecap`), in `doc/blocks.md` from scratch runs; its sizing after extraction waits for the layout | rows bank_top and bank_bottom; the drawn ring's row ring_range | open: the layout is not built |
| D4 the feedback divider's realignment is not wired | `div_rstb` on `octant_fbdiv` (a reset gate beside `rstb`), brought out through `octant_pll`, `octant_core` and `octant_top`; the ring dividers stay on `pd`. The divider bench (`benches/divider.sp`, `octant/divider.py`) runs inside the model bench and gives the plant its realignment delay: 0.592 ns mean (0.418 to 0.998 over eight release phases) at tt, 0.727 at ss, 0.479 at ff (model bench at e0b7a11) | relock_time with the measured delay, 4.27 to 4.29 us at tt, ss, ff; `tests/test_divider.py`; the transistor return with the reference 10 ns off belongs to `make sweeps` (not built) | wired and measured; the transistor return is open |
| D5 the logic stays locked when the PLL unlocks with the reference present | `pll_lock` low past the window after its fall (64 + 4 reference cycles) in INJECT or LOCKED is handled as a loss: `locked` and injection fall, recovery runs; a second failure before LOCKED searches the band again, then the retry rule; once locked, one failed window is restored by the next passing one | logic bench `test_unlock_with_reference_present`, `test_unlock_second_failure_searches_band`, `test_unlock_that_cannot_recover`, `test_missing_reference_edges` (signoff sim logic at 194478c: 17 tests, no failures) | met in the logic bench |
| D6 the pump's noise is taken in the wrong state | the pump's own deck (`benches/pump_noise.sp`): the pump in its idle state, both sources into the dump, with overlap copies whose gates are noisy and quiet; the white part scaled by the overlap share d, the slow part (gate noise from the amplifier, flicker) by d squared (`noise.pump_parts`, `noise.pump_source`) | the model bench's jitter row; `tests/test_noise.py` (split and scaling, garbled inputs) | met at 07300ea: jitter 0.583, 0.612, 0.520 ps at tt, ss, ff (the pump 0.204, 0.271, 0.141) against 1.539, 1.954, 1.170 ps before |
| D7 the phase buffer's duty follows process | attempts 2 and 3 on the buffer were not kept (design failures, ring); the buffer is unchanged, and with the ring's new loads (D8) the duty reads 1.08, 1.45 and 2.84 % worst of 30 at tt, ss and ff and 2.20 % at the ss cold crossing | the ring bench's duty row (30 samples); crossing row crossing_duty (`make crossings`, outside CI) | the duty row met in CI (`.ci/run` at 1df2f8b); the buffer's duty still rests on two inverter thresholds, so the finding stays open |
| D8 the ring's temperature slope | attempt 1, a third of each load in res_xhigh_po, was taken out (ngspice leaves that resistor's body flat over temperature); attempt 2 (branch `slope-d8-ib-share`) and the built fix (commit 1df2f8b): most of each fixed load is PMOS at `vbp` beside res_high_po, and the load reference adds a share of `ib`, which rises with temperature, to the replica's current; the reference's sinks at 16 times the area, the share's mirror at its diode's length (block notes, ring loads) | row ring_slope (`bank.slope_pct_per_c`, at most 0.03 %/C) on the bank bench; the tracked and release benches | met in CI: 0.0095, 0.0078, 0.0116 %/C at tt, ss, ff (`.ci/run` at 1df2f8b); tracking from the far end 0 to 4 steps, the held ring -0.004 to -0.020 %/C |
| D9 the sign-off takes 98 to 117 of CI's 120 minutes | the levers of a free-run trial measured (design failures, bench time); decision trials of 6 ns for the logic's SAR steps and far tracking periods where their error can't turn a decision, every figure from 10 ns trials; the flat free run (D8), which cut tracking to 0 to 4 steps | `.ci/run` on a clean clone; `doc/benches.md`, bench time | met here: 39.5 minutes at 4a0f8fc (29.8 of benches, 9.3 of faults, SIGNOFF OPEN), on a machine that runs a ring trial about 2.4 times as fast as the one on which 1df2f8b took 94; the same circuits and rows |
| D10 the lock row bounds the bandwidth from below | the loop designed against the deck's residual first; the slow corner's and band 11's pump steps keep the residual and ring_lock where the decks answer slower than the model | lock rows; bandwidth_transistors; model_settling | lock met: 9.5, 18.9, 9.6 ps at tt, ss, ff (ss within 1.1 ps of its limit); no loop of margin above 55 deg left the ss residual near 10 ps while the model's bandwidth stayed in its row (design failures, loop design for the margin): open |
| D11 a smaller slope alone leaves the tracked ring 0.9 to 1.4 % off | not built yet: larger bank units; with the flat free run (D8) the tracked ring lands 0.93, 1.91 and 1.59 % off, and in one sample at ss it is 1.39 % off with no tracking step, so the two rings' slopes differ too; in one scratch draw each ring's own share of `ib` made about two thirds of that (the ratio drifted 0.91 % over the range with the share, 0.30 % with it off) | the `tracked` bench, row tracked_trim | open: listed in `signoff/pending` with three attempts |
| D12 stage 1's reserve runs out first | measured on the schematic: at ss, code 63 stage 1 takes 29 fF beyond its 57.9 fF `xnodecap` before the bank's 5 % is used up (`doc/blocks.md`); the resizing waits for the drawn ring's extraction | the drawn ring's rows | open |
| D13 the 60-minute budget does not close on the named levers | a CPU-minute budget for every bench (`doc/benches.md`); a step-size gain counted once measured on the loop and ring benches at three corners; decision trials for the logic's decisions; fewer tracking steps (D8) | `doc/benches.md` | within it here: 295.5 CPU-minutes and 45.2 minutes at 3028c5d, the drawn ring in every bench and the flow included (doc/benches.md, J); a machine 2.7 times slower would take about 120 minutes, so the budget still closes through the machine: the loop bench (15 to 18 minutes, its whole deck 9 to 10 at its 12 ps step) and the ring samples are the levers left |
| D14 (project) the varactor bias follows vtune, the oscillator answers a vtune step slowly at ss | `var_bias`'s pull-up resistor a quarter as long (123 uA at tt, operating point) and its shunt 4 to 16 devices: a held-vtune step at ss reads 0.97 of the settled Kvco at 11 ns against 0.85 | the loop bench's fitted gain at ss (0.913 against 0.853) and rows model_bandwidth and model_settling | done; model_settling at ss still missed for the pump's charge (pending) |
| D15 (project) the drawn bank's middle nets do not follow the weights | a middle strap for each row's units of a bit (0.9 to 1.1 fF a unit) | the bank bench on the extraction (row bank_step) | met: 1.36, 1.39, 1.30 % at tt, ss, ff (CI check at d7143fa) |
| D16 (project) the injection and quiet gate nets divide the pairs' swing | pairs and feeds under their caps: 16 to 18 fF a net | the ring bench (spacing, spacing_sys), ring_alone | spacing_sys at ss listed in `signoff/pending` |
| D17 (project) the code drivers against their drawn lines | chains scaled to each line; the gate lines kept apart by vdd shields and straps in the stage cells; each bit's middle stage trimmed for its rise and fall | the carry bench (carry_skew); planted fault `minimum_bank_drivers`, built into the layout | met: 21.8, 26.0, 28.5 ps at tt, ss, ff (`signoff sim` of the carry bench at f6d21d5); ff at 125 C and 1.71 V 69.5 ps, listed as crossing_carry_ff_hot |
| D18 (project) signoff's extraction lists every device | `layout/extract.sh`: merged devices, small couplings to vss | ring_alone on both extractions; `tests/test_lump_caps.py` | done |
| D19 (project) a slip in the drawn ring's script | the sign-off's DRC and LVS of `signoff/ring.toml` | planted fault `tests/faults/bank_pattern_typo.patch` (a typo in the bank's pattern) fails lvs | caught (`signoff run signoff/ring.toml` on the clone of d7143fa: SIGNOFF PASS) |
| D26 (project) decoded requests into the detector's synchronisers | `measure`, `cp_request` and `inj_request` as flops on `clk_ref` in `octant_logic` | the logic bench (18 tests with the extra cycle); no test sees the glitch, since the cocotb bench has no gate delays and STA false-paths the synchroniser | fixed |
| D27 (project) documents that disagreed with the RTL and the benches: the pump trim table, `pd` called power-down, release_drift called the released ring's deviation | none in the design; each document states what the RTL does and what the bench reads | documents alone: `doc/logic.md` against `octant_logic`'s `pump_trim` and `ICP_TRIM` in `octant/rules.py`; the release bench's `held_codes` for release_drift | fixed in the documents; no bench holds the chip with `pd` high; the released ring's frequency, which the row release_drift asks for, is not measured (`signoff/pending`, release_drift_released) |
| D28 (project) a figure at ff moves between CI checks of the same circuits, through the drawn ring's capacitor order | not made: capacitors written in a fixed order by `layout/lump_caps.py` | two `signoff sim` runs on one build against M's build (doc/failures.md, bench time) | open: spacing_sys at ff 0.343 to 0.378 degree over five builds, the loop at ff 6.18 to 6.29 ps and 81.3 to 84.5 ppm |
| D29 (project) with injection off the free ring is still pulled by the CML divider (path not found): its frequency swings about 0.4 % with the beat of the ring and the divided drive, and the benches' free runs read one phase of it | not made | scratch runs of the ring deck at commit 1f4f1ee (doc/failures.md, bench time); no bench or row covers it | open: at tt, code 29, +0.05 to -0.39 % over 80 ns in 4 ns windows; the 4 to 10 ns reading 0.32 % lower with the drive at 1.7 GHz |
| (project) the drawn ring's eight nodes carry unequal wiring | the ring folded, the control cell's o1 and o4 taps straight up from its top row, matching wire on o2 and o3 (doc/layout.md) | `python3 -m octant.node_caps` on the extraction; then the ring's spacing rows on the extracted ring | balanced at 118 fF within 0.9 fF (was 180, 103, 103 and 200 fF); the spacing rows on the extracted ring not run yet |
