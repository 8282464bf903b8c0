# Benches and rows

Every bench runs under `signoff run signoff/octant.toml` at the corners tt, ss and ff, and measures what it
needs at the corner that signoff gives; the logic bench alone has no corner. Benches share no results and write no cache. The decks are plain
ngspice decks in `benches/`, and each script writes a setup file beside its deck with the models, the
cells, the codes and the timing of that run.

| bench | rows | what it runs |
|---|---|---|
| `loop` | lock, ring_lock, lock_tt, ring_lock_tt, power, model_bandwidth, model_settling | 12.3 to 14.8 | 39.5 | band and ring searches by short transistor runs (the ring search on the main ring alone, its SAR steps on decision trials as in the ring bench, the replica ring's power from a run of its own at the searched code), the pump, PFD, filter and varactor figures of `octant/pump.py` with the pump's charge a cycle against the edge error (`benches/charge.sp`), then the whole transistor deck (`benches/loop.sp`) for 40 reference cycles after a 200 ps reference phase step, and the model's response to the same step beside it |
| `model` | bandwidth, jitter, lock_time, relock_time | 6.2 to 7.1 | 19.5 | the same script without the whole deck: the blocks measured, the model fitted, the noise functions at the operating point (`octant/noise.py`), and the logic closed around the plant with this corner's trials (`doc/model.md`) |
| `gain` | phase_margin, peaking | the band search, the oscillator's gain and the pump, PFD, filter and charge curve of the model bench, and the loop model's open and closed loop from them alone; the pump's planted fault reruns it at every corner |
| `bank` | bank_step, ring_slope, bank_top, bank_bottom | 4.5 to 5.3 | 14.6 | the free ring at all 64 codes in one session (`benches/ring.sp`), then the code nearest 800 MHz at the other end or ends of the temperature range for the free run's slope |
| `ring` | trim, spacing, spacing_stretch, duty (30 samples), spacing_sys | 0.4 to 0.9 | 53.7 | one session a sample: the logic's search at the corner's temperature, then the ring injected from the CML divider at 800 MHz; without mismatch also at its own free run |
| `tracked` | tracked_trim, tracked_spacing (5 samples) | 1.6 to 2.9 | 36.1 | both rings searched at the far end of the temperature range, the code tracked on the replica at the corner's temperature, then the main ring free and injected |
| `release` | release_pulse, release_drift | 7.0 to 8.0 | 22.6 | codes as tracking leaves them; injection released, returned at 16 phases, code steps across the carries, a 20 C change during an outage |
| `carry` | carry_pulse | the code steps across the carries alone |
| `flow` | flow_setup, flow_hold, flow_drc, flow_lvs, flow_antenna (no corner) | the logic through OpenROAD-flow-scripts on sky130hd to a routed GDS on 2 cores (about 7 minutes), timed at the slow and fast Liberty corners, KLayout's DRC, Magic and netgen's LVS, check_antennas (`flow/flow.sh`, `doc/logic.md`) |
| `logic` | logic, logic_tests (no corner) | the RTL on Icarus under cocotb, closed around the behavioural plant with typical parameters from the model bench's tt run, each test in a simulator of its own (`doc/logic.md`) |
| `vco` | band_centre | 0.7 to 0.8 | 2.1 | the logic's band search with vtune at `vmid` on `benches/band.sp` (as in the loop and model benches), then the searched band's tuning curve from 0.3 V to vdd - 0.3 V (9 points) in one session (`benches/vco.sp`); prints the spare, Kvco and vtune at the lock point and the band's range. `make vco` adds the curves of all 16 bands (5 points, or `OCTANT_BAND_POINTS`) and their plot, and prints the lock point and Kvco of every band that reaches 1.6 GHz (the pump trim's survey; `sweeps/crossings.toml` bench `vco_crossing` runs the same at the crossings); CI runs the searched band alone for its time |
| `spur` | spur | 1.6 to 2.1 | 5.4 | band search and tuning fit by short transistor runs, then the PFD, pump and filter held in lock (`benches/offset.sp`) at the fitted vtune; `make spur` runs it at one corner |

Rows named in `signoff/octant.toml` and not in the specification are our own. They hold lines of the plan
that the specification's rows rest on: the bank's margins, the injection's share of the spacing budget,
the tracked ring and the carry steps.

## Decks

- `benches/ring_alone.sp` (bench `ring_alone` of `signoff/ring.toml`, row ring_range, `make ring-alone`) is
  the main ring alone with its bias from `octant_bias`, the eight phase buffers and the ring divider on its
  outputs as in `octant_core`, no CML divider (the injection inputs on vdd) and inj_en low; one session a
  corner runs the free-run trials of `benches/ring.sp` at code 63, then at code 0, whose window runs to
  16 ns (three periods of a 250 MHz ring after the trial's 4 ns start). The ring comes through
  `$SIGNOFF_NETLIST`, so the extracted ring replaces the schematic once its layout key is set; the other
  cells come from their schematics. About 11 s a corner on the schematic, 1.9 to 2.1 minutes on the
  extraction.
- `benches/oscillator.sp` is the LC oscillator free at its lock vtune, loaded by the CML divider, with a
  train of small charge kicks into the tank for its impulse sensitivity; the same deck holds the tank at
  points of its cycle for `.noise` (`octant/noise.py`, `doc/model.md`).
- `benches/block_noise.sp` holds the reference input, the CML divider, a ring cell and a phase buffer each
  at the bias point where its noise counts, for `.noise`.
- `benches/pump_noise.sp` holds the pump in its idle state (both sources into the replica node) at the
  lock vtune, and two copies in the reset overlap at that state's bias: one with its gates copying the idle
  pump's, noise included, one with them quiet, for `.noise` of the output current (`doc/model.md`).
- `benches/band.sp` is the LC oscillator with its filter, CML divider and feedback divider, the pump left
  out. `vt_force` holds vtune at `vmid` for the band search, or vtune starts at a set value for the tuning
  fit.
- `benches/vco.sp` is the LC oscillator with its coil, CML divider and feedback divider, vtune held by a DC
  source at each point of a curve. Codes and vtune are altered between 20 ns trials; the tank starts 0.04 V
  a side off balance, which puts a coil current near the amplitude's in the operating point. The band the
  curve is drawn for comes from the logic's search on `benches/band.sp`, the same trials as the loop and
  model benches.
- `benches/ring.sp` is the main ring with its eight phase buffers (20 fF each) and ring divider, and the
  CML divider driven at 1.6 GHz by the tank's swing (0.5 V a side about vdd/2) through 150 ohm a side,
  loaded by the feedback divider's input buffer. Codes and `inj_en` come from logic-like sources (100 ps
  edges through 1 kohm). `benches/replica.sp` adds the replica ring with its loads and divider where a run
  counts it.
- `benches/loop.sp` is the whole chip without the replica ring (`octant_core`) with preset codes and `div_rstb` held high; the replica's power comes from its own run.
- `benches/divider.sp` is the CML divider and the feedback divider (`octant_fbdiv`) driven like the ring
  bench's, with `div_rstb` from a logic-like source (100 ps edges through 1 kohm) low for 10 ns and released
  eight times, each 1/8 of an 800 MHz period later in that clock's phase, the first 40 ns in
  (`octant/divider.py`, which the model bench runs for the plant's realignment delay). The logic holds it
  low for two reference cycles; holds of 10 ns read every delay within 2 ps of 40 ns holds at tt, ss and
  ff (`doc/failures.md`, bench time).
- `benches/charge.sp` is the PFD and pump with the output held at the locked vtune, the reference through
  200 ohm and the feedback edge from the last TSPC stage, both from sources the session sets: a pair of
  edges at the static offset, then a reference period later one pair at the edge error under test, for the
  net charge a cycle that the model's step response takes (`octant/pump.py`, `charge_curve`). The run that
  places the clock stops 1 ns after the first pair: its error is all it reads, and the first 3 ns of a
  whole trial give it to the last bit.

A mismatch sample is one ngspice session: the scripts keep the session open and change codes, the enable,
the drive and the temperature with `alter` and `option temp`, so every trial of a sample sees the same
devices. A free-run trial runs 10 ns and takes the frequency of stage 1 from 4 to 10 ns. Every figure
comes from such full trials. A run injected at 800 MHz (the spacing, duty and tracked_spacing rows)
runs 20 ns and reads the buffered phases from 12 to 20 ns; the run injected at the ring's own free run
without mismatch (spacing_sys) runs 25 ns and reads from 15 ns (bench time, below). With injection off
the ring deck still drives the CML divider, and the free ring beats with it (review D29): a free-run
figure is read at one phase of that beat.

A decision trial runs 6 ns and takes the frequency from 2.5 to 6 ns, which reads 0.0 to +0.32 % above
the full trial (`doc/failures.md`, bench time). The ring, tracked and release benches, and the loop
bench's ring search, use it for the logic's decisions only, and only where its error can't change them
(the model bench's search runs every code in full, since its plant takes the curves of both rings from
them):

- a SAR step of a ring search, when the SAR's count falls on the same side of its target with the
  reading moved by 0.6 % either way (`SHORT_ERROR` and `SHORT_SPREAD`); the final pair's codes, whose
  counts pick the code and whose free run is the trim figure, are always full trials;
- a tracking period, when the replica at every code it reads lies more than 3 % from the frequency that
  counts the target, and the period's decision is the same with its readings moved together by 0.5 %
  either way and each by 0.1 % either way; otherwise the period decides on full trials.

A code that the codes already simulated put near where a decision trial would not stand is simulated in
full at once. Where fewer than two codes have run at the session's present temperature (tracking's first
periods at the corner's temperature, after the search at the far end), the other temperature's codes
stand in, moved by the ratio of a code run at both. The interpolation only chooses a trial's length.
Tests with a known ring curve (`tests/test_benches.py`) check that the search and the tracking reach the
codes of full trials with the decision trials reading 0.5 % high or low, that a period whose readings
could turn it is decided on full trials, and that tracking after the far end's search runs each code
once.

## The spur bench

The spur bench measures the oscillator's gain at its corner with the loop bench's own band search and
tuning fit, then holds the PFD, pump and filter in lock at the vtune that gives 1.6 GHz. The reference
comes through 200 ohm with 100 ps edges, and `fb` from the last TSPC stage of the feedback divider,
clocked from a source with the previous stage's edges. A secant search of at most five runs moves the
feedback clock until the pump's net charge over whole reference periods is zero. The last two periods of
that run give the static offset (reference minus feedback at mid-supply) and the 50 MHz Fourier component
A of vtune, taken on a uniform grid over whole periods, so the tank's 3.2 GHz ripple drops out. The spur
at 800 MHz is then 20 log10(Kvco A / (4 f_ref)): narrowband FM of the 1.6 GHz oscillator gives sidebands
of Kvco A / (2 f_ref), and the divide by 2 halves them. The bench runs without the oscillator's load on
vtune, which would only lower the ripple.

A corner takes 4 to 6 minutes on one thread.

## Decision rules

The searches and the tracking in the benches are those of the logic, in `octant/rules.py`, with counts
quantised as the counters do (start phase zero):

- Band: fb100 counted over 128 reference cycles (0.4 % a count), SAR on band[3:0], then the other
  neighbour of the crossing, keeping the nearer count.
- Ring: both edges of ring /8 counted, 100-cycle windows for the SAR (0.25 %), 250-cycle windows for the
  final pair (0.1 %).
- Tracking target: `R0 + N800 - M0`, the replica's and main ring's counts at the chosen code over the final
  pair's window, N800 = 1000.
- Tracking step: the replica is counted at the present code; beyond 4 counts (0.4 %) off the target, it is
  counted at the neighbour toward the target, and the code moves when the neighbour is nearer by 2 counts
  or more. A counter reads up to one count high depending on where its window starts, so a margin of 2
  counts is what keeps two readings of the same pair of codes from stepping back and forth.

## Figures

| figure | meaning |
|---|---|
| `logic.failures`, `logic.tests` | failing and run cocotb tests, from each test's results file; a crash or a missing file stops the bench |
| `loop.lock_err_ps` | worst |reference - feedback| at the PFD inputs over reference cycles 36 to 40 |
| `loop.ring_err_ppm` | mean frequency of the eight buffered phases over the last 5 reference cycles against 800 MHz |
| `loop.power_mw` | supply power over the last 5 reference cycles, replica ring, its loads and divider included |
| `loop.kvco_mhz_per_v` | oscillator gain at the start point, fitted with vtune averaged by time over the same window as the frequency |
| `bank.step_max_pct` | largest relative step of the free run between adjacent codes |
| `bank.margin_top_pct`, `bank.margin_bottom_pct` | free run at code 63 above 800 MHz, and at code 0 below it |
| `ring_alone.margin_pct` | the smaller of `ring_alone.margin_top_pct` and `ring_alone.margin_bottom_pct`: the ring alone, free at code 63 above 800 MHz and at code 0 below it |
| `bank.slope_pct_per_c`, `bank.slope_code` | largest |f(T) / f(corner) - 1| / |T - corner's temperature| of the code nearest 800 MHz, T at the other end or ends of -40 to 125 C, in percent a degree |
| `ring.trim_err_pct` | |free run - 800 MHz| at the searched code |
| `ring.spacing_err_deg`, `ring.duty_err_pct` | injected at 800 MHz, worst adjacent spacing error and worst |duty - 50 %| of the buffered phases from 15 to 25 ns |
| `ring.spacing_sys_deg` | the same spacing error without mismatch, injected at the ring's own free run (zero offset) |
| `tracked.err_pct`, `tracked.spacing_err_deg` | free-run error and injected spacing error at the tracked code |
| `release.min_pulse_pct` | narrowest high or low pulse of any buffered phase over every case of the bench, in percent of 1.25 ns (of the injected period for the carry steps) |
| `release.drift_pct` | |free run - 800 MHz| at the held code, from a free-run trial (`held_codes`); the released ring's frequency is not read, and it swings about this offset after a release |
| `release.drift_per_c_pct`, `release.outage_tolerance_c` | the held code's free-run drift per degree, and the temperature change an outage tolerates within the release row's 2 %, counting the held offset alone |
| `release.return_phase_gap_deg` | largest gap between the 16 return phases actually reached, in degrees of the ring |
| `carry.min_pulse_pct` | narrowest buffered pulse across the six carry steps |
| `spur.ref_spur_dbc` | reference sideband at 800 MHz from the 50 MHz component of vtune in lock and the measured Kvco |
| `spur.static_offset_ps`, `spur.ripple_50mhz_uv` | reference minus feedback at zero net charge, and the 50 MHz amplitude of vtune there |

## Cases of the release bench

- Held code: both rings are searched at the far end of the temperature range (125 C for tt and ff, -40 C
  for ss), the target is stored, and the code is tracked at the corner's temperature. The free ring at that
  code gives the drift figure; the same code 20 C away (hotter, or cooler at ss) gives the outage figures.
- Release: the ring, locked at the held code, is released at 20 ns and runs to 50 ns; the case reads pulse widths alone.
- Return: the free ring gets injection back at 5 ns. The 1.6 GHz drive is shifted in 8 steps of 45 degrees,
  each with the ring started both ways, which gives 16 return phases 22.5 degrees apart over one ring
  period; the bench prints the largest gap between the phases it reached.
- Carries: the code steps 15/16, 31/32 and 47/48 both ways at 15 ns with the ring locked, injected halfway
  between the two codes' free runs so that both lie inside the lock range.

## Behavioural swaps

The loop was first closed with a behavioural model of every leaf block (`benches/behavioural/`), and the
blocks were then swapped for their transistor circuits one at a time, in the order below, with the loop run at
tt after each swap (`make loop CORNER=tt BEHAVIOURAL="..."`, naming the cells still behavioural). Runs with a
behavioural cell use Gear's method (see `doc/failures.md`); the whole transistor deck uses the trapezoidal
rule. Power counts what the behavioural models draw from the supply, which is little, so it only grows as
transistor blocks come in. These runs were made at commit 3ab4c3b, before the replica ring.

| transistor cells | lock_err_ps | ring_err_ppm | power_mw | deck minutes |
|---|---|---|---|---|
| none | 7.892 | 25.335 | 4.330 | 7.9 |
| `octant_lf` | 7.627 | 20.360 | 4.330 | 8.1 |
| and `octant_bias` | 8.207 | 25.807 | 4.435 | 10.6 |
| and `octant_cp` | 4.322 | 19.954 | 4.851 | 15.0 |
| and `octant_pfd` | 0.950 | 17.206 | 4.896 | 15.9 |
| and `octant_tspc2` | 2.250 | 17.945 | 5.087 | 19.1 |
| and `octant_c2c` | 2.647 | 26.992 | 9.832 | 15.6 |
| and `octant_div2cml` | 3.477 | 25.355 | 12.459 | 15.7 |
| and `octant_vco` | 5.397 | 21.293 | 17.728 | 16.4 |
| every cell (the whole transistor deck) | see the README | | | |

Deck minutes were taken with up to ten runs sharing eight cores. lock_err_ps in this table is the mean
|error| over cycles 36 to 40, as the bench measured it then.

## Bench time

signoff runs nine benches at once on eight cores (eight before N), so CI's wall time is about the sum of
the runs' minutes over the cores, plus the planted faults after them, and the longest run (the loop bench) bounds it
from below. Minutes below were taken with eight runs sharing eight cores, each run's from the first and
last write in its folder. Seven runs of `.ci/run`, each on a clean clone with an empty HOME:

- A, commit bcd2429: 151.3 minutes (144.2 of benches, 6.4 of faults).
- B, commit 8b2dfda: 82.6 minutes (78.6 of benches, 3.1 of faults), with the decision trials of the ring,
  tracked and release benches and the same figures as A. The benches that did not change ran 27 to 45 %
  shorter in B (bank, loop, carry; the loop's whole deck 21.2 to 23.2 against 34.6 to 40.9 minutes), so
  the machine or its load differed between the two; the decision trials' own share is the trials'
  simulated time, which fell by 20 to 45 % in the ring, tracked and release benches at the three corners
  (`signoff sim` runs of those benches with the decision trials against A's logs, design failures, bench
  time).
- C, commit 1df2f8b: 94 minutes (72.7 of benches, 17.4 of faults), with the ring's flat free run (row
  ring_slope) and the model fault's entry. Tracking from the far end now takes 0 to 4 steps (up to 19 in
  B). The faults run one after the other, so the model fault adds its longest corner (9.4 minutes) and
  the phase's own overhead to the wall time.
- D, commit 4a0f8fc: 39.5 minutes (29.8 of benches, 9.3 of faults), SIGNOFF OPEN, each row's worst figure
  at each corner equal to C's, three of three faults caught. The circuits and benches are C's but for the
  model bench, which no longer runs the replica ring's power (one 10 ns trial of both rings a corner,
  whose figure it never used). Nearly all of the fall from C is the machine: one free-run trial of the
  ring of commit 8628672 at tt ran in 3.7 to 3.9 s on this machine against 9.1 s alone on the machine of
  the earlier stops (design failures, bench time), a factor of about 2.4, and C's 608.6 CPU-minutes over
  D's 253.5 is 2.4. On the machine of A to C the same work would take about as long as C.
- E, commit e3fd95a (the loop of that landing: the pump's bandgap reference and trim, the charge curve, the
  divider bench in the model bench, the Kvco secant's two trials): 41 minutes (25.5 of benches, 15.1 of
  faults), SIGNOFF FAIL only because the pump fault was entered on a row that failed without it (moved to
  peaking in 3b0f5ea; the landing run of 9ef61ff passed in 39.1 minutes). The loop bench's whole deck ran
  6.7 minutes on one thread at tt and ss. The faults phase is longer than D's because the model fault now
  runs the model bench with the charge curve and the divider bench (7.0 to 8.1 minutes a corner).
- F, commit 0b98d96 (the varactor bias held, ff on band 12, the ring's own configuration after the
  chip's): 48 minutes (33 of benches, 14 of faults, 10 s for `signoff/ring.toml`), SIGNOFF OPEN, three of
  three faults caught. Two helpers' ngspice runs shared the eight cores through most of it, so its minutes
  run above E's for the same benches (ring samples 0.5 to 1.2 against 0.4 to 0.9 minutes).
- G, commit ceae2eb (F's circuits and benches; docs and the drawn ring's scripts, which CI does not run):
  48 minutes (34 of benches, 14 of faults), SIGNOFF OPEN for both configurations, the same figures as F,
  three of three faults caught. Two helpers' loop, bank and ring_alone runs (up to four ngspice) shared
  the cores through most of the spec phase, so the loop, model, bank and vco benches ran 1.3 to 2 times
  F's minutes; the faults phase, run with fewer helpers' runs, matches F's.

- H, commit d7143fa (the drawn ring's extraction in every bench that holds the ring, both
  instances): 70 minutes (49 of benches, 19 of faults, SIGNOFF FAIL: the model bench stopped at ff on its
  block noise deck, mended in 7986b66; `signoff/ring.toml`, which `make signoff` did not reach, run by
  hand after it: SIGNOFF PASS). 422.3 CPU-minutes against the budget's 400 and F's 285.5: the benches
  that hold the ring ran 1.3 to 1.7 times F's minutes (ring samples 0.8 to 1.7, tracked 4.3 to 8.1,
  release 14.1 to 16.3, loop 21.5 to 24.8), the others about as in F. The faults run two corners at a
  time, so the model fault takes two model runs (19 minutes). A transient of the ring alone costs the
  same on the extraction as on the schematic (doc/layout.md); where the rest of the rise comes from was
  not found.
- I, commit 06202cf (H with the pending list and a 1 TOhm shunt in the block noise deck's edge
  transient): stopped after 55 minutes, in its spec phase, when the model bench stopped at ff on that
  transient again (mended in dccda46, the edge in a deck of its own). The bank, ring, vco and spur
  benches and the model bench at tt and ss gave H's figures; the loop bench gave them at ss and within
  0.6 ps of lock, 0.6 ppm of ring_lock and 1.5 points of model_settling at tt and ff (tt settling 3.80
  against 5.31 %, ff lock 5.90 against 6.47 ps); why the loop's moved was not looked into.

- J, commit 3028c5d (the bank gate lines shielded and the code drivers trimmed, the gain bench for the
  pump's planted fault, the logic's flow bench, the drawn ring's configuration beside the chip's, the
  shorter runs of the loop, model, tracked and release benches): 45.2 minutes (36.8 of the chip's
  benches, 7.5 of its planted faults, 3.6 of set-up, tests and the ring's build), 295.5 CPU-minutes by
  `/usr/bin/time` of the whole `.ci/run`, SIGNOFF OPEN for the chip with three of three faults caught,
  SIGNOFF PASS for the drawn ring. Minutes a run from each folder's first and last write:

| bench | runs | J: minutes a run | J: CPU-min |
|---|---|---|---|
| `loop` | 3 | 15.4 to 17.5 | 49.0 |
| `model` | 3 | 6.2 to 7.3 | 19.8 |
| `gain` | 3 | 3.2 to 3.8 | 10.4 |
| `spur` | 3 | 1.6 to 2.0 | 5.2 |
| `vco` | 3 | 0.8 | 2.4 |
| `bank` | 3 | 5.6 to 8.1 | 20.1 |
| `ring` | 93 | 0.7 to 1.1 | 75.8 |
| `tracked` | 15 | 2.6 to 4.3 | 49.8 |
| `release` | 3 | 9.2 to 11.4 | 30.2 |
| `carry` | 3 | 1.7 to 2.3 | 5.9 |
| `logic` | 1 | 0.9 | 0.9 |
| `flow` (2 cores) | 1 | 7.0 | about 12 |
| all, with the planted faults and `signoff/ring.toml` | | 45.2 minutes of wall time | 295.5 |

  The faults phase ran 448 s: the pump fault reruns the gain bench (3.2 to 3.8 minutes a corner) where
  it reran the model bench before. A machine 2.7 times slower, as seen here for commit 62d7d98 (60.5
  against 163 minutes), would take about 120 minutes for J; the longest single run, the loop bench, would
  take about 47.

- K, commit 2a3bfca (J's circuits and benches; documents since J): 148 minutes (129 of the chip's
  benches, 17.5 of its planted faults), 1,036 CPU-minutes by `/usr/bin/time` of the whole `.ci/run`,
  SIGNOFF OPEN for the chip with three of three faults caught, SIGNOFF PASS for the drawn ring, every
  figure as in J. The machine ran a ring sample in 2.5 to 4.8 minutes against J's 0.7 to 1.1, so it is
  about 3.3 times slower than J's. CPU-minutes a bench from each folder's first and last write: ring 322
  (93 runs), loop 177 (55.6 to 64.0 minutes a run), tracked 155, release 105, bank 85, model 54, gain 26,
  carry 21, flow 18.5, spur 14, vco 6.5, logic 2.7. Eight runs filled the eight cores from the first
  minutes to the 120th; the faults ran two corners of a bench at a time, so the gain bench under the pump
  fault (8.4 to 9.6 minutes a corner) set the faults phase. One ngspice run of the ring deck holds about
  720 MB.

After K, two changes that leave the figures where they were:

- Every operating point of the ring decks (ring, tracked, bank, release and carry benches) failed
  Newton's first attempt and dynamic gmin stepping's last step, then ended in true gmin stepping. With
  `noopiter` and a 1 TOhm shunt on every node (`gshunt=1e-12`, the size of the gmin that ngspice puts
  across every junction) dynamic stepping completes: 404, 711 and 849 iterations against 731, 812 and
  1,503 at tt, ss and ff (the nominal sessions' search codes 32, 52 and 10). `signoff sim` of the ring
  bench (nominal and samples 1 and 2 at tt, ss and ff), the carry bench at the three corners and the
  tracked bench (samples 1 and 2 at ss) against K: codes and tracking steps equal; free runs within
  0.3 kHz; trim, duty and tracked err within 0.0004 points; spacing within 0.0013 degree but for ff
  without mismatch (-0.017), where spacing_sys moved +0.028 degree (0.350 to 0.378) and lock_ppm -18 ppm;
  carry_skew within 0.21 ps (ff 28.51 to 28.30 ps). Those runs used another build of the drawn ring than K's, and at ff without mismatch builds alone differ by up to 0.035 degree (M, below), so the change's own share of any of these moves is not known. The two tracked sessions at ss took 8.7 and 10.1
  minutes against K's 9.9 and 11.2, with fewer runs sharing the cores, so only part of that is the
  change.
- The gain bench's charge curve runs its 11 edge errors within 55 ps, not all 19: the open and closed
  loop take the curve's slope over the points within 25 ps of its zero, which are the same points.
  `signoff sim` of the gain bench at tt, ss and ff printed every figure as K did (bandwidth, peaking,
  phase margin, Kvco, band); the charge curve took 102 to 118 s of ngspice against K's 195 to 240 s, and
  the bench 6.6 to 7.5 minutes against 8.4 to 9.5, with fewer runs sharing the cores.
- L, commit 032b06b (K with the two changes above): 142.6 minutes (125.8 of the chip's benches, 14.3 of
  its planted faults), 1,011 CPU-minutes of user time, SIGNOFF FAIL for the chip only because the flow
  bench ran past its 20-minute time-out (its GDS after 19 minutes, KLayout's DRC after 20.6), three of
  three faults caught, every other row as in K, SIGNOFF PASS for the drawn ring. CPU-minutes a bench:
  ring 300 (2.2 to 4.8 minutes a run), loop 172 (54.2 to 63.1), tracked 170 (9.2 to 14.5), release 118
  (36.0 to 44.2), bank 70 (20.1 to 27.4), model 56, carry 23, gain 20 (6.4 to 7.2 against K's 8.4 to
  9.6), spur 16, vco 8, logic 3. The model, spur and vco benches, which did not change, ran 1.04 to 1.26 times K's CPU-minutes,
  and the tracked and release benches, which did, 1.10 and 1.12 times, so the machine's speed or load
  differed between the two. The time-outs are now 40 minutes for the flow, 90 for the
  loop and 50 for the bank bench (commit 4e4d365); the flow alone on a clean clone of 4e4d365 took 16.4
  minutes (`signoff sim`). No `.ci/run` of 4e4d365 was run.

- M, commit b78a50c (L with the time-outs of 4e4d365, comments, a test and documents): 136.8 minutes
  (120.0 of the chip's benches, 14.1 of its planted faults, 2.7 of set-up, tests and the ring's build),
  957 CPU-minutes of user time, SIGNOFF OPEN for the chip with three of three faults caught, SIGNOFF PASS
  for the drawn ring with its fault caught. Every figure as in J (the README's table before this check) to its printed digits, or one unit in the last (release_pulse at tt 44.06 against 44.05 %, power 31.73 against 31.72 mW), but for the loop
  bench at ff, whose inputs (band 12, code 10, the fitted vtune) did not change: lock 6.29 against 6.18
  ps, ring_lock 84.5 against 81.3 ppm, model_bandwidth 13.38 against 13.96 %, model_settling 3.92
  against 3.42 %; and the ring decks at ff without mismatch: spacing_sys 0.354 against 0.373 degree,
  carry_skew 28.30 against 28.51 ps. Each build of the drawn ring writes its capacitors in another order
  (Magic's extraction; the same devices in the same order and the same capacitors, four lumped ones
  1e-19 F apart): two `signoff sim` runs of the ring bench at ff without mismatch on one build read
  spacing_sys 0.3428 degree both, against 0.3543 on M's build and 0.378 on the build of the runs after
  K. So a figure at ff moves by up to 0.035 degree (spacing_sys) from build to build with no change to
  the circuit, and the loop's by a few ppm and tenths of a ps, as in I. CPU-minutes a bench from each folder's first and last write, and minutes a run: ring 276 (93 runs,
  2.1 to 4.1), loop 176 (55.6 to 62.9; the whole deck 35.2 to 39.7 minutes), tracked 147 (15 runs, 8.0
  to 12.4), release 98 (30.6 to 36.6), bank 78 (22.5 to 31.9), model 61 (17.8 to 22.8), gain 25 (8.1
  to 8.7), carry 23 (7.2 to 8.4), flow 15 (one run on 2 cores, 15.0), spur 10 (2.8 to 3.8), vco 7 (2.0
  to 2.4), logic 2 (1.8). The last run, the gain bench at ff, ended
  the spec phase at 120.0 minutes; a greedy schedule of these minutes on eight cores in signoff's order
  ends at about 125, and the work over eight cores at 115, so nearly all of the wall time is the work.

  What a run costs on this machine (scratch runs of this stop, doc/failures.md, bench time): a ring-deck
  trial's analysis took 1.85 to 2 times as long with eight runs on the eight cores as alone, and whole
  runs a second grew as 0.050, 0.143, 0.202 and 0.245 for 1, 4, 6 and 8 runs at once: eight runs do about
  five runs' work. Device evaluation of the 659 transistors is three quarters of each trial. So CI's 60
  minutes and 400 CPU-minutes, which J met on its machine, need about 2.4 times less transistor work here
  than M runs, with every row, corner, sample and fault kept: no solver setting tried gave that without
  moving a figure.

- N, commit 7af5c88 (M with the ring injected at 800 MHz for 20 ns and read from 12 ns, spacing_sys's run
  kept at 25 ns from 15, and the chip's configuration run nine benches at a time): 116.4 minutes (105.8
  of the chip's benches, 8.9 of its planted faults, the rest set-up, tests and the ring's build), 864
  CPU-minutes of user time against M's 957, SIGNOFF OPEN for the chip with three of three faults caught
  (logic 8 failures, carry_skew 2748 to 3386 ps, peaking 3.87 dB at ff), SIGNOFF PASS for the drawn ring
  with its fault caught. Figures against M: the spacing's worst 2.208, 1.973 and 2.682 degrees at tt, ss
  and ff against 2.204, 1.974 and 2.636, the duty's 0.860, 1.518 and 2.762 % against 0.858, 1.518 and
  2.762, tracked_spacing 1.722 degrees at tt against 1.711, each as the 12 to 20 ns window of M's own
  waveforms had read (`octant/ring.py`); at ff, from the drawn ring's build (D28), spacing_sys 0.372
  against 0.354 degree, lock 6.08 against 6.29 ps, ring_lock 84.1 against 84.5 ppm, model_settling 3.48
  against 3.92 %, model_bandwidth 13.40 against 13.38 %; every other row's figure as in M. Each planted
  fault's three corners ran at once, so the faults phase took 534 s against M's 847. CPU-minutes a bench
  from each folder's first and last write (nine runs sharing eight cores), and minutes a run: ring 260 (93
  runs, 2.2 to 4.0), loop 171 (54.2 to 62.0; the whole deck 33.9 to 38.7 minutes), tracked 163 (15 runs,
  8.7 to 14.5), release 111 (35.1 to 39.7), bank 80 (23.6 to 31.4), model 60 (18.7 to 21.9), flow 20 (one
  run on 2 cores, 20.4), carry 20 (5.9 to 7.1), gain 15 (4.7 to 5.7), spur 11 (3.4 to 4.4), vco 6 (2.1 to
  2.2), logic 2 (2.0). The shorter injected runs cut about 7 % of the ring bench's simulated time and 4 %
  of the tracked bench's, some 25 CPU-minutes at M's rates, of the 93 by which user time fell from M; the
  rest is not explained by this commit's changes (a ninth run adds contention, not less), so the
  machine's speed or load differed between the two checks as well. 116.4 minutes is still over CI's 60 and near the 120 that CI allows on a machine like this one.

| bench | runs | A: minutes a run | A: CPU-min | B: minutes a run | B: CPU-min | C: minutes a run | C: CPU-min | D: minutes a run | D: CPU-min | E: minutes a run | E: CPU-min | F: minutes a run | F: CPU-min | G: minutes a run | G: CPU-min | budget, CPU-min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `loop` | 3 | 49.4 to 59.8 | 160.0 | 36.6 to 41.5 | 115.8 | 32.2 to 39.6 | 105.6 | 14.5 to 18.7 | 47.7 | 12.3 to 14.8 | 39.5 | 14.5 to 18.0 | 47.7 | 20.1 to 23.3 | 63.8 | 84 |
| `model` | 3 | 13.5 to 17.9 | 45.0 | 14.7 to 18.4 | 48.1 | 8.8 to 11.7 | 31.4 | 4.7 to 5.7 | 15.6 | 6.2 to 7.1 | 19.5 | 6.4 to 7.4 | 20.4 | 12.2 to 13.9 | 38.5 | 24 |
| `model` under the pump fault | 3 | no entry | | no entry | | 8.0 to 9.4 | 25.7 | 4.5 to 4.8 | 14.1 | 7.0 to 8.1 | 22.1 | 6.7 to 7.2 | 20.8 | 6.8 to 7.0 | 20.8 | 24 |
| `spur` | 3 | 5.9 to 7.9 | 19.9 | 1.8 to 2.6 | 6.2 | 2.6 to 3.7 | 8.9 | 1.4 to 1.7 | 4.7 | 1.6 to 2.1 | 5.4 | 2.1 to 2.6 | 6.8 | 1.7 to 2.1 | 5.4 | 15 |
| `vco` | 3 | 1.8 to 2.9 | 6.6 | 2.6 to 3.0 | 8.5 | 1.0 to 1.2 | 3.4 | 0.6 to 0.9 | 2.3 | 0.7 to 0.8 | 2.1 | 0.7 to 0.9 | 2.2 | 1.5 to 1.6 | 4.6 | 6 |
| `bank` | 3 | 21.0 to 31.6 | 74.1 | 16.4 to 19.2 | 54.0 | 13.2 to 20.4 | 49.2 | 5.7 to 6.8 | 19.3 | 4.5 to 5.3 | 14.6 | 5.0 to 7.0 | 17.2 | 7.1 to 10.3 | 27.3 | 18 |
| `ring` | 93 | 2.5 to 4.7 | 311.3 | 1.3 to 2.3 | 155.9 | 1.5 to 2.7 | 187.3 | 0.5 to 1.4 | 70.1 | 0.4 to 0.9 | 53.7 | 0.5 to 1.2 | 73.0 | 0.5 to 1.3 | 68.1 | 84 |
| `tracked` | 15 | 13.7 to 31.3 | 338.5 | 7.0 to 12.9 | 148.8 | 5.2 to 8.1 | 98.7 | 2.1 to 3.4 | 41.4 | 1.6 to 2.9 | 36.1 | 2.6 to 4.2 | 51.4 | 1.6 to 3.0 | 32.3 | 60 |
| `release` | 3 | 44.6 to 58.1 | 151.0 | 20.2 to 26.1 | 67.7 | 21.7 to 26.4 | 70.1 | 7.9 to 10.6 | 26.9 | 7.0 to 8.0 | 22.6 | 10.4 to 12.1 | 33.2 | 6.8 to 7.7 | 21.9 | 36 |
| `carry`, and under its fault | 3 and 3 | 6.5 to 8.8 | 22.3 and the faults' share | 3.7 to 4.7 | 12.3 and the faults' share | 4.2 to 5.4; 3.2 to 3.8 | 14.2 and 10.5 | 1.4 to 2.0; 1.3 to 1.9 | 5.0 and 4.6 | 1.6 to 2.0; 1.4 to 1.6 | 5.5 and 4.5 | 1.9 to 2.2; 1.3 to 1.5 | 6.0 and 4.2 | 1.4 to 1.6; 1.5 to 1.7 | 4.5 and 4.8 | 18 |
| `logic`, and under its fault | 1 and 1 | 3.5 | 3.5 and the faults' share | 1.4 | 1.4 and the faults' share | 2.1; 1.5 | 2.1 and 1.5 | 1.0; 0.8 | 1.0 and 0.8 | 1.0; 1.0 | 1.0 and 1.0 | 1.1; 0.9 | 1.1 and 0.9 | 1.0; 1.0 | 1.0 and 1.0 | 4 |
| the drawn ring's configuration | 3 | not built | | not built | | not built | | not built | | not built |  | 0.17 (ring_alone, schematic) | 0.5 | 0.17 (ring_alone, schematic) | 0.5 | 15 |
| the logic's flow | 1 | not built | | not built | | not built | | not built | | not built |  | not built |  | not built |  | 12 |
| all, with the planted faults | | 151.3 minutes of wall time (6.4 of faults) | 1132 | 82.6 minutes of wall time (3.1 of faults) | 619 | 94 minutes of wall time (17.4 of faults) | 608.6 | 39.5 minutes of wall time (9.3 of faults) | 253.5 | 41 minutes of wall time (15.1 of faults) | 227.6 | 48 minutes of wall time (14 of faults) | 285.5 | 48 minutes of wall time (14 of faults) | 293.9 | 400 |

The logic's flow (bench `flow`, `signoff sim signoff/octant.toml flow` at ce2d0de, 2 cores, the machine
shared): 7.1 minutes of wall time and 12.2 CPU-minutes against its 12, of which the detailed router took
about 3.5 minutes of wall time and the checks after the GDS under one.

In C the ring samples ran 1.5 to 2.7 minutes against 1.3 to 2.3 in B: each stage's load now has two
more device instances (the fixed PMOS share and its switch); how much of the rise is the devices and how
much the load on the cores was not separated. signoff starts the runs in the order of the rows, the
specification's first, so the 93 ring samples are dispatched before the release and tracked benches,
which then start about 47 minutes in and end the spec phase (release 21.7 to 26.4 minutes a run).

The budget holds every row, corner, sample and planted fault within 400 CPU-minutes, about 60 minutes of
CI's clock, with room for the drawn ring's configuration and the logic's flow. The budgets were set on
the machine of A to C; D is within every one of them but the bank bench's (19.3 against 18), and within
the whole by 146 CPU-minutes, because this machine runs a trial 2.4 times as fast. On the machine of A
to C the 400 still does not close: C's 608.6 is the figure there. Every free-run trial of the
ring benches costs about 1 s a simulated ns on that machine (0.4 s here), 2.2 times as much with the replica ring, and that cost follows the
device count and the Newton iterations a point, not the number of points: a larger maximum step saved
nothing, nor did nodesets at the operating point; a looser truncation tolerance cut the iterations but
moved the figures (design failures, bench time). The
flat free run (review D8) cut the tracking from the far end from 11 to 19 steps to 0 to 4, and the
tracked bench from 148.8 to 98.7 CPU-minutes (B to C); the release bench did not fall, because its 16
return cases of 50 ns each and the release case (70 ns) are most of it, and tracking was a few minutes
of its 20. The loop bench, the longest single run, took 14.5 to 18.7 minutes a corner in D (the whole
deck 9.3 to 12.1 minutes on one thread, two pump-off runs at each corner before it).
