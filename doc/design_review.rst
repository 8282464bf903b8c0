Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below is a
case that they worked through the plan and that failed there. The fixes are in the design; where a finding
is covered by a test or run, ``doc/review.md`` names it and gives its status.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A plain binary search keeps the last code on one side of the target. The band ends up to 1.9 % off the
       varactor's centre (loop gain 0.59, bandwidth 1.2 MHz); the ring ends 1.6 % off against 0.75 %.
     - high
     - Each search measures the other neighbour of the crossing and keeps the nearer code. Ring bank span
       1.75:1, worst step 1.2 %, final pair counted to 0.1 %.
     - loop bench searches; ring bench; logic bench (nearer-neighbour tests, planted fault
       ``ring_search_no_neighbour``)
   * - R2
     - After the reference returns, injection waits for a ring lock flag that needs injection. A free ring
       0.75 % off never counts equal to fb100, so relock never ends.
     - high
     - Injection returns on PLL lock alone; ring lock is confirmed after. Every count compared across
       domains allows +/-1.
     - logic bench (loss and return)
   * - R3
     - The band search forces vtune to vdd/2, which need not be the varactor's C-V midpoint, so the loop
       locks far from its design gain or rails.
     - high
     - Varactors coupled through MIM and biased from a replica, so their midpoint tracks ``vmid``.
     - loop bench figures; vco bench, row band_centre
   * - R4
     - With the first filter values the slow pole leaves about 12 ps at cycles 36 to 40 plus pump offset, a
       beta-multiplier pump current moves Icp R by +33 % and -22 % over corners, and a 5 % settling time
       never arrives.
     - high
     - R 25 kohm, C1 15 pF, C2 1.5 pF scaled from the measured Kvco; Icp from vdd over a res_high_po;
       reset delay at most 200 ps; UP and DN within 1 %; settling is the last exit from +/-10 %.
     - lock rows of the loop bench
   * - R5
     - With the load following mobility, a 20 C rise after trim moves the free ring about 4 %: 3.4 degrees at
       the injected stage and 4 % drift on release.
     - medium
     - The load bank's gate bias follows a res_high_po reference (about 0.05 %/C).
     - release bench and ``tracked`` bench (see S1)
   * - R6
     - ``clk_ring`` is twice the reference and phase-locked to it, so a synchroniser samples the reference at
       one phase and reports a false loss of reference.
     - high
     - Toggle flops in each domain, synchronised and counted in ``clk_ring``.
     - logic bench (reference locked to ``clk_ring`` at 8 phases and 3 duty cycles; missing edges)
   * - R7
     - Five missing reference edges stretch a band window by 3.9 % and the loop never locks; recovery raises
       ``cp_en`` while ``vt_force`` still holds vtune; nothing times out.
     - high
     - Qualify the reference, abort and restart a search on loss, recover only from the closed loop, repeat
       the band search once, then ``cal_fail``.
     - logic bench (loss in each search, missing edges, calibration that can't succeed)
   * - R8
     - The ring divider's buffer adds about 10 fF to one ring output: 0.6 degrees at a fixed place.
     - medium
     - Three dummy buffer inputs on the other outputs, inside the ring.
     - loop bench ``spacing_err_deg``; ring bench, row spacing_sys
   * - R9
     - The spacing and duty budgets summed to their limits and the trim line was understated (0.64 degrees,
       not 0.5).
     - medium
     - Systematic lines added, random lines root-sum-square at 3 sigma (3.2 degrees); buffer input pairs
       sized for about 2.5 mV offset sigma.
     - ring bench, rows spacing and duty
   * - R10
     - During the searches fb100 reaches about 112 MHz and the untrimmed ring /8 about 125 MHz, above the
       logic's 100 MHz.
     - medium
     - The two search counters and their synchronisers are timed at those periods.
     - ``flow`` bench, row flow_setup

Second review of the plan
-------------------------

Two further cases were found by reading the plan and the specification. Each was then run on the ring
schematic in a short scratch bench (the ring with its nine phase buffers loaded as in the top level and an
ideal 20 uA bias), which is not kept in the project, and both held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The ring code is trimmed once. Trimmed at -40 C and warmed to 125 C, the free run moves far beyond the
       release row's 2 %, and in lock the injected stage's spacing error grows with the offset. The plan's
       benches trim and measure at one temperature, or 20 C apart. Run: the ring alone at tt, code 28, gave
       847.2 MHz at -40 C, 798.8 MHz at 27 C and 729.0 MHz at 125 C (-14.8 %).
     - high
     - A replica ring beside the main one, never injected, is counted against the reference in the
       background. The ring search stores a target count for the replica that puts the main ring at
       800 MHz, and the main code follows the replica one step at a time. The residual that the rings'
       own mismatch leaves is case T7 below.
     - ``tracked`` bench (trim at the far end of the temperature range, tracking at the corner's, with
       mismatch); ``release`` bench's held code
   * - S2
     - Injection returns at an arbitrary phase after the ring has run free. At the worst phase the injection
       speeds the ring up while it pulls in, and a half period shrinks below the 40 % row. Run: the ring at
       tt, code 28, injection returned at 16 phases over one ring period, gave 38.9 % at the worst phase
       (37.5 % at ss, code 56), in a band of about 30 to 40 degrees of return phase.
     - high
     - Injection is turned on and off as a ramp of strength over about 30 ring periods (37 ns from 10 to
       90 %), by two complementary RC ramps on the steering gates that swing between vdd and 3/4 vdd.
     - ``release`` bench, 16 return phases at every corner

Review of the tracking and soft injection
----------------------------------------

The change that answers S1 and S2 was read again for faults across ordinary operation, mode changes and the
budgets. Each case below was worked through the change before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Tracking toward the replica's count at the trimmed code keeps the trim's own error and adds half a
       step to it: up to 1.5 % against the trim row's 0.75 %.
     - high
     - The target is ``R0 + N800 - M0`` over the final pair's window, which aims the main ring at 800 MHz.
     - ``octant/rules.py`` tests; ``tracked`` bench
   * - T2
     - With minimum bank drivers, bit 5's gates (about 350 fF) switch about 1.5 ns after bits 0 to 4, so at
       a carry all units conduct for a moment and a half period shrinks to about 39 %.
     - high
     - Each bit's driver is sized to its gate load, so every bank gate crosses within about 50 ps of the
       others.
     - ``carry`` and ``release`` benches; planted fault ``minimum_bank_drivers``
   * - T3
     - A ramp on ``inj_en`` followed by the ring's own inverter switches the dump and quiet cascodes in two
       or three ring periods, so stage 1 loses the quiet pair's current at once.
     - high
     - Two complementary ramps drive the steering gates with no threshold device after them, within the
       cascodes' headroom.
     - ``release`` bench (return phases, stage 1 drop through the ramp)
   * - T4
     - A loss of reference near the end of a tracking window closes it on a count swollen by the outage,
       and the next step is arbitrary.
     - medium
     - The loss detector voids the window in progress by a sticky flag; both windows restart after relock.
     - logic bench (loss in a tracking window's last cycles)
   * - T5
     - Codes are held through an outage as specified; a 14 C rise during it takes the held ring past 2 %.
     - medium
     - The datasheet states the held ring's drift per degree and the temperature change an outage
       tolerates; the release bench prints both.
     - ``release`` bench figures ``drift_per_c_pct`` and ``outage_tolerance_c``
   * - T6
     - Found while writing the rules. Halfway between two codes, both read more than 4 counts off, and a
       counter reads up to one count high depending on where its window starts: 993 and 1006 one period,
       994 and 1007 the next, against a target of 1000. A step on a neighbour nearer by one count goes
       30, 31, 30, 31.
     - medium
     - The code moves only when the neighbour is nearer by two counts or more.
     - ``tests/test_rules.py`` (dither cases)
   * - T7
     - Found by the ``tracked`` bench. The target cancels the two rings' offset at the trimmed code only.
       Their banks mismatch, so the ratio of their free runs moves with code, and tracking across 16 to 20
       codes leaves the main ring up to 1.25 % off at ss and 2.55 % at ff (sample 1, trimmed at 125 C, run
       at -40 C) against 0.75 %. At 2.55 % a held ring is beyond the release row's 2 % as well.
     - high
     - None yet: bank units of larger area, or a smaller free-run temperature slope so that tracking
       crosses fewer codes.
     - ``tracked`` bench, row tracked_trim; listed in ``signoff/pending``

Reviews of the built PLL blocks and the logic
---------------------------------------------

Each part was read again once it was built and run, with the same rule: a finding is a case that was run
and failed. The RTL was read against the plan's sequences before its bench was closed (L1 to L3), the
model and the noise functions were checked on the whole deck's phase-step traces (M1, M2), the
oscillator's tuning on the vco and loop benches (V1 to V5), and the pump and PFD on the spur bench and
the crossings of ``sweeps/crossings.toml`` (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The sequencer runs on ``clk_ref``, which stops with the reference, so ``locked`` stays high through
       an outage and the relock time reads zero.
     - medium
     - ``locked`` is cleared from the ``clk_ring`` side while the detector holds the pump off.
     - logic bench (loss and return: ``locked`` low during the outage, relock measured)
   * - L2
     - When the reference returns, the detector clears its loss at once, but the sequencer sees the loss
       two or three reference cycles later; meanwhile the old requests turn the pump and injection back on
       ahead of the divider's realignment.
     - high
     - After a loss each enable stays off until the sequencer has withdrawn its request.
     - logic bench (loss and return: order of realignment, pump, PLL lock, injection, ring lock)
   * - L3
     - Ring lock compares ring / 8 with fb100, but a toggle of fb100 changes every 10 ns, as fast as
       ``clk_ring`` samples it, so its changes can't be counted there.
     - low
     - The window is 64 periods of fb50, which the divider makes exactly 128 periods of fb100; the
       ``clk_ring`` cycles in it must be 127 to 129.
     - logic bench (every lock and relock)

   * - M1
     - The budget gives the PFD and pump 0.5 ps of the 2 ps. The estimate at tt gives the pump 1.52 ps of
       1.61 ps (ss 1.59 of 1.67, ff 1.53 of 1.62), with a 170 ps overlap. 72 % of the pump's noise current
       comes from the replica branch's down source, which the op-amp copies onto the UP source ten times
       over. A 200 ps overlap or a noisier bias takes the margin of 0.3 ps.
     - high
     - None yet: a larger replica branch (a smaller copy ratio) or a filter on its node, then the overlap
       kept near its low end.
     - the model bench's jitter row: 1.53, 1.95 and 1.17 ps at tt, ss, ff
   * - M2
     - Fitted to the whole deck's phase-step traces, every corner wants a static edge error of -15 to
       -30 ps, which the traces approach at cycles 36 to 40 (-6 to -18 ps) and which the pump bench's
       offset (+2.8 ps at ff) does not explain. The model's settling then misses the transistors' by 24 to
       41 % at tt and ff.
     - medium
     - None yet: the pump's offset measured at the lock vtune with the PFD driving it, and the model run on
       the block benches' own Icp, R, C and vtune capacitance.
     - model_bandwidth and model_settling rows; listed in ``signoff/pending``
   * - V1
     - One varactor bias gives a C-V step whose slope peaks near the midpoint. The band step's residual
       moves the lock point along it, so Kvco read 60 to 97 MHz/V over corners and runs, and the bandwidth
       1.9 to 2.9 MHz against the row's 1.4 to 2.6 MHz.
     - high
     - Attempt 1: three varactor groups with gates at the bias and 0.4 V either side, Kvco at the lock
       point 57.5 to 65.1 MHz/V, with R 28 kohm, C1 15 pF, C2 0.5 pF. Taken out, because the loop then
       missed ring_lock at every corner (V5). With the landed oscillator the model gives 2.30 to
       2.52 MHz over the corners, inside the row, but the whole deck's step response fits 2.78 MHz at tt.
       Attempt 2: R at three quarters and C1 at four thirds (the zero kept), model 1.93 to 2.13 MHz and
       transistors 1.79 to 2.34 MHz; taken out, because the slower loop had not settled by cycles 36 to 40
       and ring_lock read 114 ppm at ff (``doc/failures.md``).
     - ``vco`` bench (``kvco_mhz_per_v``); the model bench's bandwidth row
   * - V2
     - With the pump off the varactors' 3.2 GHz charge lands on vtune against C2 alone: 28 mV at tt. The
       pump's output swings with it, and the filter's comment claimed under 1 mV.
     - medium
     - Attempt 1: the varactors on their own node behind 3 kohm with 1 pF to vss (19 MHz), 0.71 mV on
       vtune; taken out with V1. The filter's comment now states the tone.
     - scratch run noted in ``doc/blocks.md``; the spur bench reads the 50 MHz component only
   * - V3
     - The varactors put 2.4 to 3.3 pF on vtune. With C2 counted whole the third pole sits at 2.1 MHz,
       near the bandwidth, and the closed loop peaks 3.2 dB at zeta about 1.
     - medium
     - None in the filter: a larger Icp with a smaller R would move the pole up; noted in ``octant_lf``.
     - the loop bench's lock rows; the model bench's peaking and phase margin
   * - V4
     - At ss the logic's band search ties on codes 3 and 4 (1.1 % above and 0.4 % below 1.6 GHz at vmid)
       and keeps 3, so the lock point sits 0.25 V below vmid with 25.5 % of the range spare against 20 %.
     - medium
     - None yet: the final pair counted over a longer window would pick code 4.
     - ``vco`` bench, row band_centre
   * - P1
     - UP switched on alone with static gates gives 1.42 mA against DN's 0.19 mA at 0.3 V (tt). Both dump
       paths end on the replica node, whose current balance the op-amp regulates, so a one-sided state has
       no matched operating point. In a one-sided pulse the replica node falls about 0.1 V/ns and UP is
       26 to 30 % high after 2 ns, which raises the loop gain during acquisition.
     - medium
     - The currents are measured as the pump works: each source switched on from the idle state for 0.3
       and 0.6 ns, the current taken from the difference of the two charges. A dump node held at the
       output by its own buffer would remove the case; not built.
     - ``pump_currents`` and its tests; the Icp and UP/DN match that the model and loop benches print
   * - P2
     - With ``fb`` from a TSPC stage (52 ps edges) against the reference through 200 ohm (81 ps), the
       static offset is -7.3 ps at tt and -10.8 ps at ss against the plan's 2 ps. The flop responds
       later to the slower reference edge; with both inputs from 200 ohm sources the offset is -1.9 ps at
       tt. The offset is part of the lock row's error at cycles 36 to 40, which read 18.52 ps at ss in
       the last CI run against 20 ps.
     - high
     - The UP complement driver's pull-down (``xuo3n``) widened from 1.64 to 2.4 um, which moves UP's
       turn-on earlier: +0.8 ps at tt, +1.1 ps at ss, +1.3 ps at ff. Input inverter pairs at mid-supply threshold made
       it -10.5 ps at tt and were not kept.
     - ``spur`` bench figure ``static_offset_ps`` at every corner
   * - P3
     - UP and DN differ by 2.85 % at tt and up to 4.58 % at the crossings, against the plan's 1 %.
     - low
     - None yet; the model takes the measured currents.
     - the UP/DN match that the model and loop benches print; crossing row ``crossing_match``; listed in
       ``signoff/pending``
   * - P4
     - The reset delay is 220 ps at ss, -40 C and 118 ps at ff, -40 C, 1.89 V, against 150 to 200 ps. The
       short end still gives full-swing pulses, so there is no dead zone.
     - low
     - None yet.
     - crossing rows ``crossing_reset_up`` and ``crossing_reset_dn``; listed in ``signoff/pending``
   * - P5
     - The filter removed, the running oscillator puts 1.36 pF on vtune at tt, nearly as much as C2
       (1.50 pF), so a model without it places the third pole too high.
     - medium
     - ``vtune_capacitance`` measures it at the band and vtune of the corner, and the model adds it to C2.
     - the varactor capacitance that the model and loop benches print
   * - V5
     - Found by the loop bench. The outer varactor groups' offsets come from resistor strings of 7 and
       13 kohm; the rectified gate charge moves them by 0.1 V over about 55 ns, so the frequency at a fixed
       vtune climbs 0.24 % in 300 ns. In the loop this acts as a frequency step after the phase step: 66 to
       72 % overshoot and ring_lock 170 to 187 ppm against 100 ppm at tt, ss and ff.
     - high
     - Not yet made: low-impedance drive for ``var_lo`` and ``var_hi`` (a shunt regulator each, or strings of
       five times the current).
     - loop bench, rows ring_lock and ring_lock_tt; a 300 ns free run of ``benches/vco.sp``

Third review: the landed loop, ring, logic and benches
------------------------------------------------------

The landed netlists, benches, logic and records were read again by a reviewer with no part in them, and the
loop's figures were recomputed from the netlist values and the model bench's block figures. D10 to D13
come from a further reading of the fixes alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The whole deck's 200 ps step response at tt fits a loop gain 1.141 times the model's, 2.78 MHz
       against the bandwidth row's 2.6 MHz, and the row passes only because its figure is the model's.
       ``ib_cp`` is vdd/6 across a res_high_po, so Icp R follows the supply.
     - high
     - A bandgap reference across the pump's reference resistor (Icp R within -1.2 to +0.6 % over corners,
       crossings and supply); a pump trim from the band code; the model takes the Kvco secant at the lock
       point, the pump's slope at lock and the deck's start state, which closes the tt gap (fitted gain
       1.01). The ss and ff decks still answer at 0.84 of the model; the cause is open.
     - loop bench, ``bw_transistor_mhz`` (row bandwidth_transistors, met: 2.45, 2.23, 2.25 MHz); the planted
       fault ``half_width_pump_reference``; model_settling listed in ``signoff/pending``
   * - D2
     - With the oscillator's 1.36 pF on vtune beside C2, b = 1 + C1 / (C2 + Cvar) is 5.8 to 6.5, so the
       phase margin can't exceed 45 to 47 degrees and the loop peaks near 3 dB.
     - medium
     - An explicit C2 of 0.1 pF, R 18.5 kohm, C1 16.5 pF: 54 to 58 deg and 1.6 to 2.5 dB at the corners,
       56 to 60 deg at the crossings. The oscillator's 3.2 GHz tone on vtune doubles to 56 mV.
     - project rows phase_margin and peaking (model bench); ``doc/crossings.md``
   * - D3
     - A ring node of stages 2 to 4 carries about 42 fF of wiring allowance. At ss code 63 gives 857 MHz,
       so 19 fF more puts 800 MHz out of reach; a drawn ring at 0.62 of bare speed or slower has no code
       for 800 MHz at ss.
     - high
     - ``xnodecap`` is the drawn ring's reserve, each stage's sized after its own extraction; below 0.62
       the tails, fixed load and bank unit scale together.
     - rows bank_top and bank_bottom; the drawn ring's row ring_range (not built); measured on the
       schematic in ``doc/blocks.md`` (ring of commit 1df2f8b): 22.5 fF more on every node leaves no code
       for 800 MHz at ss, 7.39 fF uses up the 5 % margin, and the bank keeps 5 % down to 0.729 of the speed
       of the ring without ``xnodecap`` (scratch runs)
   * - D4
     - The sequencer pulses ``div_rstb`` on the reference's return, and the logic's plant restarts fb50 on
       it, but ``octant_top`` resets the feedback divider from ``pd`` alone.
     - high
     - A ``div_rstb`` pin resets the feedback divider alone (a reset gate beside ``rstb``; the ring dividers
       stay on ``pd``). The divider bench measures the release to fb50's first edge at eight phases of the
       800 MHz clock: 0.592 ns mean at tt, 0.727 at ss, 0.479 at ff; the plant carries the corner's mean.
     - relock_time (model) with the measured delay, 4.27 to 4.29 us; ``tests/test_divider.py``; the
       transistor return with the reference 10 ns off is the sweeps' case (not built)
   * - D5
     - If ``pll_lock`` falls while the reference runs, ``locked`` stays high, injection stays on and the
       tracking keeps stepping.
     - high
     - A ``pll_lock`` fall that outlasts the next lock window (64 + 4 reference cycles) with the reference
       present is handled as a loss: ``locked`` falls, injection is released at a ``clk_ring`` edge,
       tracking stops and recovery runs; a second failure before LOCKED searches the band again, then the
       retry rule. Once locked, one failed window is restored by the next passing one.
     - logic bench: ``test_unlock_with_reference_present``, ``test_unlock_second_failure_searches_band``,
       ``test_unlock_that_cannot_recover``; ``test_missing_reference_edges`` for a spoilt window that is
       not an unlock
   * - D6
     - The pump's noise is taken with both main sources into the output, a state that lasts about 155 ps a
       cycle, and the band-limited amplifier noise is scaled by the overlap share as if it were white.
     - medium
     - The pump's noise in its idle state (its own deck), the white part scaled by the share, the slow
       part by the share squared: jitter 0.58, 0.61, 0.52 ps at tt, ss, ff (the pump 0.20, 0.27, 0.14 ps).
     - the model bench's jitter row; ``tests/test_noise.py`` (the pump's split and scaling)
   * - D7
     - The phase buffer's self-biased inverter and the inverter after it have different thresholds, so the
       duty is centred at tt only: 3.32 % at ff with mismatch, 3.09 % at ss, -40 C, 1.71 V.
     - high
     - A buffer whose duty does not rest on two inverter thresholds matching; not built (attempts 2 and 3
       not kept). With the ring's new loads (D8) and the same buffer, the duty row holds at every corner
       (2.84 % worst of 30 at ff) and the ss cold crossing reads 2.20 %.
     - ring bench, row duty (30 samples); crossing row crossing_duty
   * - D8
     - The free run moves -0.10 to -0.12 %/C, so tracking from the far end of the range crosses 11 to 19
       codes, the tracked ring lands 1.0 to 2.55 % off, an outage tolerates only 15 to 19 C, and the
       slope takes half of the span the bank must cover.
     - high
     - The loads' own temperature coefficient set against the ring's, for a free run within +/-0.03 %/C.
       Attempt 2: most of each fixed load is PMOS at vbp beside res_high_po, and the load reference adds
       a current that rises with temperature; 0.013 to 0.021 %/C on the bank bench with a PMOS current
       that followed vdd (the supply pushing grew fourfold), 0.0075 to 0.0113 %/C on the bank bench with
       a share of ``ib``; tracking from the far end fell to 2 or 3 steps at ff, but the two rings of one
       sample differed by 6 to 7 %, since the reference's mismatch now moves most of the load. Built
       (commit 1df2f8b) with the reference's sinks at 16 times the area and the share's mirror left at
       its diode's length, since a longer or stacked one moved the share's temperature slope; 0.0095,
       0.0078 and 0.0116 %/C at tt, ss and ff, margins 7.69 % at the top at ss and 13.1 % at the bottom
       at ff.
     - bank bench, row ring_slope (``bank.slope_pct_per_c``, at most 0.03 %/C); the tracked and release
       benches
   * - D9
     - The sign-off took 98 to 117 minutes of CI's 120, with the spur bench, the model fault, the drawn
       ring and the flow still to come.
     - high
     - A budget of 60 minutes with every row, corner, sample and fault in it, reached in the benches.
       Decision trials and the flat free run (D8) are built; with the spur bench and three faults CI took
       94 minutes at 1df2f8b on the machine of the earlier stops and 39.5 minutes at 4a0f8fc on this
       one, which runs a ring trial about 2.4 times as fast; the circuits and rows are the same.
     - ``.ci/run``; bench times in ``doc/benches.md``
   * - D10
     - The lock row bounds the bandwidth from below: a 60-degree loop leaves 15 to 24 ps at cycles 36 to
       40 in the model, and only a residual near 10 ps keeps the lock row's margin.
     - high
     - The loop designed against the deck's residual first; pump steps on the slow corner's bands and on
       band 11 keep lock and ring_lock where the decks answer slower than the model. The ss residual is
       18.9 ps against 20; the loop gain is not held within 6 % at the crossings (cold bands read 103 to
       118 MHz/V).
     - lock rows; bandwidth_transistors; model_settling and the crossings' bandwidth listed
   * - D11
     - At +/-0.03 %/C a trim at the far end still moves the ring 5 %, four to six codes, and the two
       rings' ratio moves 0.05 to 0.11 % a code, so the tracked ring would still land 0.9 to 1.4 % off.
     - high
     - Larger bank units (four times the area halves the mismatch) together with the smaller slope; the
       slope is built, the units are not. With it the tracked ring lands 0.93, 1.91 and 1.59 % off, once
       with no tracking step (ss): the two rings' slopes also differ.
     - ``tracked`` bench, row tracked_trim
   * - D12
     - Stage 1's ``xnodecap`` is 63 fF against 85 fF on stages 2 to 4, so stage 1's reserve runs out
       first, near 0.66 of bare speed.
     - medium
     - Each stage's reserve sized from its own extraction, the scale-up threshold taken from stage 1.
     - the drawn ring's rows (not built); on the schematic of commit 1df2f8b at ss, code 63, stage 1 takes
       29.2 fF beyond its 57.9 fF before the 5 % margin is used up (87.1 fF in all, against 78.6 fF of
       reserve on each other stage), and 800 MHz goes out of reach at 0.695 of bare speed
       (``doc/blocks.md``, scratch runs)
   * - D13
     - 60 minutes of CI's clock allow about 400 CPU-minutes; fewer tracking steps save about 60 of 598,
       while the spur bench, the model fault, the flow and the drawn ring add more.
     - medium
     - A CPU-minute budget for every bench, and a step-size gain counted once measured on the loop and
       ring benches at three corners. No step-size gain was found; 253.5 CPU-minutes at 4a0f8fc on this
       machine (608.6 at 1df2f8b on the earlier one).
     - ``doc/benches.md``, bench time
   * - D14
     - The follower that holds the varactors' bias (``var_bias``) lets it move about 0.1 V/V with vtune
       over about 90 ns at ss, so the oscillator answers a vtune step with 0.85 of its settled Kvco at
       once and the whole deck at 0.85 of the model's gain.
     - medium
     - The follower's pull-up four times as strong (123 uA at tt) and its shunt from 4 to 16 devices; held-vtune step
       0.97 at once. The ss deck then fits 0.913 of the model; the rest is the pump's charge.
     - ``loop`` bench, rows model_bandwidth and model_settling
   * - D15
     - (project) The drawn bank's middle nets: one middle track a bit along every row carries
       12.6 to 63.3 fF whatever the bit's weight, and an off bit's middle net hangs on the node through
       its load's channel.
     - high
     - Each row's units of a bit side by side on a middle strap of their own (0.9 to 1.1 fF a unit);
       a bank switched at its gates was tried and dropped (its on level at vbp took the gate lines'
       charge; gates on vss lost the temperature law).
     - ``bank`` bench on the extraction, row bank_step (1.36, 1.39 and 1.30 % at tt, ss and ff before the
       drivers' change, against 6.3 to 7.5 %)
   * - D16
     - (project) The AC-coupled gate nets of the injection and quiet pairs ran from their caps
       in the control cell's top row down to the pairs: 104 to 120 fF each, 28 to 34 fF between p and n,
       so the pairs saw about 0.4 of the swing and the stages driving o4 and o1 ran 10 to 12 % slow.
     - high
     - The pairs and their feeds under their caps: 16 to 18 fF a gate net, 0.4 fF p to n; stage 1's
       remaining lag taken by its missing c2c dummy and the node capacitors.
     - ``ring`` bench, rows spacing_sys and spacing; ``ring_alone``
   * - D17
     - (project) The code drivers were sized for the bank's gates (10 to 330 fF), but each
       drawn gate line carries 278 to 633 fF, 98 to 152 fF of it to the next bit's line.
     - high
     - Each chain a scaled copy of bit 5's for its line (39.2, 103.3 and 36.8 ps at tt, ss and ff). Two
       causes remained: a carry swings neighbouring lines in opposite directions, which moved a line
       by 40 to 60 ps with the carry, and the rise and fall balance moved with the corner. The lines
       are now kept apart (vdd shields and straps between them in the stage cells, bit 3 to bit 4
       152 fF down to 36.5 fF) and each bit's middle stage sets its rise (NMOS) and fall (PMOS):
       21.8, 26.0 and 28.5 ps. At ff, 125 C, 1.71 V the falls come 24 to 47 ps after the rises (69.5 ps,
       listed).
     - ``carry`` bench, row carry_skew; planted fault ``minimum_bank_drivers`` (built into the layout)
   * - D18
     - (project) signoff's extraction of the drawn ring lists every device on its own line;
       the ring benches on it would take about three times as long.
     - medium
     - The project's own extraction (``layout/extract.sh``): Magic, parallel devices merged with ``mult``
       and ``m``, couplings under 0.5 fF re-referenced to vss; signoff matches it against the schematic.
     - ``ring_alone`` on both (706.66 against 706.67 MHz, 20 against 68 s); ``tests/test_lump_caps.py``
   * - D26
     - (project) The sequencer's ``measure``, ``cp_request`` (which synthesis merged with it) and
       ``inj_request`` are decodes of its binary state and reach the detector's synchronisers through
       gates (an a21oi and a nor2 in the routed netlist). From CLOSED (3) to INJECT (4) three state bits
       change, so ``measure`` can dip low for a gate delay; a ``clk_ring`` edge in the dip passes a
       cycle low through the synchroniser, which clears the lock windows and ``pll_lock`` and drops
       ``cp_en`` for a cycle as injection comes on.
     - medium
     - The three requests as flops on ``clk_ref`` in ``octant_logic``, one reference cycle later.
     - the logic bench (18 tests pass with the extra cycle); no test sees the glitch itself, since the
       cocotb bench runs the RTL without gate delays and the flow's timing false-paths the synchroniser
   * - D27
     - (project) Documents disagreed with the RTL and benches: the pump trim table, ``pd`` as
       power-down, release_drift as the released ring's deviation.
     - low
     - Each states what the RTL does and the bench reads.
     - documents alone
   * - D28
     - (project) A figure at ff moves between CI checks of the same circuits: each build of the drawn
       ring writes its capacitors in another order, which changes the round-off and the accepted time
       points (spacing_sys at ff 0.343 to 0.378 degree over five builds, limit 0.4).
     - medium
     - Not made yet: capacitors written in a fixed order by ``layout/lump_caps.py``; the figures then
       move once within that spread.
     - two runs on one build give equal figures (doc/failures.md, bench time); nothing checks the order
   * - D29
     - (project) With injection off the free ring is still pulled by the CML divider (through the off
       injection pair or the shared bias lines, not found): the ring deck drives the divider as in
       lock while ``inj_en`` is low, and at tt, code 29, stage 1's frequency in
       4 ns windows swung from +0.05 to -0.39 % of its 4 to 10 ns reading over 80 ns, with the beat of
       the ring and the divider's 800 MHz; with the drive at 1.7 GHz the 4 to 10 ns reading fell 0.32 %
       and the swing followed the beat with 850 MHz. Every free-run figure is read at one phase of that
       beat, and the swing is more than the trim and bank_step rows' margins.
     - high
     - Not made yet. First the path (the injection pair's off state, the bias lines), then either the
       coupling cut or the logic's count and the benches' windows spanning whole beats.
     - scratch runs of the ring deck at commit 1f4f1ee (doc/failures.md, bench time); no bench or row
       covers it
