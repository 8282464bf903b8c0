Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below is a
case that they worked through the plan and that failed there. The fixes are in the design; where a finding
is covered by a test or run, ``docs/review.md`` names it and gives its status.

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
     - loop bench searches; ring bench and logic (not built)
   * - R2
     - After the reference returns, injection waits for a ring lock flag that needs injection. A free ring
       0.75 % off never counts equal to fb100, so relock never ends.
     - high
     - Injection returns on PLL lock alone; ring lock is confirmed after. Every count compared across
       domains allows +/-1.
     - logic bench (not built)
   * - R3
     - The band search forces vtune to vdd/2, which need not be the varactor's C-V midpoint, so the loop
       locks far from its design gain or rails.
     - high
     - Varactors coupled through MIM and biased from a replica, so their midpoint tracks ``vmid``.
     - loop bench figures; vco bench (not built)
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
     - release bench (not built)
   * - R6
     - ``clk_ring`` is twice the reference and phase-locked to it, so a synchroniser samples the reference at
       one phase and reports a false loss of reference.
     - high
     - Toggle flops in each domain, synchronised and counted in ``clk_ring``.
     - logic bench (not built)
   * - R7
     - Five missing reference edges stretch a band window by 3.9 % and the loop never locks; recovery raises
       ``cp_en`` while ``vt_force`` still holds vtune; nothing times out.
     - high
     - Qualify the reference, abort and restart a search on loss, recover only from the closed loop, repeat
       the band search once, then ``cal_fail``.
     - logic bench (not built)
   * - R8
     - The ring divider's buffer adds about 10 fF to one ring output: 0.6 degrees at a fixed place.
     - medium
     - Three dummy buffer inputs on the other outputs, inside the ring.
     - loop bench ``spacing_err_deg``; ring bench (not built)
   * - R9
     - The spacing and duty budgets summed to their limits and the trim line was understated (0.64 degrees,
       not 0.5).
     - medium
     - Systematic lines added, random lines root-sum-square at 3 sigma (3.2 degrees); buffer input pairs
       sized for about 2.5 mV offset sigma.
     - ring bench (not built)
   * - R10
     - During the searches fb100 reaches about 112 MHz and the untrimmed ring /8 about 125 MHz, above the
       logic's 100 MHz.
     - medium
     - The two search counters and their synchronisers are timed at those periods.
     - flow (not built)

Second review of the plan
-------------------------

Two further cases were found by reading the plan and the specification. Each was then run on the ring
schematic at one corner, and both held.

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
     - None yet. Tracking the ring code while injected (from a replica ring or from the injected ring's own
       correction) or a swing reference with the opposite temperature slope is needed. The release and ring
       benches trim at one temperature extreme and run at the other.
     - release and ring benches (not built); listed as pending
   * - S2
     - Injection returns at an arbitrary phase after the ring has run free. At the worst phase the injection
       speeds the ring up while it pulls in, and a half period shrinks below the 40 % row. Run: the ring at
       tt, code 28, injection returned at 16 phases over one ring period, gave 38.9 % at the worst phase
       (37.5 % at ss, code 56), in a band of about 30 to 40 degrees of return phase.
     - high
     - None yet. Injection is to be turned on in steps of strength so that the pull-in stays within the row.
       The release bench sweeps the return phase over a full ring period in at least 16 steps and reports the
       narrowest pulse.
     - release bench (not built); listed as pending
