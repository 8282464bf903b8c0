# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design. Block entries
come from the block's own scratch benches at the corner named; loop entries from the loop bench.

## LC oscillator (`octant_vco`)

- Core current was 0.9 to 2 mA instead of 3 mA. The tail sat in triode, because the 0.5 um mirror needed a
  large saturation voltage and the two pairs' Vgs took the headroom. The pair was widened, the tail mirror
  made 10/0.25 with a low saturation voltage, and the ratio raised to 165.
- No oscillation at ss, -40 C, 1.71 V (3 mV amplitude), because |Vgs_p| + Vgs_n exceeded the supply. The NMOS
  pair is now cross-coupled through MIM with its gates biased from a replica.
- The frequency drifted about 14 MHz and was still moving after 1.2 us. The floating varactor gate node shifted
  about 0.1 V as the swing grew, and the 0.5 uA replica could not recharge it. The replica now carries 40 uA
  behind a level-shift resistor, with 3 kohm gate resistors.
- At ff the tuning curve turned downward near vdd - 0.3 V (-13 MHz/V). The varactor's C-V curve (source, drain
  and body tied) is U-shaped. Its midpoint was set about 0.1 V above `vmid` and the varactor made 10 % smaller,
  which keeps Kvco at `vmid` within 0.97 of its peak.
- After start-up the frequency still took 70 to 110 ns to settle within 0.1 %, too slow for the loop deck and
  the band trials. The varactor feed (3 kohm into about 6 pF) was slow, the replica could sink only its own
  40 uA against a start-up charge of about 150 uA, the NMOS gate bias rose through its 10 kohm source, and the
  tail's drain step coupled into the mirror gate. The feed is now 1 kohm from a follower with a shunt
  regulator, the NMOS gate bias has a low-impedance shunt, and the mirror has a helper follower. The error at
  30 to 40 ns is now 0.02 % at tt and 0.06 % at ss, -40 C.
- A plain follower from `vmid` set the varactor bias with the wrong temperature slope, because the gap between
  the bias and the C-V midpoint follows the PMOS threshold (0.03 V at -40 C, 0.40 V at 125 C). The offset is
  now carried as a current from a PMOS replica through the level-shift resistor, so the midpoint follows `vmid`
  (slope 1.07 at tt) and sits 0.08 to 0.16 V above it.
- The mirror ratio moved by +7 % at ss and -8 % at ff, because the diode's drain sat at 1.4 V against 0.35 V at
  the tail. The diode now has a cascode whose gate is `vmid`.
- At codes 12 to 15 the bias oscillated slowly, first through a cascode gate on the mirror's own bias line,
  then for lack of phase margin in the helper loop. The cascode gate moved to `vmid`, the helper current rose
  to 40 uA and the bias node got 3.4 pF.
- Open: a band code changed while the oscillator runs settles slowly (+0.4 % at 30 to 40 ns, +0.09 % at 40 to
  60 ns after a 7 to 8 step at tt), because the switch nodes of bank bit 3 discharge through 21 kohm. The
  logic's band search must allow for it in its count windows.

- Kvco at the lock point read 78 to 97 MHz/V at tt, 60 to 81 at ss and 63 to 66 at ff in different runs
  (loop bench), so the closed-loop bandwidth spread from 1.9 to 2.9 MHz. One varactor bias gives a C-V step
  whose slope peaks near the midpoint (96 MHz/V at band 0, tt, against 43 MHz/V 0.6 V below it), and the band
  step's residual moves the lock point along it. The varactors are now three groups whose gates sit at the
  bias and 0.4 V either side, 25, 18 and 25 fingers a side, so their steps overlap: the slope at tt is 60 to
  66 MHz/V over 0.6 to 1.2 V (band 7, scratch sweep of the vco bench's deck). 68 fingers in place of 54 keep
  the range near 4 %, and the fixed capacitor is 4 % smaller to keep 1.6 GHz at code 7.
- With the pump off, vtune carried a 3.2 GHz tone of 28 mV (tt, band 7, vtune 0.865 V; 40 ns run with a
  3 ps step): the varactors' source, drain and well sat on vtune with only C2 against them. They now sit on
  their own node behind 3 kohm, with 1 pF to vss (19 MHz with the varactors' 1.8 pF); see `doc/blocks.md`
  for the tone after.
- The three groups and their filter (R 28 kohm, C1 15 pF, C2 0.5 pF) failed the loop bench's ring_lock row at
  every corner: 187, 170 and 170 ppm against 100 ppm (commit e79f3f3). The outer groups' offsets come from
  resistor strings that the rectified gate charge moves by 0.1 V over about 55 ns, which the loop sees as a
  frequency step after the phase step (review V5). The oscillator and filter went back to the single varactor
  group and R 25 kohm, C1 15 pF, C2 1.5 pF, which read 35.6, 3.2 and 36.1 ppm (commit 4eb7cbd). Both repairs
  (the flatter Kvco and the vtune feed) wait for an offset drive of low impedance and a filter sized for the
  feed's capacitance.

## CML divider and TSPC divider (`octant_div2cml`, `octant_tspc2`)

- The DC-coupled first cut of the CML divider had its tail at 0.06 V and 0.66 mA. With a 0.9 V gate common
  mode and a threshold near 0.7 V nothing was left for the tail. The clock pair is now AC-coupled through MIM
  and biased at 0.66 vdd.
- The divider latched instead of toggling, because the master copied the slave without inversion. The master's
  track-pair drains were swapped.
- The divider rested at its balance point, because the latch loop gain was about 0.8 with 4 um devices. Track
  and hold pairs were widened to 8 and 16 um, which also cut the input sensitivity to 0.12 to 0.15 V.
- At ff, 125 C, 1.71 V the TSPC stage toggled in the middle of a long 25 MHz clock-high phase. The sample node
  leaked up through the off clock PMOS and flipped the state. Clock-gated weak keepers now hold the sample and
  precharge nodes, at about 20 ps and 15 % current.
- The TSPC stage then had 20 devices, which slowed the whole-loop deck. The slowest clock that any stage sees is
  100 MHz, so the keepers were removed and the stage rebuilt with 12 devices. Reset by a single PMOS on qb
  failed (qb fell to 0.3 V while clk was high), so the NMOS that opens the qb pull-down stack was kept. Hold at
  ff, 125 C, 1.71 V failed at 25 MHz with 0.15 um clock PMOS devices; 0.18 um holds to 12.5 MHz.

## Divider realignment bench (`octant/divider.py`, `benches/divider.sp`)

- At a 5 ps time step the bench took 67 s at tt (scratch run on the tree of commit e0b7a11), over its
  one-minute budget. At 12 ps (52 steps a 1.6 GHz cycle, as the band trials) each of the eight delays moved
  by at most 3 ps, and the bench takes 26 s alone and 31 to 36 s inside the model bench.
- The check for an fb50 edge during the reset missed a `div_rstb` held low from the trace's start, which
  has no falling crossing; its known-answer test failed. A trace that starts low now counts as held from
  its first sample.

## Ring and phase buffers (`octant_ring`, `octant_c2c`)

- The first phase buffer gave 34 % duty. The self-biased inverter had another threshold than the next inverter.
  Every inverter now has the same length and P to N ratio.
- The first ring ran with 0.17 to 0.28 V swing, followed its tail current rather than the resistor (design
  review R5), and needed the top code at ss. It was redesigned with a res_high_po fixed load, a PMOS bank whose
  gate bias comes from a replica held to a res_high_po, and a replica loop on the tail that holds the swing.
- An all-PMOS triode load could not hold a 0.4 V ring swing. A four-stage ring swings 0.5 to 0.65 of the
  replica's DC drop, and the 0.6 V drop needed saturates the PMOS (threshold about 0.9 V). The fixed part of
  the load is now res_high_po and only the bank is PMOS.
- The load amplifiers had 24 to 70 mV offset. Their 0.5 um PMOS mirrors pushed the input pair into triode at a
  1.6 V common mode. Mirrors of 0.2 um with a cascode brought the error to 2 to 6 mV.
- Bit 0 lowered the frequency. The smallest bit, a stack of four PMOS, had an internal time constant of 1.4 ns.
  Bit 0 is now one long device and bit 1 one device, with a larger node capacitance, and the steps are 0.9 to
  1.2 %.
- The bank's strength moved by +/-20 % with the corner, because the replica's drop was a bias current times R.
  A divider tap and a third amplifier now force vdd/6 across the reference resistor.
- Stage 1 lagged by 1.5 to 2 degrees in free run and in lock, from the quiet and injection paths. Its node
  capacitor is 70 fF against 90 fF on the other stages.
- Switching the bank's load gates instead of their sources would cut the ring from 236 to 155 devices, but an
  off device's channel then leaves the node, so node capacitance rises with code (219 to 243 fF). The range
  fell to 1.38:1, and after re-trimming the swing fell 8 to 11 % with code and the code span from ff to ss no
  longer fitted. The source-switched bank was kept.
- The ring did not oscillate after the quiet pair was added, because its coupling had the wrong polarity and
  cancelled 0.3 of stage 1's gain. `o4n` now drives the quiet gate that feeds `o1n`.
- The free-run trials read the ring 1.7 to 2.4 % slow, and the injected stage's spacing error of about 1.5
  degrees came from that. The trials started the ring from a large initial condition on o1, which steps o4,
  and the step, coupled through the quiet pair's 100 fF, held the quiet gate about 0.19 V high for some
  50 ns (100 kohm). Runs "at zero offset" were really 1.7 % off, and the landed loop's ring codes came from
  the same reading. The ring benches now start the ring from its balance point with a 10 fC kick, after
  which it settles within 4 ns; measured that way the spacing error at zero offset is 0.1 degree or less.
- With the load following the res_high_po reference, the free run still moves -0.104 %/C (tt, code 28: 855.1,
  797.2 and 718.4 MHz at -40, 27 and 125 C). A swing reference built on a MOS threshold cancels across the
  corners, because ss comes with 125 C and ff with -40 C, and one made from the bias current and a
  res_high_po varies about two to one over temperature. Neither is in the cell; the replica ring tracks the
  code instead.
- The bank's span did not leave 5 % at the top of ss (836.7 MHz at code 63) or at the bottom of ff
  (776.0 MHz at code 0). The fixed load went from 84 to 76 units against 63 switched, the unit was made
  6.8 % stronger, and the node capacitors of stages 2 to 4 went from 90 to 85 fF. At 80 fF ff's code 0 sat
  exactly on 760 MHz.
- After that change bit 0 weighed about 1.2 units (1.36 % then 1.15 % at ss). Its device is now l 1.07;
  l 1.2 overshot to 1.06 and 1.49 %.
- A 0.5 V swing widened the span but raised the lowest step to 1.41 to 1.47 %, because the free run at low
  codes follows the swing closely (+8.5 % per 0.1 V at code 0, +1.5 % at code 63). The swing stayed at 0.4 V.
- With one minimum inverter a bit, bit 5's gates (about 330 fF) switched 1.1 ns after the others at a carry
  (32 to 31 at tt). Each bit now has a three-stage chain sized to its load.
- Long-channel first stages, meant to slow the small bits to bit 5's delay, left 130 ps of skew on rising
  codes, because their rise and fall delays scale differently from the short chain of bit 5. The small
  bits now start with a minimum inverter into an oversized second stage, and bits 5 and 4 use P/N 3.2; the
  worst skew is 39 ps at ff.
- With mismatch the buffered phases' spacing reached 4.95 degrees (ring bench, tt, sample 7) against 4,
  while the ring's own differential crossings in the same sample stayed within 0.87 degree. In the phase
  buffers the self-biased inverter (w 2/1) and the inverter after it (w 3/1.5) turned their threshold
  mismatch against the slow coupled edge into up to 11 ps between two buffers (delay sigma 3.6 ps rising and
  7.3 ps falling at tt, against the plan's 1.2 ps). They are now w 16/8 and 12/8, with the output inverter
  10/5: 1.2 to 1.4 ps at tt, ss and ff, at 0.45 mA a buffer in place of 0.22 mA.
- Other ways tried on the buffer: a long first inverter (6/3, l 0.5) slowed `mid` to 480 ps of delay and
  -8 % duty; a smaller feedback resistor (8 and 16 kohm) cut the first inverter's gain, so the next
  inverter's mismatch took over (9.5 ps sigma at 8 kohm); two symmetric paths from both sides of the input
  stage into a cross-coupled latch added hysteresis and the latch's own mismatch (2.7 to 6.7 ps).
- Open: the buffers' systematic duty is +1.2 % at ss and -1.3 % at ff (+1.8 % at ss, -40 C) against the
  plan's 1 %; it builds up in the first inverter and moves all corners alike with the p/n ratio.
- With w 3 steering cascodes the pairs under them kept only 17 mV of Vds - Vdsat where the two injection
  ramps cross, because both gates sit 0.23 V below vdd there. The cascodes are now w 5 (61 mV), and stage
  1's node capacitor went from 70 to 63 fF for their drains.

- Tracking left the main ring 1.25 % off after a trim at -40 C and 20 steps to 125 C (ss, sample 1), and
  2.55 % off after a trim at 125 C and 19 steps to -40 C (ff, sample 1), against the trim row's 0.75 %. The target cancels the two rings' offset at the trimmed code, but their
  banks mismatch: in that sample the ratio of their free runs was 1.0143 at code 36, at -40 C and at 125 C
  alike, and 1.0241 at code 56.
  Open, listed in `signoff/pending`.

- Duty, attempt 2 (review D7; scratch runs on a clone of commit b3bb290 with the buffer changed): both sides of the input pair fed two equal half-size chains (self-biased
  inverter 8/4, second inverter 6/3, every inverter at the same 2:1 ratio), with a weak cross-coupled pair
  (3/1.5) on the two second inverters' outputs, which pulls both edges to the chains' crossing, and a
  gate-only copy of the output inverter on the unused side. Systematic duty on a one-buffer scratch deck
  (800 MHz sine inputs, 20 uA bias, 20 fF) read +0.21, +0.50 and -0.02 % at tt, ss and ff and +0.46 % at
  ss, -40 C, 1.71 V; with 30 mismatch samples at ff the ring bench read 1.51 % worst duty against 3.32 %.
  It was not kept. The worst spacing at ff rose from 2.65 to 3.18 degrees (the rising delay's sigma from
  1.1 to 1.4 ps, from the cross pair's own mismatch), the buffer drew 19 % more (556 against 467 uA at tt),
  and its 28 devices against 15 add about 130 devices to the ring deck, whose run time follows its device
  count, where CI's time has no room. A variant with the cross pair at 4/2 read 0.42, 0.81 and 0.17 % on the
  ring bench (no mismatch) and 1.59 % on the cold slow crossing; a second cross pair on the self-biased
  outputs held the duty within 0.5 % but raised the rising delay's sigma to 2 to 2.5 ps. The ring's free run
  at a given code moved up about 0.3 % with the new buffer. Next: a duty fix with few devices, such as equal
  ratios with the output inverter's threshold set against the self-biased one, or a slow duty loop on the
  first inverter.

- Duty, attempt 3 (review D7; one-buffer scratch deck: 800 MHz sines vdd - 0.265 V +/- 0.205 V a side,
  20 uA bias, 20 fF, nominal models; ring runs on a clone of commit 8628672). The self-biased inverter is
  itself a duty loop whose reference is its own threshold: its feedback resistor holds `mid`'s average at
  the threshold, about 0.84 V at tt, ss and ff alike, while `mid` clips near both rails, so its 50 %
  level sits about as far below the threshold as the threshold is below vdd/2 (-60, -21 and -93 mV at tt,
  ss and ff). That distance moves with temperature, about 0.5 mV/C: the buffer read -0.63, -0.19 and
  +0.91 % at tt, -40, 27 and 125 C, against -0.74 and -0.27 % for ff and ss at 27 C and 1.8 V. At ss, -40 C,
  1.71 V `mid` no longer reaches the top rail and the offset vanishes, which is why that crossing reads
  high. A survey of single inverters (lengths 0.15 to 1 um, P/N 0.5 to 12) found none whose threshold
  stays within 50 mV of vdd/2 over tt, ss, ff and ss cold, and every passive loop inherits that error:
  - equal ratios (second inverter 16/8): -1.15, -0.01, -2.27, +0.56 % (tt, ss, ff, ss cold), a shift only;
  - the feedback resistor from `out` instead of `mid` (a duty loop on `out`'s average): -2.50, -0.49,
    -4.52, -4.25 %; a passive loop balances `out`'s average against the threshold, not vdd/2;
  - with equal ratios, a 10 kohm feedback resistor (a more linear `mid`) read -3.13 % at ff and diode
    clamps from `mid` to `gate` were worse; 40 kohm from `mid` to vdd or to vss, or from `out` to `mid`, moved no case by more
    than 0.6 %;
  - a MIM of 5 or 7 um square on `midb` with a 4 um second nfet narrowed the spread over the four cases
    from 2.9 to 1.4 or 0.7 % but drew 68 or 140 uA more; a 2/0.15 pfet and 2/0.5 nfet as the second
    inverter, with a 4 um output nfet, read +0.13, +0.75, -0.86, +0.92 %, but the delay sigma at ff (16 scratch samples) rose from
    1.13/0.90 to 2.03/2.53 ps rising/falling.
  Best of them, not kept: the second inverter's pfet from w 12 to 9, no device added, which only recentres. Scratch: +0.83,
  +2.27, -0.47 % at tt, ss, ff, +2.45 % at ss cold (from -0.19, +1.11, -1.40, +1.47), 463 uA at tt, delay
  sigma 1.13/0.96 ps at ff. Ring bench without mismatch: duty 0.47, 2.00, 1.43 % (from 0.71, 0.83,
  2.33), spacing 0.11, 0.18, 0.30 degrees, spacing_sys 0.12, 0.09, 0.20 degrees. With mismatch at ff,
  samples 1 to 5 only: duty 1.66 to 2.37 % (the same samples read 2.51 to 3.32 % before, sample 2 being
  the old worst of 30), spacing 1.17 to 2.46 degrees (1.05 to 2.52 before).
  The recentring costs the cold crossing: on the crossing bench (free ring at code 32, no mismatch) ss,
  -40 C, 1.71 V reads 4.55 % against 3.09 %, and ff, 1.89 V, -40 C 1.38 % against 2.37 %. Recentring
  can meet either the duty row at ff or the crossing at ss cold, not both, because the 2.9 % spread over
  the cases is unchanged. The structural fix still needs a reference that is not an inverter threshold
  (two symmetric paths, as attempt 2, or an amplifier comparing `out` against its complement). The
  recentring was not taken: its duty without mismatch at ss rises from 0.83 to 2.00 %, and ss was not run
  with mismatch, so the duty row at ss, met today, would rest on an unmeasured spread.

- The ring's free run moves 0.108, 0.105 and 0.106 %/C at the code nearest 800 MHz (bank bench,
  `slope_pct_per_c`, at tt, ss and ff, in scratch runs on a clone of commit b3bb290 and again in `.ci/run`
  at bcd2429; at tt code 28 reads 857.84, 799.85 and 721.16 MHz at -40, 27 and
  125 C). Attempt 1 at cancelling it (scratch bank runs on the same clone) put a third of every load of the load family (`xref`, the eight fixed
  loads and the swing replica's fixed part) in res_xhigh_po, in series with res_high_po at the same value
  at 27 C. The slope fell only to 0.080 %/C on the hot side at tt, the cold runs went to a wrong bias
  state (codes 27 and 28 equal at -40 C), and ss and ff stopped on a singular matrix inside the new
  resistors. The cause of the small change is the simulator: in a scratch deck of three resistors ngspice did not
  apply a model's tc1 and tc2 to a resistor whose value is an expression, which is how the kit writes res_xhigh_po's body, so in
  simulation its body is flat and only its heads move (-0.043 %/C). The kit's models meant -0.23 to
  -0.26 %/C. res_high_po simulates at +0.035 %/C below 27 C and +0.052 %/C above. No mix of the kit's
  resistors gets below about -0.05 %/C in simulation, so attempt 1 was taken out. Next: a load or tail
  reference whose temperature slope comes from devices, not from a resistor's coefficient.

- Attempt 2 at the slope (review D8), first try: a PMOS in triode (gate at vss, w 3.8, l 1) in series
  with the load replica, so that a share of the replica's vdd/6 that grows with temperature would leave the
  loads less drop and need more conductance. Scratch runs (tt, code 28) read 741.82, 697.67 and 628.08 MHz at
  -40, 27 and 125 C, still -0.10 %/C. The cause: in the kit's models a PMOS driven 1.6 V hard holds its
  resistance within about +0.01 %/C (the threshold's fall cancels the mobility's), and an NMOS driven as
  hard rises about 0.4 %/C, the wrong way for a series element.
- With only the bank following the reference, its share of the load at the code nearest 800 MHz is about
  7 % at ff (code 6), 27 % at tt (code 28) and 43 % at ss (code 54), so no reference slope serves every
  corner. Attempt 2 put 64 units of always-on PMOS at vbp beside 30 units of res_high_po in each fixed load
  (the fixed load was 76 units of res_high_po), and added to the reference current the current of a PMOS
  saturated at about 0.4 V overdrive (xptc, gate at the swing divider's 13/18 tap), which rises about
  0.6 %/C as its threshold falls. Bank benches (`signoff sim signoff/octant.toml bank`, one corner each, on
  the clone at 7a1cdc3): slope 0.0149, 0.0209 and 0.0130 %/C at tt, ss and ff (codes 30, 51 and 9; at tt
  789.00, 796.98 and 803.15 MHz at -40, 27 and 125 C), margins 30.2/27.6, 9.14/40.4 and 60.0/10.3 %
  (top/bottom), largest step 1.37, 1.34 and 1.36 %. Flattening the slope widened both tight margins,
  because ss runs at 125 C and ff at -40 C. The ring's DC current with its bias (code 28, scratch
  operating point) rose 3.0 % at tt and 10.7 % at ss at the slope code (its loads must conduct more when
  hot); at ff it rose 1.1 %.
- That cut was not kept as it stands: xptc's gate follows vdd, so the free run's supply pushing went
  from +/-1.75 % to -6.8/+7.4 % for a 5 % supply step (tt, code 28, 27 C; scratch runs at 1.71 and
  1.89 V), four times the old figure. Taking the added current from `ib` (the beta multiplier's
  PTAT-over-res_high_po current, +0.34 %/C, which does not follow vdd) in place of xptc, at about 0.44 of
  the replica's current, read -0.004 %/C and -0.011 %/C at tt (770.91, 768.78 and 760.71 MHz), -0.94/+0.67 %
  for the same supply steps, at ss (1.71 V, 125 C) 7.79 % of top margin and 0.0075 %/C at code 51, and at
  ff (1.89 V, -40 C) 13.1 % of bottom margin and 0.0134 %/C at code 9, in scratch free-run trials only
  (nominal, no mismatch; branch `slope-d8-ib-share` of this repository); its bank benches follow below.
- The `ib` share on the ring and tracked benches (`signoff sim` on a clone of commit f3c4ab0 with the
  branch's ring, nominal ring bench and the tracked bench's first two samples at ff): the nominal ring
  reads trim 0.29, 0.05 and 0.42 %, spacing 0.28, 0.12 and 0.44 degrees, duty 0.47, 0.94 and 1.91 %,
  spacing_sys 0.11, 0.10 and 0.21 degrees at tt, ss and ff (codes 32, 53 and 13); the tracked ring at ff
  takes 2 and 3 steps from the far end (16 and 19 before) and lands 0.62 and 1.39 % off (2.55 and 1.76 %
  before). Its bank benches on the same clone (`signoff sim signoff/octant.toml bank`, one corner each):
  slope 0.0092, 0.0075 and 0.0113 %/C at tt, ss and ff (codes 32, 53 and 13), margins 27.7/28.7,
  7.73/41.0 and 53.5/13.1 % (top/bottom), largest step 1.35, 1.32 and 1.30 %, no falling step. But the
  two rings of sample 2 now differ by 6 to 7 % at one code (975.5 against 912.1 MHz at
  code 32, 125 C), against under 1 % before: the loads that follow `vbp` are now most of each load, so
  the load reference's own mismatch (`xibm` is w 0.85, l 1, and `xrefsink` and `xrepsink` w 2, l 1)
  moves the whole ring. A spread of that size would take a mismatch sample at ss past code 63, with 7.8 %
  of top margin, and the 30-sample ring bench was not run on it, so the candidate was not taken into this
  stop's CI. A scratch step on the same clone put `xibm` at w 3.4, l 4 and `xrefsink`, `xrepsink` at
  w 8, l 4 (16 times the area): sample 2 at ff still put the two rings 4.4 % apart (1000.7 against
  957.1 MHz at code 32, 125 C), tracking took 5 steps in both samples (`xibm`'s longer channel moved
  its share, and with it the slope) and left 0.15 and 0.92 %, and the nominal ring at ss searched code 46
  with trim 0.17 %, spacing 0.20 degrees and duty 0.93 %. The mirrors are not the only source: each
  ring's own `ib` diode (w 2, l 1), the bias cell's separate outputs for the two rings and the
  amplifiers' 2.5 mV offsets across vdd/6 remain. Next: a share taken so that its mismatch is common
  to both rings or small against the bank margins, then the bank bench at three corners and the ring
  bench with its 30 samples.
- The 16-times mirrors on the bank bench (`signoff sim signoff/octant.toml bank` at tt and ss, and the
  tracked bench's five samples at ff, on the working tree of commit 86e0725 with the scratch ring):
  `xibm` at w 3.4, l 4 drew a share with another temperature slope than its diode's (w 2, l 1), and the
  slope rose to 0.042 %/C at tt (code 24) and 0.052 %/C at ss (code 46), over the row's 0.03; tracking at
  ff took 5 to 6 steps and left 0.05 to 1.10 %. Not kept.
- Four w 3.4, l 1 devices in series as `xibm` (the diode's length, 16 times the area; the same working
  tree, bank bench at ss): the upper devices' raised source gave the stack less current than one w 0.85,
  l 1 device, so the share fell, the slope at ss was 0.032 %/C (code 56) and the top margin 5.33 %. Not
  kept.
- Kept (commit 1df2f8b): `xibm` at w 0.85, l 1 as on the branch, `xrefsink` and `xrepsink` at w 8, l 4
  (a matched pair with one gate, so their length moves no share). The bank bench on its working tree read
  slope 0.0095, 0.0078 and 0.0116 %/C at tt, ss and ff (codes 32, 53 and 13), margins 27.7/28.7,
  7.69/41.1 and 53.5/13.1 % (top/bottom) and largest step 1.35, 1.32 and 1.31 %; the nominal ring bench
  at ff read code 13, trim 0.42 %, duty 1.91 %. The share's own mirror (`xibm` against each ring's `ib`
  diode) is not enlarged: a longer or stacked device moves its temperature slope, and a larger diode
  would move every other tail on `ib`.
- The tracked ring on the kept loads (`.ci/run` at 1df2f8b, five samples a corner): tracking from the far
  end took 0 to 4 steps (up to 19 before), but the main ring landed 0.13 to 0.93 % off at tt, 0.58 to
  1.91 % at ss and 0.19 to 1.59 % at ff, against 0.75 % (row tracked_trim, attempt 3). At ss, sample 2 the
  replica stayed within its dead band from -40 to 125 C, no step was taken, and the main ring ended
  1.39 % off: the two rings' slopes differ by about that over the range. Each ring's load reference sets
  its own slope through its own share of `ib`, so that share's mismatch is the likely cause; it was not
  measured alone. Next: the share's mirror and its diode sized together, or a share both rings see alike,
  then the larger bank units (review D11).
- The share's mirror and its diode sized together (scratch clone of 9abcd28, not committed): `xbias`,
  the three amplifier tails and the three dummy buffer tails at w 8, l 4, and `xibm` at w 3.4, l 4, so
  the share keeps the diode's length at 16 times the area. Bank bench at ss: slope 0.0157 %/C (code 53),
  top margin 7.55 %. Tracked bench at ss: sample 2 took 2 steps and landed 0.93 % off (1.39 % with no
  step on the kept ring); in sample 1 the first trial's operating point failed true gmin stepping and
  source stepping, and the operating point by transient that ngspice then starts ran 25 minutes before
  it was stopped. Not kept: a ring whose operating point fails in a mismatch sample can't be judged. The
  kept ring's runs all finished in the CI check at 1df2f8b.
- The share's part in the two rings' slopes (scratch, after the CI check at 9abcd28): one session with
  both rings at code 50 at -40 and 125 C on the header and cells of that check's tracked ss sample 2,
  once as committed and once with `xibm`'s gate on `vss` (the share off, every instance kept so that the
  draws stay in place). As committed the main ring moved -0.0170 %/C and the replica -0.0116 %/C, and
  their ratio changed -0.91 % over the range; with the share off both moved about -0.098 %/C and the
  ratio changed -0.30 %. So in this draw the share adds about two thirds of the ratio's drift. The draw
  was not the tracked bench's own (814.96 and 794.36 MHz at -40 C against the bench's 801.21 and
  747.43 MHz; why was not found), so the comparison holds between these two runs only.
- The CI check at 1df2f8b ended SIGNOFF FAIL although every failing row was listed: the duty row was met
  at tt, ss and ff with the new loads and still stood in `signoff/pending`, and signoff fails a pending
  row under which nothing fails. Cause: the list was left as it was until the figures came in. Fix:
  commit 9abcd28 took the row out, and its CI check ended SIGNOFF OPEN.
- The first scratch free runs of the ring's layout reserve (commit e1fe62a, ss, no mismatch, the bank
  bench's header and cells) read every code 0.04 to 0.05 % above the bank bench: 861.93 against
  861.52 MHz at code 63, 471.70 against 471.51 MHz at code 0, and `o1p` at 1.49327 against 1.49320 V at
  the start of the code-0 transient. Cause: the scratch script started ngspice without the start-up file
  that signoff writes into a run's `spice` folder (`ngbehavior=hsa` among its settings; the log read "No
  compatibility mode selected"); which of its settings moves the figures was not isolated. It does not
  explain the 1.7 % and 6 % by which the scratch draw of the share's part (above) missed the tracked
  bench's own frequencies: that gap is a different draw or set-up, still not found. Fix: a
  scratch session sets `SPICE_USERINIT_DIR` to that folder; the same runs then read 861.52, 856.61 and
  471.51 MHz at codes 63, 62 and 0, the bank bench's figures.

## Decision rules (`octant/rules.py`)

- The tracking step as first written moved to a neighbour whose count was nearer the target by one count.
  Halfway between two codes, with a counter that reads up to one count high depending on where its window
  starts, that goes 30, 31, 30, 31. A step now needs the neighbour nearer by two counts.

## Behavioural models (`benches/behavioural/`)

- The operating point was singular, because `.func` arguments are not substituted inside `v()`. Values are
  now passed to the functions.
- The behavioural CML divider divided by 1 when its clock edge was widened, because master and slave were
  transparent together. A gap between the two thresholds fixed it.
- With the behavioural oscillator and ring beside transistor buffers and dividers, the swap runs stopped with
  "timestep too small" at a reference edge, at 164 to 234 ns. A shunt conductance on every node only moved the
  stop later. Runs with behavioural cells now use Gear's method, and every swap run then locks.

## PFD, pump, filter and bias (`octant_pfd`, `octant_cp`, `octant_lf`, `octant_bias`)

- The first pump had 25 ps static phase offset. Its switch drivers were weak, and the skew between true and
  complement PFD outputs moved the UP and DN pairs in opposite directions. The drivers were made strong and
  both DN drivers got one more stage, so skew moves both pairs alike. The offset is now 1 ps or less at tt,
  ss and ff.
- The first PFD's UP/DN overlap was 530 ps, from heavily loaded flop gates and a four-inverter delay chain.
  The gates were resized and the reset NAND now drives clear directly (179 ps at tt).
- UP and DN differed by 5 to 9 % at the top of the range after the switches were shrunk, because the replica's
  dummy switches were no longer a tenth of the main ones. The main switches are now ten units of the dummy's size.
- `ib_cp` fell to 15 uA at ss, -40 C with a vdd/4 reference, because the cold PMOS diode left no headroom for
  the follower. The reference is now vdd/6 across 15 kohm with a wider diode.
- The model stopped at ss for a pfet of w 0.42, l 20, which lies outside the kit's size bins. The start-up
  pull-up is now l 8.
- The first PFD and pump had 84 and 55 devices, which made the whole-loop deck too slow. The PFD was rebuilt
  from two single-phase resettable flops and a NOR reset (32 devices), and the pump around a one-stage
  rail-to-rail op-amp (37 devices).
- The first one-stage op-amp oscillated at 16 MHz, because it drove the UP source through a non-inverting
  mirror, where no Miller compensation is possible. The summed-pair op-amp now drives the UP gate directly,
  with a Miller capacitor and zero resistor to the dump node.
- The gain near lock was 1.7, then 1.25 times the gain at large offsets. The series enable switch let the
  source nodes settle differently when pumping and dumping, and the later flop's output had not fallen when
  reset came. Matching closed devices in the dump paths and stronger set pull-downs bring the ratio to 1.00 at
  tt, 1.14 at ss and 1.02 at ff.
- With `cp_en` low the pump leaked 4 nA at tt and 3 uA at ff, 125 C, because the sources pushed against the
  open enable switches. Two pass gates now send the output switches to the dump node (112 pA at ss at most).
- With both PFD inputs from 200 ohm sources the static phase offset was -0.5 ps at tt, -2.0 ps at ss and
  +2.8 ps at ff against 2 ps; the offset with the feedback divider's own edge is the entry below. Open: the
  UP/DN overlap at lock is 155 ps at
  tt, 192 ps at ss and 119 ps at ff, against 150 to 200 ps. Icp R moves -5.2 % at ss and +5.3 % at ff against
  +/-5 %, because vdd/(6R) makes Icp R follow vdd.

- The filter's comment claimed a third pole above ten times the bandwidth and vtune ripple under 1 mV. With
  R 25 kohm, C1 15.2 pF and C2 1.5 pF plus the varactors' 1.36 pF on vtune (tt), the third pole is at
  2.6 MHz, at the bandwidth, and with the pump off the ripple is 28 mV at 3.2 GHz. The comment now says so.
  The ripple filter built inside the oscillator was taken out with the three-group varactors (LC oscillator,
  above), so the tone stays until both come back.
- The pump's currents could not be read with the gates held static. With UP alone on, UP gave 1.42 mA at
  0.3 V against DN's 0.19 mA (651 % apart at tt). Both dump paths end on the replica node, and the op-amp
  holds that node at the output by balancing the currents into it. With DN dumping and UP not, only a UP
  source seven times too strong balances it. `pump_currents` now switches each source on from the idle
  state for 0.3 and 0.6 ns and takes the current as the difference of the two charges over 0.3 ns. A long
  one-sided pulse still pulls the replica node down at about 0.1 V/ns, and UP is 26 to 30 % high 2 ns
  into it.
  Open: a dump node held at the output by its own buffer would give static currents that match.
- Measured that way, UP and DN differ by up to 2.85 % at tt over 0.3 to 1.5 V, against the plan's 1 %.
  The worst points are at 0.7 to 0.8 V, where UP is 2.7 % high, and at 0.3 V, where DN has fallen 5.7 %.
  The pulses have no time to settle the replica node, so the match in lock depends on the pulse width.
  Open, the cause within the pulse is not separated.
- With the feedback edge from a TSPC stage (`benches/offset.sp`) the static offset was -7.3 ps at tt,
  -10.8 ps at ss and -4.5 ps at ff, with the reference leading, against the plan's 2 ps. With `fb` from
  a 200 ohm source like the reference it was -1.9 ps at tt. The TSPC's edge rises in 52 ps (10 to 90 %)
  against the reference's 81 ps, and the flop takes longer to respond to the slower edge, so the
  reference was seen about 5.5 ps late. An inverter pair on each PFD input, its threshold within 10 mV
  of mid-supply (p/n 3), made it -10.5 ps at tt, because the first inverter's delay also grows with its
  input's transition time, and was not kept. The pull-down of the UP complement driver (`xuo3n`), which
  sets when UP's output switch turns on, went from w 1.64 to 2.4 (w 3 gave +4.7 ps and w 4.5 +10.9 ps at
  tt). The offset is now within 2 ps at tt, ss and ff with the TSPC's edge (`doc/blocks.md`). With two
  equal 200 ohm sources it would now be about +6 ps, so the trim holds for the chip's own feedback
  divider and a reference edge like the bench's.

- The loop gain, attempt 2 (filter rescaled, taken out). The whole deck's phase-step response at tt fits a
  loop gain 1.141 times the model's, a bandwidth of 2.78 MHz against the model's 2.52 MHz and the row's
  2.6 MHz (loop bench at e99bf0c). R at three quarters (18.75 kohm, res_high_po 1 x 56.85 um) and C1 at
  four thirds (16 units, 20.2 pF) keep the zero near 420 kHz and move the third pole from 2.6 to 3.4 MHz.
  The model bench read 2.13, 1.99 and 1.93 MHz with 2.1 to 3.1 dB of peaking and 49 to 51 deg of phase
  margin, jitter 1.41, 1.74 and 1.12 ps, lock and relock times unchanged; the whole deck read 2.34, 1.79
  and 1.90 MHz at tt, ss and ff. The slower loop has not settled by cycles 36 to 40 of the 200 ps step:
  lock 5.27, 15.08 and 12.43 ps (1.72, 6.10 and 9.22 before) and ring_lock 14.4, 72.1 and 114.1 ppm,
  missed at ff against 100 ppm; settle_err_pct 34.9, 6.5 and 9.3 % (the model's settling 661 against
  490 ns at tt). Runs: signoff sim model and loop at tt, ss and ff on a working copy of commit d81f137
  with the rescaled filter, not committed. The lock rows need the step settled within about 700 ns, the
  bandwidth row a loop no faster than 2.6 MHz; a lower bandwidth with the same zero lengthens the tail.
  The landed filter is back. The model's own step response agrees on the trade: with the block figures of
  the loop bench at e99bf0c (tt's Icp scaled by the deck's fitted 1.14), the landed filter leaves 5.0,
  3.6 and 3.9 ps at cycles 36 to 40, attempt 2's filter 10.7, 18.7 and 20.2 ps, and every rescaling of R,
  C1 and Icp that brings tt under 2.5 MHz leaves 10 to 19 ps at ss (a scan of `octant.model.step_errors`
  in a Python session, not a bench). The two rows leave a window of about 2.0 to 2.6 MHz on transistors
  at every corner, so the spread of Icp Kvco over corners must shrink, not the filter alone. Next: the
  pump current set by band (the fast corner's band has the lowest Kvco), then the filter re-centred.
- The Banba pump reference's first start-up released its kick from the unit pnp's emitter. At 125 C
  (emitter 0.55 to 0.58 V) the release NMOS could not pull the start node below the kick's threshold, the kick stayed
  on and set the core current: the block's Icp R figure read +60 to +121 % at 125 C (scratch operating
  points of the block alone). The kick is now released by a copy of a core source.
- That core with a 10 uA amplifier tail and 0.5 pF crossed unity gain at 8 to 17 MHz with 5 to 25 deg of
  margin, near the diode node's and R2 tap's poles, and oscillated after `pd` fell. The tail is now 5 uA and
  the capacitor 2 pF: 1.4 to 3.6 MHz, 68 deg or more (loop broken at the sink's gate, scratch AC runs).
- A kick that pulled the core sources' gate line down left the amplifier's output at 0 V from its
  power-down clamp, climbing about 0.08 V/us, and the core relaxed between kick and release: `ib_cp` was
  still near 5 uA 6 us after `pd` fell at tt. The kick now lifts the amplifier's output.
- Its first weak pull-down (w 0.42, l 8, gate on `pd_b`) sank about as much as the release source gave,
  so the kick stayed half on: Icp R -20 to +49 % over the corners. The pull-down is now a 0.5 uA copy of
  the beta multiplier's `nbias`, which `pd` also turns off.
- Pump trim, first output mirror: the base and the steps all of equal 5 / 2 um units (eight for 20 uA),
  so that every step is an exact ratio of units. The steps were (9, 10 and 11 eighths within 0.5 %), but
  trim 0 gave 227.4 uA at tt against 201.5: a 5 um unit carries 0.28 of the diode's 20 um finger, not 0.25
  (narrow-width threshold). Fix: the base keeps the diode's two 20 um fingers; the steps are equal 5 um
  units, read by the pump bench at each corner (+13.6 to +14.3 % a unit). Scratch bench around
  `pump_currents` at tt, branch icptrim before ddff847.
- Pump trim, second output mirror: steps of the diode's own finger, two and four in series for 1/4 and
  1/8. They fell 6 and 7 % short (224.8, 248.9 and 272.1 uA at tt for trims 1 to 3 against 226.6, 251.8 and
  277.0), and bit 1 was 2.03 times bit 0: the stacks' bottom finger sees another drain voltage than the
  diode. Replaced by the parallel 5 um units above. Same scratch bench at tt.
- A band-code table does not hold Kvco over temperature. The tuning survey (`doc/blocks.md`, pump trim)
  read 113.4 MHz/V at ss, -40 C (band 4) against 76.2 at ss, 125 C (band 3), and 65.8 and 71.7 MHz/V at ff,
  -40 C and ff, 1.71 V, 125 C on the same band 11; where the lock lands in the searched band moves Kvco by
  -15 to +6 % at tt. The table takes out the sign-off corners' part (+/-2.2 % with one step) and leaves
  the crossings at +44 % (ss_cold) and about +4 % (ff_hot_low). Open: a varactor whose slope does not
  follow temperature, or a trim from a quantity that does (the lock vtune or a temperature reading).
- On the filter of 8fe97e0 (C2 0.1 pF) no band table of +14 % steps holds Kvco times the trim within
  +/-3 % of tt's at tt, ss and ff. Through the filter ff's band 12 reads 78.4 MHz/V against tt's 83.6
  (-6.2 %), +7.2 % with one step; ss is -2.4 %. Cause: the step is twice ff's gap, and where the lock
  lands in the band (ff's bands 11 and 12 differ by 12 %) is not in the band code. Also, the tuning
  bench's held curves do not see the filter's tone: they read Kvco 3 to 7 % lower and the lock 0.05 V
  higher than the band trials through the filter, which the loop takes. Open: a half unit (+7 %) would
  put ff's band 12 within 1 % of tt. Runs: vco and vco_crossing at tt, ss, ff, ss_cold and ff_hot_low on
  8fe97e0, with scratch reads through the filter (block notes, pump trim by band code).

## Whole loop (`octant/loop.py`, `benches/loop.sp`)

- With the replica ring in it, the whole deck ran 40.3 minutes at tt on one thread with `.options klu`,
  against the 30 minutes a corner that CI allows. The replica ring stays out of the whole deck
  (`octant_core` in place of `octant_top`), and its supply power, measured in the ring search's session at
  the searched code, is added to the loop's power.
- Open: without the replica the whole deck took 27.1, 25.7 and 31.6 minutes at tt, ss and ff in CI, with
  eight runs sharing eight cores, so ff is 1.6 minutes over the 30 minutes a corner; 27.4, 26.9 and
  29.8 minutes in the loop runs of commit 4eb7cbd.

- The first whole transistor deck had about 720 devices and did not finish within the bench's 50 minutes.
  The PFD, pump and TSPC stage were rebuilt with fewer devices (about 580 in all), the trial decks of the
  searches leave out blocks that do not set their frequency, and only the measured vectors are saved.
- In the first whole-loop run vtune fell to 0 V as soon as the pump was enabled. The feedback edges that came
  before the reference had left the PFD holding DN, so every later pair read as the feedback 19.8 ns ahead
  instead of the reference 200 ps ahead. The reference now starts with a priming pulse half a period before
  its first edge, after at least two feedback edges, and the pump is enabled between the two.
- The oscillator read 0.5 to 0.7 % low in the first 30 ns, so vtune fitted in short trials put the first
  feedback period off by 0.3 %. Besides the oscillator's own fix, the deck is now run once with the pump off,
  and vtune is corrected from its feedback period before the phase step is placed.

### Loop design for the margin (review D2, D10)

Runs: `signoff sim signoff/octant.toml loop --corner C --samples 0` on scratch copies of the working tree
between commits 8fe97e0 and the filter of this stop, one filter change at a time; the figures are the
runs' own.
- The static offset deck had no oscillator on vtune. With the explicit C2 at 0.1 pF the pump's pulses then
  moved a 0.1 pF node, and the offset read 8.34, 12.22 and 7.03 ps at tt, ss and ff. With the oscillator's
  measured load on vtune beside the filter (`cosc` in `benches/offset.sp`) it reads 0.29 to 0.50 ps at tt
  and ss (scratch run at tt: 0.34 ps). The spur bench takes the same load.
- The model's Kvco from the quadratic through vmid and vmid +/- 0.15 V read 83.6 MHz/V at ss, where the
  lock lands 0.16 V below vmid and a secant over +/-0.04 V about the lock point reads 81.1 (80.3 against
  83.6 at tt). Fix: the secant, two more band trials a bench.
- R 21 kohm, C1 15.2 pF, C2 0.1 pF, no pump trim (the model without the deck's start state): at ss the
  deck was still outside +/-10 % of the step at cycle 40 and the bench stopped; lock_err 19.4 ps there.
  With the start state and the charge curve in the model: lock_err 7.9, 19.1, 4.5 ps; the model's
  bandwidth 2.73, 2.58, 2.71 MHz (over the row at tt and ff); bw_transistor 2.73, 2.19, 2.42 MHz;
  settle_err 3.7, 32.6, 1.8 %; phase margin 56.9, 56.9, 55.5 deg; peaking 1.92, 1.65, 2.36 dB.
- R 20 kohm (tt only): bw_transistor 2.71 MHz. R 19 kohm: lock_err 25.7 ps at ss. R 19 kohm with one pump
  step at ss: 16.7 ps; R 21 kohm with the step: 13.1 ps, but the model's bandwidth at ss 2.75 MHz.
- R 18.5 kohm, C1 15.2 pF, the step on bands 0 to 3: tt lock_err 8.1 ps, bw_transistor 2.46 MHz,
  settle_err 4.0 %; ss 17.8 ps, 2.23 MHz, 23.6 %, the model's bandwidth 2.604 MHz; ff's search took band 11
  instead of 12 (the two sit on either side of a count boundary: 258 and 255 counts against 256), where
  Kvco is 70.3 MHz/V: ring_err 177 ppm, lock_err 14.4 ps, peaking 3.18 dB. With C1 16.5 pF at ss:
  lock_err 18.9 ps, settle_err 26.9 %.
- C1 16.5 pF with one unit on band 11 as well (ff took band 11 again): ff peaking 2.73 dB and the model's
  bandwidth 2.356 MHz, but ring_err 122.7 ppm at ff (lock_err 5.7 ps, the deck at 0.82 of the model's gain).
  Kept: two units on band 11 (committed in e3fd95a): ring_err 68.3 ppm and lock_err 9.6 ps at ff, the
  model's bandwidth there 2.629 MHz, 1 % over its row (listed in `signoff/pending`).
- Open: every run's whole deck at ss answers the step at 0.84 to 0.85 of the model's gain, and at ff at
  0.88 (band 12) and 0.79 (band 11), with the measured start state and the charge curve in the model;
  tt reads 1.00. Not the start state, the Kvco (the deck's own two pump-off runs read 86, 84 and 80 MHz/V at tt, ss and ff) or
  the pump's charge on a moving vtune (scratch curve on the real filter and the oscillator's load: slope
  0.87 of the held curve's at both tt and ss). The cause is not found; it leaves the lock row's residual
  at ss near its limit for any margin above 55 deg, and model_settling missed at ss.
- The gap's shape at ss is the oscillator's slow answer to vtune. A held-vtune step (`benches/vco.sp`
  with vtune stepped 10 mV at 200 ns and run to 800 ns, the searched band and lock vtune of the CI check at
  e3fd95a; scratch runs outside the repository) gives Kvco in 20 ns windows after the step of 72.6, 77.8,
  80.8 and 83.0 MHz/V at 11, 31, 91 and 231 ns at ss against 83.6 settled: about 0.85 at once and the
  rest with a time constant near 90 ns. tt reads 75.8 against 80.9 settled (most of it within 50 ns), ff
  62.6 against 65.6 (within 30 ns). The varactor bias `var_bias` moves under 1 mV. A model with
  Kvco (a + (1 - a) / (1 + s tau)) fitted to the ss deck's 40 edge errors of that check gives a 0.81,
  tau 96 ns, gain 0.912 and 0.95 ps rms, against 0.853 and 5.58 ps rms for the gain alone; with a 0.85 and
  tau 90 ns held it gives 0.897, 1.64 ps rms and settle_err 24.9 %. tt gives a 0.78, tau 39 ns, gain 1.036,
  1.28 ps rms; at ff the fit does not settle on a value (it runs to a pure integrator). The slow part is
  not the whole gap: the gain left at ss (0.90 to 0.91) and ff is still open.
- Its cause is the varactor bias `var_bias`. The same step with `var_bias` held by an ideal source at its
  operating point (scratch copy of the cells) settles within about 30 ns at 75.9 MHz/V at ss (79.5 at
  tt), with no slow part; with a 20 pF MIM added on `var_bias` instead, the slow part grows slower (86.1
  MHz/V at 741 ns and still rising) and `var_bias` falls 1.26 mV for the 10 mV step. So the follower that
  holds `var_bias` lets it move about 0.1 V/V with vtune at ss, over about 90 ns, while the held node
  draws no steady current after the step's charge (under 0.3 uA in 5 ns windows). The band trials' Kvco
  (80.8 MHz/V at ss) holds that slow share, which the loop sees only in part. Next: a `var_bias` that does
  not follow vtune (the follower's loop gain and its slow node, or the 1 kohm feeds' share), then the
  loop's runs again.
- Fix kept: the follower's pull-up four times as strong (`xrpull` l 16.5 to 4.1; 123, 75 and 171 uA at tt,
  ss and ff in an operating point of the oscillator deck) and its shunt from 4 to 16
  devices. The held-vtune step reads 74.9 MHz/V at 11 ns and 76.9 settled at ss (0.97), 78.5 and 79.6 at
  tt, 65.4 and 65.9 at ff; `var_bias` moves by +3.6, -1.5 and -2.9 mV at ss, tt and ff (scratch runs of
  the same step deck). Loop runs on it (`signoff sim` loop and model at tt, ss and ff, branch vbias): ss
  fits a gain of 0.913 against 0.853 and its lock_err falls from 18.9 to 14.4 ps; tt 1.029, 7.8 ps; ff's
  search now takes band 12 (band 11 read 1.6128 GHz at `vmid`, on the count boundary), where the model
  reads 2.430 MHz, 55.0 deg and 2.55 dB, and the deck fits 0.876, lock_err 4.2 ps, ring_err 73.5 ppm.
  model_settling at ss reads 28.7 % (434.8 ns in the model against 609.6 ns in the deck).
- With ff on band 12 the static offset search stopped: the net charge read -0.0207 and -0.0218 fC in two
  trials 0.06 ps apart, so the two-point secant stepped 1.2 ps away. The charge scatters by about 0.02 fC
  a trial at ff. Fix: the step takes the slope fitted over every trial, the tolerance is 0.1 ps (0.025 fC
  at 250 uA) and a sixth trial is allowed; ff then finds 4.62 ps in four trials.
- What is left of the ss gap is charge, not Kvco. The charge each reference cycle puts on C1 and vtune in
  the ss deck (C1's voltage and vtune averaged over 1.5 ns before each reference edge, against the lock's
  mean) follows the pump's charge curve at tt within 2 fC, but at ss it runs about 2 fC a cycle more
  positive than the curve from cycle 5 on, fading to 1.2 fC by cycle 30 (about 500 ns): the deck's pump
  settles to an offset some 10 ps off the curve's zero and returns slowly. Four times the pump
  amplifier's tail currents (branch pumpamp, not kept) changed nothing: fitted gain 0.910, settle_err
  29.8 %, the same extra charge. Open: the pump's slow state at ss (the replica node's 2 pF and its two
  tenth-size sources, the bias).
- Two scratch loop runs at ss (clones of b1bde32 with one ideal capacitor added, not kept): 100 pF on
  the pump's `ib` changed nothing (fitted gain 0.910, the same 2 fC a cycle); 300 pF from `vbp` to vdd,
  which freezes the match loop's output, made it worse (0.695, lock_err 25.5 ps) and the charge error
  larger and slower (-9.8 fC at cycle 1, +4.9 fC at cycle 21). The reading drawn from that, that the
  replica node lags vtune and each pulse shares the lag's charge, did not hold:
- A dump node held at vtune by a buffer of its own (branch dumpbuf, not merged: low-threshold pairs, a
  cascoded fold, 0.6 mW; the match amplifier's reference filtered over 100 ns) read settle_err 2.3, 21.1
  and 1.2 % at tt, ss and ff, fitted gain 0.932 at ss, but lock_err at ss 16.6 ps against 14.4, and the
  UP/DN match unchanged (4.52 % at ss). The ss deck's 40 edge errors replayed open loop on the PFD, pump
  and filter (scratch decks on that branch) gave the old pump and the buffered one within 0.12 fC a
  cycle, and showed where the charge comes from: with vtune on the filter the pump puts more charge on it
  than with vtune held, +0.45 fC a cycle before the step, +1.3 fC at cycles 8 to 12 and +0.5 fC at cycle
  40. The charge curve that the model takes is measured with vtune held, so it misses that. Next: the
  charge curve measured on the filter with the oscillator's load on vtune, as the static offset deck is.
- The 3.2 GHz tone on vtune: 56 mV in lock at tt with C2 0.1 pF against 25 mV with 1.5 pF (loop runs'
  vtune, Fourier amplitude over the last 100 ns). It moves the band trials (the lock vtune 0.02 V lower,
  Kvco at the lock point 83.6 against 78.5 MHz/V on the held tuning curve) and leaves the tt deck's error
  flat near 7.5 ps in cycles 30 to 40 against a static offset of 0.3 ps without it: lock_err 7.8 to 8.1
  ps at tt against 2.7 before. The row keeps 12 ps of margin; a feed resistor with its own capacitor at
  the varactors (review V2, V3) would take the tone off the pump, at the price of a pole in the loop.

## Logic (`rtl/`, `tests/logic/`)

- In the first bench run the relock time read 0.00 us. The sequencer runs on `clk_ref`, which stops with
  the reference, so `locked` stayed high through the whole outage. `locked` is now cleared from the
  `clk_ring` side while the detector holds the pump off.
- `div_rstb` showed a zero-width high pulse inside its low pulse in Icarus. The sequencer set it high by
  default and low again in the same block, and Icarus applies both nonblocking updates, so a value-change
  monitor saw both. It is now a flop of its own, set from a next-state expression.
- With every test in one simulator, later tests ran up to 30 times slower (14,000 down to 500 ns of
  simulation a second by the last test), and a new test's monitors saw the previous test's lock fall at
  reset. Each test now runs in a simulator of its own, and monitors start once reset is asserted.
- The band search's codes did not match the single sequence from `octant.rules` on the typical plant,
  though the result did. Band code 7 counts 256.67, so the RTL's window reads 256 or 257 by where it starts,
  and the SAR takes a different path. The bench now accepts any outcome that the rules give when a window
  reads one count high (`search_outcomes`), and the nearer-neighbour cases use plants where every such
  outcome ends on the same code.
- When the typical plant was refreshed from the model bench's tt run, the two ring nearer-neighbour tests
  failed: their scale factors had been chosen on the old plant's ring values, and on the new ones the case
  no longer sat on the intended side of a count. The nearer-neighbour cases are now scaled from a fixed
  plant (`tests/cases/plant_known.json`), and the typical plant serves the other tests.
- The first unlock handling (D5, commit 6da1e30) took `pll_lock` low for one window as an unlock, and
  `test_missing_reference_edges` failed (`signoff sim ... logic` at 6da1e30): two missing reference
  edges spoil one lock window, and the detector then needed two passing windows, so `pll_lock` stayed low
  two windows and `locked` fell. Once locked, one failed window is now restored by the next passing one,
  and the sequencer waits for the window after the fall and 4 cycles of crossing (68 cycles; the missing
  edges' windows reached 64).

## Loop model and noise estimate (`octant/model.py`, `octant/noise.py`)

- The model bench stopped at tt on the three-group oscillator: the noise functions hold the tank by the
  names of nodes inside `octant_vco` (`xvco.var_p`, `xvco.var_n`), which that oscillator renamed. The
  landed oscillator has them again; the list in `octant/noise.py` must follow any change of those nodes.

- The first oscillator estimate took the tank's low-frequency noise through the magnitude of the impulse
  sensitivity and gave -96.9 dBc/Hz at 1 MHz from 1.6 GHz. Almost all of that noise is the tail mirror's and
  the bias generator's, whose share into the tank changes sign with the tank voltage while the sensitivity
  peaks at the crossings, so the two nearly cancel. An ac run with a current into the tail now signs each
  held point, and the estimate is -113.6 dBc/Hz.
- The phase buffer read 0.84 ps per edge at tt when its output noise (20 mV rms) was set against its output
  slew. With the inverters held at their threshold, their DC gain multiplies their own low-frequency noise
  far beyond the ratio of the slews. The output noise is now referred to the input by the gain at 800 MHz
  and set against the ring's slew (0.39 ps).
- Settling measured about the fitted static error raised at ss: the fit put it at -53 ps with C2 1.5 pF,
  and the trace ends at -18 ps, outside its band. Both settling times are now taken about zero error.
- In a .control block, `noise` did nothing and printed nothing while its input source had no ac value. The
  decks' supply source carries `ac 1` for the noise runs and is set to zero before an ac run.
- The first `model_noise` run failed because its cell list left out `octant_tspc2`, which the ring deck's
  divider needs.
- The pump's noise was taken with both sources into the output (review D6), where the amplifier follows the
  tenth-size replica branch and puts its noise on the UP source ten times over, and the whole density was
  scaled by the overlap share d; the pump read 1.44 of 1.54 ps at tt (model bench at 465b942). On the chip
  that state lasts the reset overlap, and the band-limited part scales by d squared. Now the gates are
  taken in the idle state and the parts scaled apart (`doc/model.md`, noise sources): 0.20 of 0.58 ps.
- With the idle pump and its two overlap copies in `benches/block_noise.sp`, that deck's 2.5 ns reference
  edge transient stopped at its first time point ("timestep too small", at a node of the ring cell), with
  the quiet copy's gates filtered through 1 GH and 1 F, 10 kH and 1 mF, or 1 ohm and 1 fF alike; with the
  idle pump and one copy it ran. Cause not found. The pump now has a deck of its own,
  `benches/pump_noise.sp` (scratch runs on the tt operating point of the model bench at 465b942).
- The first quiet copy took its UP gate from the idle pump through 1 ohm and 1 F to ground. Above a few Hz
  that shorts the idle pump's `vbp`, so the gate's noise read flat at 1.66e-20 V^2/Hz, 4 k T x 1 ohm. The
  filter is now 10 kH in series and 1 mF to ground, which loads neither node.
- The whole loop on the three-group varactors (e79f3f3) overshoots the 200 ps step by 143 ps at tt, 144 ps at
  ss and 132 ps at ff (19 to 43 ps before), and is still moving over cycles 36 to 40: ring_lock reads 187,
  170 and 170 ppm against 100 ppm (lock itself 10.9, 10.7 and 12.4 ps, met). vtune ends 40 mV below where
  the pump-off run put it, so the oscillator's frequency at a fixed vtune rose by about 0.16 % during the
  run. Cause: the offset strings that bias the outer varactor groups are 7 and 13 kohm sources behind the
  3 kohm gate resistors, with about 4 pF of gate node on them. The rectified gate charge moves `var_lo`
  from 0.879 to 0.779 V and `var_hi` from 1.667 to 1.581 V with a time constant of about 55 ns, so the
  frequency at vtune 0.8 V climbs 0.24 % from 20 to 290 ns (tt, band 7, 300 ns scratch run of
  `benches/vco.sp`); the single-bias oscillator before settles within 0.02 % by 30 ns. Fix, not yet made:
  drive `var_lo` and `var_hi` from low-impedance points (a shunt regulator each, as `var_bias` has, or
  strings of five times the current), then rerun the vco and loop benches. A scratch run with strings of
  five times the current (100 uA each, same ratios) settles the offsets with about 20 ns and moves the
  frequency 0.06 % from 45 to 290 ns, against 0.17 % for the committed strings over the same window.
  The whole loop on it at tt (scratch run of the loop bench, outside the repository) overshoots 70 ps and
  reads lock 13.2 ps and ring_lock 92.4 ppm: met, but with little margin; ss and ff not run.

- The pump's measured charge a cycle (`pump.charge_curve`; Loop model and noise estimate, the pump's charge
  a cycle) did not close model_settling at tt: settle_err_pct 24.5 % against 29.0 %, ss 0.6 %, ff 10.5 %
  (loop bench at tt, ss and ff on c14f4ef). In the step's pulses, up to 250 ps from lock, UP is 1 to 4 %
  above Icp and the slope near lock 2 to 7 %, not the 26 to 30 % of a 2 ns one-sided pulse, so the fitted
  gain at tt moved only from 1.130 to 1.080. At tt the rest points to the deck's start: the oscillator ran
  249 ppm fast before the step with vtune 7.6 mV above its lock value, and the model with a fitted start
  state of the filter (C1 9.8 mV below, vtune 3.9 mV above lock) and no gain fitted settles 1.8 % off the
  deck, 2.84 ps rms. At ss the deck is slower than the model (fitted gain 0.854), which such a start does
  not explain. Open: start the deck in lock (C1's node set with vtune, the pump on long enough before the
  step, the oscillator settled at its vtune), or save C1's node and give the model the deck's start state.
- The first charge runs read the pair under test 5 ns after the pair at the offset. At ff that added
  2.6 fC to every pulse (the curve's zero at +9.0 ps against a static offset of 1.35 ps; 0.03 fC at tt),
  because the pump had not recovered from the pair at the offset; the pair under test now comes a reference
  period later, as in lock. A maximum step of 20 ps put the slope near lock at 188 uA against 215 uA at 5 ps,
  10 ps read up to 0.13 fC off, and 2 ps stopped once with "timestep too small" at the PFD's UP node; 5 ps
  is kept (within 0.02 fC of 2.5 ps; scratch runs at tt).

## Tuning bench (`octant/vco.py`, `benches/vco.sp`)

- The first trial of the session never ended under signoff, though the same deck ran in 8 s outside it. A B
  source chose between `vmid` and the set vtune, and under signoff's `ngbehavior=hsa` the transient with it
  stalled. vtune is now a VCVS from `vmid` in series with a DC source, its gain and value altered between trials.
- A tank started at 0.5 V a side about vdd/2 stalled the first transient too: the operating point under `.ic`
  puts the forced voltage across the coil's 2.5 ohm, 0.4 A. The start is now 0.04 V a side, a coil current
  near the amplitude's (1.07 V peak differential). From 10 ns on a trial reads within 0.12 % of its value at
  26 ns, an offset common to the trials of a corner.
- The baseline sweep took 13.0 minutes at tt with 24 ns trials on a loaded machine. Trials are now 20 ns long
  and measured over 10 to 20 ns.
- Open: the 20 ns trials read about 0.2 % below the loop bench's 45 ns band trials (ss, code 4: 1.5936
  against 1.5967 GHz; code 3: 1.6174 against 1.6207 GHz), because the tail and the varactor bias are still
  settling. At ss that turns the logic's search from code 4 (the loop bench's pick) to a count tie that keeps
  code 3, so the vco bench reports the spare at code 3 (25.5 %), the worse of the two. Longer trials cost
  about 40 % more run time a corner.
- Mended: the vco bench searched the band on `benches/vco.sp` (vtune forced to `vmid` by a VCVS) while the
  loop, model and spur benches searched on `benches/band.sp` through the filter's `vt_force` clamp, so two
  searches could pick different codes near a count tie (the three-group oscillator did at ss). The vco
  bench now takes the band from the same search as the others (`search_band`), and `benches/vco.sp` only
  holds vtune for the curves; its VCVS is gone.
- The first vco runs with the shared search stopped at every corner on `unknown subckt ... octant_lf`:
  `benches/band.sp` holds vtune through the filter's clamp, and the vco bench's `cell` list in
  `signoff/octant.toml` had only the oscillator's cells. The list now has `octant_lf`.

## Bench time (`octant/trials.py`, `benches/ring.sp`)

Scratch runs of one free-run trial (10 ns, code 28, no mismatch) on the ring deck at tt, with the circuits
of commit 74c3244, several runs sharing the cores. None of these levers was kept.

- A maximum step of 25 ps in place of 12 ps cut the accepted points from 862 to 544, but the trial still
  took 10 to 11 s, because each point then needed more Newton iterations. The free run read 798.84 against
  799.85 MHz (-0.13 %), more than a tenth of the trim row's margin. At 12 ps the trial takes 3458
  iterations for 862 points, and device evaluation is 7.9 s of the 10.3 s transient.
- Measuring the free run over 3 to 7 ns (a 7 ns trial) in place of 4 to 10 ns moved the six trials of the
  search by +0.02 to +0.07 %, because the ring is still settling. A window of 3.5 to 8 ns moved them by up
  to +0.05 %.
- `option bypass=1` cut the device evaluation by about a quarter, but the code stopped acting on the ring:
  723.8, 724.4 and 725.3 MHz at codes 0, 28 and 63 against 587.9, 799.8 and 1081.5 MHz, and the injected
  spacing error read 8.7 degrees.
- Saving only the vectors that a trial reads (9.7 to 11.7 s against 10.4 to 11.1 s) and skipping the
  operating point's first direct Newton attempt (`option noopiter`) gave no gain beyond run-to-run spread.
  The operating point takes 1.1 to 1.5 s of a trial, and each session's start 13 s, 10 s of it the kit's
  subcircuit and parameter expansion.

Scratch runs of this stop (commit 8628672 and the decision trials on top of it; the two mismatch samples
of the tracked bench's CI run at tt, ss and ff, two to eight runs sharing the cores):

- Under eight runs at once a trial takes about 1.5 times as long as alone (9.1 s alone against 11.7 to
  15.2 s, tt, 10 ns). Saving only the trial's vectors made no difference under that load either.
- The operating point before every trial takes 437 Newton iterations at tt but 1000 to 1200 at ff
  (-40 C), a fifth of a 10 ns trial there: the direct attempt and dynamic gmin stepping fail and true
  gmin stepping finishes. `option noopiter`, `option gminsteps=10` and both together left it at 890 to
  1420 iterations. Not kept.
- A trial run on from a pause (`stop when time > 6n`, then `resume` to 10 ns) gave the same figures as a
  whole trial, but after a few trials and a temperature change ngspice ignored a new stop ("would set
  breakpoint in the past") and a run ended without its data file. Not used: a decision trial is a run
  of its own, and a code that needs a full trial gets one from the start.
- Starting the free run from a code step in a running ring (continuous trials) read 822.7 MHz at code
  29 eight ns after a step from code 32, against 811.8 MHz from its own operating point: the swing and
  load loops settle in far more than a trial. Not used.
- Leaving the main ring without its start kick in a replica trial did not keep it still (0.78 V pp by
  4 ns) and did not change the trial's time points (857) or the replica's frequency. Not used.
- Both rings' free run over 2.5 to 6 ns against 4 to 10 ns, at codes 0, 9, 20, 31, 32, 45, 56 and 63,
  at the corner's temperature and the far end, two mismatch samples a corner: +0.00 to +0.32 %, highest
  at the slowest codes (ss, 125 C and -40 C, code 0: +0.25 to +0.32 %), and -0.01 % at the least; codes
  a step apart read within 0.03 % of each other's offset. This is the decision trial of the ring
  benches (trials.SHORT_STOP), with SHORT_ERROR 0.5 % and SHORT_SPREAD 0.1 %.
- Injected at 800 MHz, the ring's lock settles by 11 ns (frequency within 60 ppm), but its spacing
  figure moves by up to 0.1 degree from one 5 ns window to the next after that (ss, sample 3: 0.84 to
  0.95 degrees), so the window of 15 to 25 ns was kept.
- With the decision trials (`signoff sim` of the ring bench without mismatch and of the tracked bench's
  first two samples at tt, ss and ff, and of the release bench at ss and ff, before commit ade6fec), every
  figure and code equalled the bcd2429 CI run's, and the trials' simulated time fell from 60, 60 and 70 ns
  to 44, 48 and 54 ns in the ring bench, by 22 to 45 % in the tracked samples and by 27 % in the release
  bench's held codes (decision trials counted at 6 ns, full trials at 10 ns).
- The first decision trials ran every SAR step and tracking period short and repeated in full those that
  landed near the aim: in the first runs of the ring bench the SAR's last two to four codes were each
  simulated twice (6 ns, then 10 ns), which cost about what the far codes saved (ring bench at ff, no
  mismatch, `signoff sim` before commit ade6fec: codes 8, 4, 6 and 7 each ran 6 ns and then 10 ns). Fix: the codes already simulated are
  interpolated to the new code, and one expected near the aim is simulated in full at once; the
  interpolation only chooses a trial's length.

Scratch runs of this stop on the ring of commit 1df2f8b (ring bench deck at ff, 1.89 V, -40 C, no
mismatch, free-run trials of 10 ns at codes 13, 14 and 20, `rusage` after each; one or two threads beside
the CI check of 9abcd28). None of these levers was kept.

- A trial takes 5,285 Newton iterations, 3,972 of them in the transient (955 points): the operating
  point is a quarter of the trial at ff. Its log shows dynamic gmin stepping failing and true gmin
  stepping finishing.
- `option itl1=500` and `itl1=2000` let the first direct attempt run longer; it used all of them and
  still failed (6,085 and 9,085 iterations a trial).
- `option gminsteps=0` went to source stepping instead: 5,174 iterations, no gain.
- `optran 0 0 0 100p 2n 0` (an operating point by transient) gave a start from which the ring did not
  oscillate: no rising edge between 4 and 10 ns. Not usable without a start of its own.
- `.nodeset` on all 453 nodes from the first trial's operating point (code 13): a later trial at code
  13 found its operating point in 7 iterations, but at codes 14 and 20 the direct attempt still failed and
  gmin stepping took about 1,450 iterations, as without nodesets. A nodeset helps only a trial at a code
  the session has already run, and only if written before the session starts.


Scratch runs of this stop on the ring of commit 1df2f8b (headers and cells from `signoff sim` runs of the
ring bench at tt and ff without mismatch; free-run trials of 10 ns at codes 20, 32 and 45 and one injected
trial at code 32, four sessions at once at tt; the sessions started without the start-up file that
signoff writes into a run folder, and read code 32 at 797.499 MHz against the bench's 797.50). None of
these levers was kept.

- Tolerances: `option abstol=1e-9 vntol=1e-4` took 8 % fewer Newton iterations (20,639 against 22,151 for
  the session) in the same time, and moved the injected figures (lock -46.6 against -40.6 ppm, spacing
  0.303 against 0.292 deg). `option reltol=2e-3` took 3 % fewer and moved the lock to -66.2 ppm and the
  spacing to 0.272 deg. `option method=gear` took 39 % more time points and iterations and read the free
  run 0.09 % low. None saved time without moving a figure.
- Operating points at ff (1.89 V, -40 C): each `op` took 1,313 to 1,569 iterations at codes 13, 20 and 40.
  `.nodeset` lines in a copy of the deck, written before the session from a first session's operating
  point at code 13, on the CML divider's 19 nodes, on those and every phase buffer's and the ring
  divider's (130 nodes), or on every node that the code does not drive (330 nodes), left every `op` at
  1,319 to 1,684 iterations, the ones at code 13 too. The divider's latches and the ring rest at balance
  points of positive feedback, where the direct Newton attempt failed from each of these starts.
- The loop bench's pump-off prerun (40 ns, then the feedback period over 2.2 reference cycles; two runs
  at each corner): in the second prerun at tt (`signoff sim` of the loop bench at e1fe62a) the
  ring's period, in 5 ns windows, still moved from 1.24978 to 1.25017 ns between 40 and 75 ns with the
  pump off, so a shorter settling time before the measured cycles would read a period that has not
  settled. Not shortened.
- The machine: one free-run trial of the ring of commit 8628672 at tt, code 28, read 799.85 MHz in 3.7 to
  3.9 s here with two other runs on the cores, against 9.1 s alone for a 10 ns trial at tt on the same
  ring in the scratch runs of the stop that took the decision trials (code not recorded there; here codes
  20, 32 and 45 of the present ring take within 10 % of one another). Trials, benches and CI's minutes on this machine are not comparable with
  those of earlier stops without that factor (`doc/benches.md`, bench time).


- With the drawn ring's extraction in every bench that holds the ring, the first CI check
  (commit d7143fa) took 70 minutes against CI's 60: 422.3 CPU-minutes against the budget's 400 (review
  D13). The ring samples, tracked, release and loop benches ran 1.3 to 1.7 times their minutes on the
  schematic ring (F), though one 10 ns transient of the ring alone costs the same on both netlists
  (10.4 s on the schematic, 11.2 s on the extraction, ngspice alone at tt) and signoff's own extraction
  would have cost three times as much again. Not fixed: where the rest of the rise comes from (the
  sessions' operating points, the decision trials' count or the cores' load) was not separated; the
  model fault, run two corners at a time, adds 19 minutes of its own.
Scratch runs of this stop on the loop, model, spur and vco benches (commit 62d7d98 and after it, the drawn
ring's extraction; `signoff sim` at tt, ss and ff, up to three of these runs beside two other developers'
sessions; figures before and after equal to the last printed digit). Kept, in commit 5d9829f: the loop
bench's ring search on decision trials (27 to 39 s against 34 to 51 s), the divider bench's 10 ns holds
(10 to 11 s against 24 to 26 s) and the charge curve's placing run cut to its first pair (with saving only
the trial's vectors, 67 to 77 s against 77 to 90 s). What did not pay or could not stand:

- Load and operating point, ngspice alone at tt: the band deck loads in 0.45 s and finds its operating
  point in 0.3 s of a 4.9 s trial; the whole loop deck loads in 1.8 s and finds its operating point (true
  gmin stepping) in 3.7 s of a 57 s prerun. Sessions for the band trials, the lock trials or the preruns
  would save 2 to 4 s a bench. Not made. In a band session, `alterparam vtune0` and `reset` put a new
  `.ic` in place in 0.1 s, so a session could hold the fit's trials.
- Charge curve: its 20 trials repeat the same first 22 of 30 ns. `stop when` and `snsave` at 19.5 ns,
  then `remcirc`, `snload` and `resume` with the clock's edge altered, stopped ngspice on the resume; the
  loaded circuit ran on Sparse 1.3, not KLU, and a met `stop when` stops every `resume` until `delete all`.
  Not used.
- Charge curve's window past the edge under test, from the same traces cut short (the first part of a
  trial is that of a shorter one): 6, 5 and 4 ns in place of 8 moved a cycle's charge by up to 0.045,
  0.080 and 0.123 fC at ss, and the small-signal slope by 0.08 % at 6 ns. The model's bandwidth at ss
  reads 2.591 MHz against the row's 2.6, so a tenth of that margin is 0.035 %. Not changed.
- Lock trials of the static offset cut to 5 and 4 of their 6 periods: the charge a period moved by up to
  0.004 and 0.015 fC, and the ripple at ff from 38.0 to 40.2 and 47.8 uV. The search's steps would move
  with them, its last step at ff lies near its 0.1 ps tolerance, and an extra trial would cost more than the
  periods save. Not changed.
- The first prerun over the period of 40 to 60 ns: in the second prerun the feedback period read
  -1.8e-4 (tt) and -1.3e-4 (ff) there against -3e-5 and +2e-5 over 60 to 80 ns, most of the 2e-4
  tolerance. Not changed. Every corner took two preruns, and the step's edge is the third feedback edge
  (about 60 ns) at all three.
- The replica ring's power over 4 to 7 ns: within 0.02 mW of 4 to 10 ns at tt, ss and ff, 3 s a loop
  bench. Not made.
- Saving only the three vectors in the tuning session of the vco bench: 18.7 to 20.9 s against 19.0 to
  21.2 s, inside the spread. Not kept.
- The model bench's ring search stays on full trials: its plant takes both rings' curves from every code
  it tried.
- What the loop bench costs is its whole deck (8.1 to 10.0 minutes on one thread) and the two preruns
  (1.8 to 2.1 minutes); both run at their maximum step (72,221 to 74,446 points for 860 ns), and the
  preparation before them 4.0 to 5.3 minutes.


Scratch runs on the drawn ring's extraction (commit 62d7d98; `signoff sim` of the ring, tracked, release
and bank benches at tt, ss and ff, and sessions of `benches/ring.sp` with the setup files of those runs;
two to eight runs sharing the cores):

- Each transient's operating point took 676 Newton iterations (0.75 s) at tt and 1,325 to 2,035 (1.4 to
  2.3 s) at ff, against about 4,000 in a 10 ns transient. Dynamic gmin stepping reaches the kit's gmin,
  its last solve without the diagonal gmin fails, and true gmin stepping starts again from zero. No node
  of the expanded deck lacks a DC path. With `.option rshunt=1e12` in the setup file (1 TOhm from every
  node to ground), dynamic stepping completes: 871 and 1,402 iterations at ff (codes 10 and 14), a 10 ns
  trial there 8 to 10 % fewer iterations (codes 10, 14, 40) and 5 % fewer at tt; but at ss (125 C), where
  dynamic stepping already completes, 5 and 35 % more (codes 52 and 30). In the benches it moved the free
  runs by -16 to +7 ppm (bank, ff), the injected spacing by up to 0.043 degree (ring, tt, no mismatch,
  0.447 to 0.490) and the injected lock_ppm by up to 21 ppm (ring, ff). Not kept: a mixed gain for a
  change to every node of the deck. `option rshunt` given in a running session and `option
  gminfactor=100` changed nothing; `option gminsteps=4` (fixed gmin steps) did not finish one operating
  point at ff in 5 minutes.
- Decision trials: over the bank bench's 64 full trials, the 2.5 to 6 ns window read -0.24 to +0.28 % from
  the 4 to 10 ns window at tt and -0.25 to +1.01 % at ss, against 0.0 to +0.32 % on the schematic ring.
  Above the 0.6 % that the rules allow for only at codes 0 to 16 at ss (471 to 574 MHz, 28 % or more under
  800 MHz), where no SAR or tracking decision can turn; not fixed. Shorter windows (2 to 5, 2 to 4.5, 1.5
  to 4 ns) read up to +0.42 to +0.83 % at ss: not used.
- Tracking's first periods at the corner's temperature ran each code twice, a decision trial and then a
  full trial: with no two codes yet run at that temperature nothing chose the full trial at once, and the
  replica lay within 3 % of the target (2 of the 5 corner-temperature trials of each tracked sample at tt
  and ss). Fix: the far end's codes stand in, moved by the ratio of a code run at both temperatures: the
  tracked samples' simulated time fell from 232 to 208 ns at tt and from 226 to 202 ns at ss (two samples
  each, every figure equal). At ff the replica drifts 5 % between the ends, so the first codes, expected
  near the target, run in full where decision trials would have stood: 266 against 260 ns.
- The return cases can't be shortened: the narrowest pulse falls at 35 to 40 ns (tt and ss case 5, ff
  case 8, returns at 204 to 244 degrees of the ring that pull in slowly), and the load-drop deviation is taken
  against the last ring period (tt 9.79 % at 50 ns, 6.67 % at 40 ns). The release case's narrowest pulse
  over 10 to 50 ns equals that over 10 to 70 ns at tt and ss and reads 0.02 points wider at ff (47.870
  against 47.852 %): the release case now stops at 50 ns.

Scratch runs at commit a6ee0f5 (the setup files of the .ci/run check of 2a3bfca; `signoff sim` of the
ring bench, samples 1 to 3 at tt and ss, against that check; its other runs were stopped):

- A 24 ps maximum step with `trtol=14` (or `trtol=10`) took 1,361 Newton iterations for a 6 ns trial
  against 2,142 (a 24 ps step alone: 1,854 with 91 rejected points; `reltol=2e-3` with it: 1,348; Gear's
  method: 2,897). But it moved the figures: free runs -0.67 to -0.86 MHz, spacing +0.29 to +0.79
  degree, duty up to +0.27 points, and one sample's code (tt sample 1, 28 to 29). Not kept: the step and
  tolerance of 12 ps and trtol 7 stay.
- `noopiter` with a 1 TOhm shunt on every node (`gshunt=1e-12`): unlike `rshunt` alone above, no corner
  took more iterations, since the failing first attempt is skipped as well (731, 812 and 1,503 to 404,
  711 and 849 at tt, ss and ff). Kept for the ring decks (`doc/benches.md`, bench time, after K); its figures were compared on another build of the drawn ring, whose capacitor order alone moves them at ff (below).
- The `.ci/run` check of 032b06b failed on the flow bench's time-out: on 2 cores beside eight ngspice
  runs the flow had its GDS after 19 minutes and KLayout's DRC after 20.6, and signoff stopped it at the
  bench's 20 minutes (18.5 minutes in the check of 2a3bfca). Fix: time-outs of 40 minutes for the flow,
  90 for the loop bench (54 to 64 minutes a corner) and 50 for the bank bench (20 to 35).

Scratch runs at commit 17f86f0 (the ring deck's setup files of a `signoff sim` run of the ring bench at
tt without mismatch; a 6 ns trial at code 32 with `rusage`; runs started together so that they share the
machine's state). None of these levers was kept.

- Where a trial's time goes: 2,550 Newton iterations (2,146 in the transient, 541 points), 9.4 s of
  analysis alone, 6.98 s of it device evaluation, 1.35 s factoring, 0.39 s solving; the session's load
  before it 11.9 s, 11.4 s of it subcircuit and parameter expansion. The expanded deck holds 659
  transistors, 332 resistors and 1,590 capacitors, and 31,952 model cards: every transistor carries the
  kit's 48 size bins as cards of its own, while ngspice builds a model only for the bin each instance
  uses (about 1,000 models in all).
- Eight runs at once: each trial's analysis took 1.85 to 2 times its time alone (12.3 to 14.4 s against
  6.8 s), and the load about 1.5 times. Whole runs a second, for 1, 4, 6 and 8 runs at once: 0.050,
  0.143, 0.202 and 0.245, so eight runs at once still give the most, about five times one run.
- `option bypass=1` (ngspice's default here is off): device evaluation 29 % shorter, but the free run
  read 812.61 against 811.34 MHz (+0.16 %, above a tenth of the trim row's margin), as before.
- `abstol=1e-9 vntol=1e-4`: 10 % fewer iterations, the free run within 1 ppm; the injected spacing moved
  0.011 degree in the earlier runs above, so not kept.
- glibc's malloc on transparent huge pages (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`; the kernel offers
  them on madvise): the same waveforms to the last digit, and in three batches of four runs with and
  four without, the session's load 2.5 s shorter (about 16 against 18.5 s) and the analysis the same
  (12.4 to 12.9 s). About 2.5 s a session, some 6 CPU-minutes of a `.ci/run`: not kept.

- Figures that move between CI checks of the same circuits (M against J and the runs after K): each
  `make ring-build` writes the drawn ring's capacitors in another order and with other names (Magic's
  extraction; `layout/lump_caps.py` keeps the order it is given), while the devices come in the same order
  and the capacitors sum to the same values (four lumped ones 1e-19 F apart). Two runs on one build give
  equal figures to the last digit (ring bench at ff without mismatch, spacing_sys 0.3428 degree twice);
  builds read 0.3428, 0.3543 (M) and 0.378 degree. The loop at ff, whose inputs did not change, read 6.18 and 6.29 ps and 81.3 and 84.5 ppm in J and M; it was not run twice on one build.
  The order of the stamps changes the round-off, and with it the accepted time points. Not mended in this
  stop: capacitors written in a fixed order would make the figures repeat from build to build, and every
  figure would then move once by up to this spread, which needs a whole check to show.

Scratch runs at commit 1f4f1ee, for CI's time on this machine (the `.ci/run` check M at b78a50c took
136.8 minutes, over the 120 that CI allows). The ring deck's batch runs used the setup files of a
`signoff sim` run of the ring bench at tt, most of them signoff's `.spiceinit` as well (without it a
nominal run read stage 1's period the same to seven digits); the figures read from M's waveforms are
exact for a shorter stop, since a transient's first part does not depend on its stop.

- With signoff's `.spiceinit` (compatibility `hs a`) the ring deck's load took 1.6 to 3.1 s of
  subcircuit and parameter expansion, against 11 to 16 s without it, which the 11.4 s above
  matches. With a mismatch sample's header, ngspice's default mode drew other devices (one
  period of stage 1 read 1.2296 against 1.2081 ns), so the mode is signoff's to set and stays as it is.
- Newton iterations do not follow the tolerances: `reltol=2e-3`, `abstol=1e-10`, `vntol=1e-5`,
  `chgtol=1e-13`, `itl4=100` and `gmin=1e-15` took 2,031 to 2,146 iterations for a 6 ns trial against
  2,146. A maximum step of 24 ps took 3,143 iterations for 10 ns against 3,566 (565 points against 867)
  and read stage 1's period 0.08 % longer. The operating point: `gminsteps=0`, `gminsteps=5`, source
  stepping and `itl1=300` all took more iterations than the 404 of `noopiter` with the shunt;
  `gminfactor=30` and `1000` took 302 and 287, not checked further (about 3 % of a ring session).
- A trial stopped at 6 ns (`stop when time > 6e-9`) and resumed equals a 6 ns decision trial to the last
  digit up to 6 ns, and its 4 to 10 ns frequency reads 6e-7 off the uninterrupted trial's. But in M only
  8 codes in the 93 ring sessions (7 in the 15 tracked, 1 in the 3 release sessions) ran first as a
  decision trial and then in full, so resuming would save about 50 ns of the ring bench's some 6,900:
  not built.
- Shorter free-run windows on M's waveforms: 4 to 8.5 ns against 4 to 10 ns moved the ring bench's 258
  full trials by -0.002 to +0.012 %, but codes far from 800 MHz in the bank, carry and model benches by
  -0.11 to +0.15 % (likely the beat below), so the full trial keeps its 10 ns. A decision level at 4.5 ns
  (2.0 to 4.5 ns) read -0.09 to +0.81 % against the full trial for codes within 15 % of 800 MHz: no
  shorter level than the 6 ns trial's.
- A code step on a running free ring (32 to 29 at 10 ns, tt) read 11 to 17 ns -0.57 % against a trial
  of code 29 from its operating point: the logic's search can't be run as one transient of the bench.
- The ring injected at 800 MHz read from 12 to 20 ns in place of 15 to 25 ns (M's waveforms, every ring
  and tracked session): kept (`octant/ring.py`, INJECT_WINDOW, and doc/benches.md, bench time). From
  10 to 16 ns moved a spacing by -0.16 degree, more than a tenth of the spacing row's margin at ff;
  spacing_sys at ff read 0.354 degree from 15 to 25 ns, 0.377 from 12 to 20, 0.312 from 15 to 20 and
  0.387 from 10 to 20, so its run keeps 25 ns.
- `signoff run --only faults -j 9` started each planted fault's bench at its three corners at once
  (with eight, two corners and then the third), and then a clean run of the spec to compare with, which
  was stopped. `make signoff` now runs the chip's configuration with nine benches at a time.
- signoff's order of the project's rows (tracked, carry and gain benches last) changes the end of the
  spec phase by about a minute either way in a greedy schedule of M's run minutes: not changed.

- Found (review D29): with injection off the free ring is still pulled by the CML divider, which the
  ring deck drives at 1.6 GHz as in lock while `inj_en` is low; whether through the off injection pair
  or the bias lines the two share was not found. One 80 ns trial at tt, code 29,
  without mismatch read stage 1 at 788.73 MHz from 4 to 10 ns, and in 4 ns windows after it from +0.05
  to -0.39 % of that, a slow swing of about one beat of the ring with the divider's 800 MHz (11.3 MHz,
  88 ns) over the 80 ns.
  With the drive at 1.7 GHz the same trial read 786.24 MHz from 4 to 10 ns (-0.32 %) and swung from
  -0.06 to +0.33 % with a period of about 16 ns, the beat with 850 MHz (64 MHz). So every free-run
  figure is read at some phase of a beat whose swing is about 0.4 % of the frequency, more than the
  margins of the trim and bank_step rows. Not mended in this stop.

## Drawn ring: stage cell (`layout/octant_ring_stage.tcl`)

- The first drawing had 444 Magic DRC errors: met1 spacing where the standing resistors' vdd stubs crossed
  the bank's source/drain stubs on the way to the row's vdd track, and LU.3 (p-diff over 15 um from an
  n-tap) in bank rows 1 to 3, with taps only under the vdd rail. The resistors now lie on their side below
  the bank with a vdd track of their own, and each bank row has an n-tap strip tied on li to the vdd straps.
- Magic extracted no res_high_po from the cell (netgen: four resistors missing). In the session that ran
  the kit's generators, and after `gds write`, Magic extracts the resistor body as a plain node. A second
  session reads the saved cell back and extracts it before writing the GDS.
- The first extraction (`ext2spice cthresh 0`) gave 117 fF of wiring on outp and 131 fF on outn, against
  `cwire` 25 fF in the schematic, with 8 fF from outp to outn and 6 fF from inp to outn (Miller). The bank's
  drain stubs ran to the track farthest from the devices, the outputs went to straps at the arrays' outer
  ends, and outn's track ran beside inp's. The output tracks now sit nearest the devices, 0.6 um clear of
  the rest, leave the arrays down the centre gap; vss tracks lie between the input and output tracks and
  the tail's track between the drains'. Now 83.0 fF (outp) and 87.5 fF (outn) in the cell, 3.8 fF between
  them, 1.0 fF from the inputs; with the next stage's input wiring (20.6 and 15.0 fF) 103.6 and 102.5 fF a
  ring node, four times the estimate. Not fixed: the node capacitors and the bank span were sized with 25 fF.

## Drawn ring, control cell (`layout/octant_ring_ctl.tcl`)

- Two devices of different sizes were drawn into one cell. The toolkit names a generated cell by a 30-bit
  hash of its parameters, and two of the cell's parameter sets hashed alike. The script now names each
  generated cell itself, one per distinct parameter set.
- The extraction found no res_high_po devices, so netgen saw 16 devices fewer than the schematic. Magic
  8.3.629 extracts no res_high_po after its DRC has loaded the DRC CIF style in the same run. The check
  script extracts first and runs the DRC after.
- netgen matched with a property error: xref measured l 110 against 114. The segment length was computed
  as 114 / 5 in Tcl's integer arithmetic (22 um, not 22.8). It is now a floating-point division.

## Drawn ring: top cell (`layout/octant_ring.tcl`)

- Stage 1's first drawing (pair 7 + 7) shorted o1p and o1n to vdd: with the narrower pair the fixed loads
  moved 0.6 um inward and their vdd ends met the bank's centre straps. The loads now end over the tail's
  sixth strip (as far out as in the other stages) and the c2c loads begin 7 um past them.
- The first top-cell LVS: "Networks match locally but not globally" in the code drivers. The control
  cell had been built into a build/layout that held the cells of an earlier build; its script read them
  back and placed every device twice (238 uses by path and 238 by name), so each driver had twice its
  width. `make ring-layout` now clears the control cell's and the ring's files first.
- The vdd and vss labels, put on stage metal with no top-cell paint under them, stayed unattached: the
  nets took the names octant_ring_ctl_0/vdd and VSUBS. Each now lies on a top-cell met2 piece.
- `signoff extract` read the first GDS with its 30 res_high_po as res_generic_po. Magic wrote the GDS
  after its DRC, which leaves out the res_high_po implant (86/20). The GDS is now written before the DRC,
  in the top cell's check and in the stage cells' (`layout/octant_ring_stage.tcl`).
- Node capacitance of the extracted ring (signoff extract, `python3 -m octant.node_caps`): 180 fF on
  o1p and o1n, 104 and 103 fF on o2 and o3, 200 fF on o4p and o4n, against the schematic's 25 fF estimate
  (cwire). The closing path on met5 (460 um a line) adds about 40 fF to each o4 node (143 fF with the
  control cell deleted, 104 fF on o1 likewise); the control cell's own o1 and o4 wiring (trunks up its
  left column beside rampa, dump and ib) adds about 76 fF to o1 and 57 fF to o4. Fixed below (balance).
- Balance, first floorplan: the steering, dump and coupling-cap rows moved to the control cell's top
  row, their nodes still on trunks down its left column: o1 124.3/117.1 fF, o4 185.1/184.6 (o2, o3
  unchanged). The rest of o4's excess was the closing path, and o1's the 40 um tracks to the trunks.
- Balance, the fold: stages 1 and 2 upside down in one row, 4 and 3 mirrored over them, so that the
  links 2 -> 3 and 4 -> 1 are 22 um verticals beside the row ends; o1 and o4 leave the control cell
  straight up from their devices (no trunk) and rise 64 um onto stage 1's tracks; o2 and o3 carry the
  same risers, open at the top. Nodes: o1 118.1/114.8, o2 113.8/112.5, o3 110.6/109.8, o4 113.6/124.1.
  o4n against o4p was the crossover: each stage's inp track carries 5 fF more than its inn track
  (20.6 against 15.0), which the straight links share out as outp + inp and outn + inn, but the
  crossed link gave both extra tracks to o4n. Stage 1 now takes the crossover in its pair (xpair1a's
  gates on the inn track, `cross` of ors::draw) and the o4 link runs straight: o4 118.3/119.4.
- The two rows' vss rails abutted into 4 um of met1, wide metal, with the stage's stubs 0.26 um from
  it (Magic met1.3a, 16 errors); the rows now lie 0.5 um apart, each rail on its own.
- An exit through the control cell's vdd strap lost its met2 where the strap was cut open around it,
  and LVS found the steering drains apart from o1; the exit is painted again over the cut.
- Trims (met4 over a row's outer vdd rail, about 0.24 fF an um at full width) make up the rest: the
  control cell's own load on o1 and o4 (about 10 fF each: steering drains, the coupling caps' edges)
  and the links on o2 and o4. Two o2 risers 2 um apart put 9.5 fF between o2p and o2n (6 to 7 on the
  other nodes); they are now 10 um apart, as o4's, and the links' two verticals 2 um apart (p to n
  5.3 to 6.2 fF on every node). All eight nodes: 117.9 to 118.8 fF. That is 93 fF over the
  schematic's 25 fF `cwire` a node, beyond the `xnodecap` reserve (79.6 fF, stage 1 57.9 fF) by
  about 14 fF (stage 1: 35 fF); the stage cell alone is 103 fF of it. The extracted ring with its
  `xnodecap` (ring_alone at tt on the layout of commit d9c23de) ran 705.83 MHz at code 63 and gave
  two rising edges between 4 and 10 ns at code 0 (the bench needs three). Not fixed: `xnodecap` and
  the bank span were left for the re-centring after extraction.

## Drawn ring on its extraction (branch ringctr)

- With `xnodecap` and `cwire` out of the schematic and the stage cells (commit 9e9c97a), the extracted
  ring is still too slow for 800 MHz at ss: 744.37 MHz at code 63 (ring_alone, margin -6.95 % against
  the row's 5 %); tt 882.86 MHz (10.36 %), ff 650.24 MHz at code 0 (18.72 %). Cause: the layout's load is
  more than the node capacitors' reserve. Each node carries 111 to 116 fF of wiring against the 105 fF
  (83 fF on stage 1) of `cwire` and `xnodecap` that it replaced, and the load off the ring nodes, which
  the schematic had no estimate for, costs about 9 % more at code 63: the same node capacitance as plain
  capacitors on the schematic runs 818.65 MHz at ss and 972.21 MHz at tt. Each tail node carries 37 fF
  (23 fF of it to its stage's outputs, the tail track lying between the two drain tracks), each bank
  unit's middle node 63 to 67 fF. Not fixed: the ring runs at 0.572 of its bare speed at ss, where review
  D3 put the end of 800 MHz at 0.62, so the span must move up (the stage's load units and tail current).
- The ring_alone bench stopped at ss on the extraction: two rising edges of code 0 between 4 and 10 ns,
  where its measurement needs three. Code 0's trial now runs to 16 ns, three periods of a 250 MHz ring
  after the 4 ns start (`window_stop`, commit 5afac60), with the same measurement; at tt the extracted
  ring read 521.76 MHz over 4 to 16 ns against 521.89 MHz over 4 to 10 ns, and at ss 421.23 MHz.
- Taking the node capacitors out also took their stubs: the nodes went from 117.9 to 118.8 fF to 111.4
  to 115.8 fF, p 2.0 to 4.3 fF over n on each stage (why the p side lost less was not looked into).
  Not fixed; what this does to the spacing rows was not run. Stage 1's `xnodecap` had also been trimmed
  18 fF under the others' for zero offset in lock; without it stage 1 carries what the others do, and the
  lock offset and spacing rows were not run either.
- The bank on the extraction steps unevenly: 6.29 % from code 15 to 16 at tt and 7.52 % at ff, 4.19 %
  from 7 to 8 at tt, against the row bank_step's 1.5 % (the bank bench's printed free runs, which stopped
  at codes 55 and 43). The schematic with the same node capacitance as plain capacitors steps 0.89 to
  0.99 % there, so the cause is in the layout off the ring nodes; the bits' middle nets (12.6 to 63.3 fF,
  not in proportion to the weights 1 to 32) are the suspect, not confirmed: a scratch schematic with those
  capacitors to vdd moved the steps differently. Not fixed.
- The bank bench ran into its 40 minutes on the extraction at tt and ff (0.6 to 1.0 minutes a code against
  about 5 s on the schematic), so it gave no figures. Not fixed: the bench's minutes in the configuration
  that first takes the layout must allow about 65.

## Drawn ring: the gate-switched bank, tried and dropped (branch gatebank)

- To take the bits' middle nets away, the bank was switched at its gates (commit 0068f72): each bit's
  loads from vdd with their gates on bankgate, held at vdd (off) or at vbpon, vbp's copy behind 100 kOhm
  and 1.25 pF (on); the fixed share at 0.8 and the bank units 1.6 times as wide to keep the span. The
  drawn stage lost its switches and middle tracks (45 to 49 fF of wiring on each output in the cell,
  against about 80), and the extracted ring bracketed 800 MHz: ring_alone 1004.4 / 597.65 MHz at tt,
  856.68 / 490.47 at ss, 1201.5 / 728.84 at ff (margin 7.09 % at ss, 8.90 % at ff), 10 to 13 s a run.
- Its on level failed: vbp sits at 0.30 V at tt, so a bit that turns on dumps its gate line's charge,
  (vdd - vbp) times all the units on the line in both rings and the replica, into vbpon. After the 32 to 31
  carry (the carry bench at tt) bit 0's gate still stood at 1.557 V 10 ns later, and the switching gates
  spread over 424 to 648 ps against carry_skew's 50 ps. No reservoir of reasonable size holds vbpon
  against that charge, and vbp itself would carry it to the fixed share and the replica.
- Gates switched to vss instead (a scratch schematic with 77 fF a node) leave the bits outside vbp's
  temperature law: at code 28 the free run moved 0.067 %/C to -40 C and 0.048 %/C to 125 C, against
  ring_slope's 0.03. The vbpon version read 0.0421 %/C at tt (bank bench; its sizes had moved).
- Bit 0 at l 1.07 was 0.37 of bit 1 in that bank (bank bench at tt; free runs at codes 0 to 2 on the
  schematic), stepping 1.94 % at 25 to 26.
- Fix: the source-switched bank again, with each row's units of a bit on a middle net of their own
  (commit cb4f234), so that a bit's middle capacitance follows its weight.

## Drawn ring: the injection and quiet gate nets

- On the extracted ring (gate-switched bank, layout of e55b301, free run at code 28 at tt, no injection)
  the stages ran 43.75, 41.60, 46.91 and 48.00 degrees (o1 to o2, o2 to o3, o3 to o4, o4 to o1), against
  44.64, 44.37, 44.35 and 46.64 on its schematic with 77 fF on every node; spacing_sys read 4.18 degrees
  (ring bench at tt) against 0.4. Cause: the AC-coupled gate nets of the injection and quiet pairs ran
  from the control cell's top row, where their 100 fF caps sit, down to the pairs in row 3, and carried
  104 to 120 fF each, 28 to 34 fF of it between the p and n net of a pair (doubled by Miller). That
  divides the pairs' gate swing to about 0.4 and hangs the caps' series load on o4. The layout of
  44d6d16 had the same nets (102.7 to 115.8 fF).
- Fix (branch gbctl2, then ported to the source-switched control cell): the pairs and their 100 kOhm
  feeds in a row directly under their caps, each gate net the cap's bottom plate, a stub and a few um of
  track: 15.3 to 16.7 fF each, 0.4 fF p to n. The steering devices on o1n (and on o1p) share one drain
  stripe, which halves o1's steering drain area.

## Drawn ring: the source-switched bank redrawn (branch segbank)

- Stage cell: switches that shared a vdd strip put their gate contacts 0.44 um apart, against the poly and
  li spacing rules; the switches now stand apart (0.33 um of diffusion between them). The vss strap for
  the fixed share's switch gates, dropped inside the strap zone, shorted vdd to vss on the c2c load's vdd
  stub; it now falls 2 um from the cell's edge.
- Control cell: a row of its own for the injection and quiet pairs left the top row 19 um short of its
  place under the source-switched replica (160 wiring tracks against 82 without switches); the resistors
  now share the pairs' row, the pairs raised to its top (gate nets 16.2 to 17.7 fF).
- Each bit's middle capacitance now goes with its weight: 0.9 to 1.1 fF a unit on every segment (the
  stage cells' own extraction), against 12.6 to 63.3 fF a bit before. The bank bench on the extraction at
  tt, ss and ff (before the node capacitors' last trim) then stepped at most 1.36, 1.39 and 1.30 %, all
  monotonic, against 6.3 to 7.5 % before.
- Bit 0 at l 1.07 was 0.90 of its weight on the drawn ring (a fit of the 64 free runs at tt: bits 0 to 5
  at 0.90, 1.92, 3.95, 8.12, 15.75 and 32 units), so 7 to 8 stepped 1.89 %; l 1 makes it 1.
- Stage 1 ran 4.9 degrees slow of 45 at tt on the extraction (free run, injection off) once stages 2 to 4
  were even: its steering drains and the quiet pair's AC-coupled drive, which the schematic's smaller node
  capacitor on stage 1 used to make up for. Fix: stage 1 without its c2c dummy (about 5 % of its delay)
  and node capacitors of w 2.8 on stages 2 and 3, 2.55 on stage 4 and 0.86 on stage 1, which also bring
  the span back to 800 MHz with about 9 % to spare at each end (ring_alone at ss and ff).
- spacing_sys, the injected ring's spacing without mismatch, reads 0.32, 0.60 and 0.40 degrees at tt, ss
  and ff (ring bench, samples 0) against 0.4: stage 1 runs 0.35 degrees fast at ss and 0.2 slow at ff,
  and stage 2 (o2, 1.7 fF heavier than o3 at the top level) 0.3 slow at ss. No node capacitor holds all
  three corners. Not fixed (signoff/pending).
- The code drivers had been sized for their bank gates alone (10 to 330 fF). The drawn ring's bank gate
  lines run on met3 at 1 um pitch across all four stages and the control cell: 278 to 633 fF of line a
  bit, 98 to 152 fF of it to the neighbouring bit. The carry bench at tt read 382 to 537 ps of gate spread
  against 50. Fix: each bit's chain a scaled copy of bit 5's for its line's load (0.30 to 0.77); bits 0
  and 1, whose rise still came 50 to 100 ps after the rest (the chains' own wiring weighs most on them),
  at 0.55 and 0.45 with their final PMOS 1.15 times more: 31.0 to 48.2 ps at tt.
- The ctl script draws a device in fingers of at most 3 um only where its width divides into them; a
  width of 12.83 um came out as one 12.83 um finger and pushed row 2 off its place. The driver widths are
  now rounded to the finger grid.
- The model bench stopped at ff in the first CI check with the drawn ring (commit d7143fa): the block
  noise deck's last analysis, the reference edge's 2.5 ns transient after the noise and ac analyses,
  ended on "Timestep too small" at 4e-14 s (node ib_div, the divider held on its inductors). It fails
  only in the kit's compatibility mode (`ngbehavior=hsa`, which signoff's runs have and a plain
  `ngspice -b` in a shell had not, so a rerun outside signoff passed); the same transient run first
  fails too, and gear integration fails. A 1 TOhm shunt on every node for that transient (commit
  7986b66) ran the first check's deck, but the second CI check (commit 06202cf) stopped the same way at
  1.25e-15 s on its own deck. Fix (commit dccda46): the edge in a deck of its own,
  `benches/reference_edge.sp` (the reference source, its 200 ohm and the PFD), and the block deck with
  its .noise and .ac analyses alone.

## Drawn ring: the code drivers across corners and carries

- carry_skew read 39.2, 103.3 and 36.8 ps at tt, ss and ff (CI check at d7143fa) against 50. The
  crossing times of each line in each carry step (the carry bench's waveforms) gave two causes.
  First, a carry swings neighbouring gate lines in opposite directions, so their coupling (98 to
  152 fF) counts twice on both: bit 3 crossed 48 ps later at ss in the 15 to 16 step, where bit 4
  swings against it, than in the 31 to 32 step, where it swings with it. Second, the balance of rise
  and fall moved with the corner: at ss every falling line came 60 to 90 ps after the rising ones.
- Halving every middle stage (a scratch run) balanced rise and fall at ss (85.2 ps, worst now between
  bits) but left the carry dependence. A vdd shield under each gate's met3 track in the stage cells
  alone took bit 3 to bit 4 from 152 to 108 fF and the carry dependence only from 48 to 41 ps; most of
  the coupling was in the bank itself (switch gate tracks 0.5 um apart, gate straps 0.6 um apart).
- Fix: switch gate tracks 0.8 um apart with the fixed share's vss track between bits 4 and 3, a vdd
  strap between two gate straps (bit 3 to bit 4 36.5 fF, bit 4 to bit 5 62.6 fF), then each bit's
  middle stage trimmed on the carry bench: its NMOS sets the line's rise, its PMOS the fall (a lumped
  chain at the three corners gave the sensitivities; the bench's moved the same way, bit 5's about
  twice as far). Carry bench: 21.8, 26.0 and 28.5 ps at tt, ss and ff (`signoff sim` at f6d21d5).
- Not fixed: at ff, 125 C, 1.71 V every line's fall comes 24 to 47 ps after its rise and the carry
  bench reads 69.5 ps; ss at -40 C reads 29.7 ps. A middle stage 1.3 times larger (scratch run) moved
  that crossing only to 55.1 ps and ss to 48.4 ps. The crossing is listed (crossing_carry_ff_hot).

## Sweeps (`make sweeps`)

- The first sweep (commit c702adc, 96 minutes on eight cores, `doc/sweeps.md`) missed 14 points. At
  -40 C the ring bench's spacing reached 9.10 degrees at ss (30 samples) and 6.61 at tt and 1.71 V, its
  duty 4.33 % at ss, and spacing_sys 0.50 to 0.90 degrees at every cold point; the trim held there, and
  a sample 0.10 % off still read 6.34 degrees, so the cause is not the trim. The injected ring read 66
  to 85 ppm off 800 MHz over the bench's window at ss and -40 C. At ff and 125 C the loop's lock error
  read 23.8 ps and its ring 139.9 ppm. The model's bandwidth at ss and -40 C read 3.20 MHz, as the
  crossings had (crossing_bandwidth). Not fixed: listed as sweep_ring_cold and sweep_loop_ff_hot.
