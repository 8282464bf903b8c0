# Loop model and noise estimate

The loop model (`octant/model.py`) gives the bandwidth, the phase-step response and the phase noise at
800 MHz from the loop's parameters, which come from the block benches at the corner. The noise sources
behind the jitter figure come from short ngspice runs at the lock point (`octant/noise.py`). Every phase
noise and jitter figure here is an estimate from simulated device noise: ngspice has no periodic noise
analysis and its devices are silent in transient.

## Loop model

`LoopParameters` holds Icp, Kvco, R, C1, C2, N = 32, f_ref = 50 MHz, the PFD's reset overlap and the
pump's static offset. `LoopParameters.from_pump(figures, kvco)` takes the pump bench's dictionary (`icp_a`,
`r_ohm`, `c1_f`, `c2_f`, `c_vtune_f`, `reset_delay_s`, `offset_s`) and adds the varactors' capacitance on
vtune to C2. No value of the filter or pump is written into the model.

In the s-domain each block is a function:

- PFD and pump: Icp / 2 pi amperes per radian of reference phase.
- Filter: Z(s) = 1 / (s C2 + 1 / (R + 1 / (s C1))).
- Oscillator: 2 pi Kvco / s. Divider: 1 / N.
- Open loop L(s) = Icp Z(s) Kvco / (N s). Closed loop, reference phase to oscillator phase, N L / (1 + L).
  Divided by N, it moves every output edge by its share of a reference edge's displacement.
- Bandwidth is the first frequency where |L / (1 + L)| falls to 1 / sqrt(2). Phase margin is
  atan(wc R C1) - atan(wc R C1 C2 / (C1 + C2)) at the unity-gain frequency wc. Peaking is the largest
  |L / (1 + L)| in dB.

The sampled model (`step_errors`) follows the loop trace's convention: the edge error is the reference edge
minus the feedback edge, negative while the reference leads, and the first error equals the step. The state
is the C1 voltage, vtune, the feedback edge's advance in seconds and a constant start frequency error. The
advance grows at Kvco vtune / (N f_ref) plus that error. Each cycle the pump drives its charge into C2 as a
pulse of |e - offset| from the edge: Icp (offset - e), or, where the loop carries a measured charge curve
Q(e) (below), Q(e - offset + zero), the curve moved so that its zero falls at the offset. The state is
carried to the next edge by the matrix exponential of the filter and oscillator, so nothing is
approximated between edges. `settling_time` is the last exit from +/-10 % of the step around zero error,
interpolated between cycles, and raises when the last cycle is still outside. `fit_loop_gain` scales Icp
Kvco (Icp and the charge curve together) to fit a measured sequence by least squares over the cycles.
The static offset and the start frequency error are fitted beside it by default, because the whole deck
starts from a pump-off run whose period is only trimmed to 2e-4. `compare` returns `bw_err_pct` (model
bandwidth against the bandwidth of the fitted loop) and `settle_err_pct` (the model's settling against the
measured sequence's), with the figures behind them.

### Fit to the development traces

We fitted the three whole-deck traces of an earlier development run of the loop bench on the previous
circuits (`make loop`, tt, ss and ff, lock errors 9.5, 18.3 and 12.7 ps; R 25 kohm, C1 15 pF, C2 1.5 pF,
Icp about 200 uA, Kvco 78.3, 80.7 and 63.4 MHz/V from that run). The sign convention matches: every
trace starts at -198 to -199 ps for the reference placed 200 ps ahead, and the fit refuses a sequence of the
other sign. The varactors' capacitance on vtune is not measured yet (the pump bench will give `c_vtune_f`),
so we show C2 as the filter alone and with 1 pF added.

| C2 | corner | model bandwidth | fitted bandwidth | bw_err_pct | model settling | measured settling | settle_err_pct | fitted gain | rms residual |
|---|---|---|---|---|---|---|---|---|---|
| 1.5 pF | tt | 2.80 MHz | 2.42 MHz | 15.5 | 495 ns | 360 ns | 37.6 | 0.855 | 7.3 ps |
| 1.5 pF | ss | 2.88 MHz | 1.66 MHz | 73.7 | 480 ns | 461 ns | 4.0 | 0.548 | 9.5 ps |
| 1.5 pF | ff | 2.30 MHz | 1.84 MHz | 25.4 | 611 ns | 491 ns | 24.4 | 0.783 | 4.7 ps |
| 2.5 pF | tt | 2.59 MHz | 2.76 MHz | 6.1 | 509 ns | 360 ns | 41.3 | 1.085 | 3.2 ps |
| 2.5 pF | ss | 2.65 MHz | 2.09 MHz | 27.2 | 495 ns | 461 ns | 7.2 | 0.740 | 4.4 ps |
| 2.5 pF | ff | 2.19 MHz | 2.18 MHz | 0.4 | 621 ns | 491 ns | 26.4 | 0.995 | 1.8 ps |

With 1 pF on vtune the residual halves; the varactors put 270 um2 of gate on vtune, which is about 1 pF
near the middle of their C-V curve. The fitted gain at ss
is 0.74 of the nominal Icp Kvco, as expected where the pump current follows a high res_high_po at low
supply, so the ss bandwidth error should shrink once Icp, R and C come from the pump bench at ss. Every fit
wants a static error of -15 to -30 ps, which the transistor traces approach at cycles 36 to 40 (-6 to
-18 ps) and which the pump bench's offset (+2.8 ps at ff) does not explain. The settling errors come from the
overshoot. The model with its nominal values peaks at 42 ps (C2 1.5 pF) or 60 ps (C2 2.5 pF) in cycle 14 or
15 and decays slowly through the 20 ps band, while the transistor loop peaks at 28 ps in cycle 16 and then
undershoots to -13 ps. The fitted offset and start frequency error absorb much of that difference, so a
fitted gain is only as good as those two nuisances. Both rows stay pending until the model runs
on the block benches' figures at each corner. These fits are made by a scratch script outside the project
from `octant.model.compare`.

## Noise sources

Each source is a `NoiseSource` at its point in the loop, a power law h0 + h1/f + h2/f^2 + h3/f^3 or a table.
`phase_noise_by_source` applies its transfer to the output's edge time and gives the single-sideband phase
noise at 800 MHz. `integrated_jitter_s` integrates 2 x 10^(L/10) from 10 kHz to 100 MHz, with L interpolated
in dB against log f.

| point | sources | transfer to the output edge |
|---|---|---|
| reference | reference input, feedback divider | L / (1 + L) |
| pump | pump current into the filter | Z Kvco / (N f_ref s) / (1 + L) |
| resistor | 4 k T R in series with R | C2 divider of the filter, Kvco / (N f_ref s), 1 / (1 + L) |
| oscillator | LC oscillator, CML divider | 1 / (1 + L) |
| output | ring, phase buffer | 1 |

The CML divider sits at the oscillator's point because the loop corrects its edges through the feedback
divider as it corrects the oscillator's.

### Oscillator

One transient (`benches/oscillator.sp`) runs the oscillator free at its lock vtune, loaded by the CML
divider, and puts 32 charge kicks of 40 fC into the tank (about 1 % of its charge swing). The kicks are 13
cycles and 1/32 of a cycle apart, so the amplitude settles between them and they walk once around the
cycle. The phase shift of each kick is the difference of straight-line fits to the tank's zero crossings
in the 4 ns before and from 3 to 7.6 ns after, both taken at the kick (`phase_shift`). At tt the impulse
sensitivity is close to a cosine of 2.9e11 rad/C peak, which is 1 / q_max for the 3.3 pF differential
tank at 1.07 V. Kicks of 20, 40 and 80 fC gave an rms of 2.161e11, 2.160e11 and 2.169e11 rad/C and a mean
of -5.5e10, -5.8e10 and -6.3e10 rad/C (scratch runs at tt).

The same deck then holds the tank at 12 points of one cycle: tp and tn from ideal sources whose currents
are sensed, and the nodes coupled to the tank through MIM (NMOS gates, varactor gates, bank nodes, divider
clock inputs) at their voltages of that instant through 1 GH, which holds the bias point and leaves the
node free at every analysed frequency. `.noise` reads the differential noise current into the tank: at
1.6 GHz with the coil, and from 10 kHz to 10 MHz without it, fitted as white plus flicker. An ac run with a
current into the tail gives the sign of the low-frequency share at each point. The white noise at the
carrier enters as the mean of h(x)^2 S(x); the low-frequency noise, almost all of it the tail mirror's and
the bias generator's, enters as the square of the mean of h(x) sign(x) sqrt(S(x)). Taken without the sign
it would be 16 dB higher at 1 MHz, because the tail's share into the tank changes sign in step with the
voltage while the sensitivity is largest at the crossings.

### Other sources

- Pump (`benches/pump_noise.sp`): the pump drives the filter only in the reset overlap, a share
  d = overlap x f_ref of each cycle; the rest of the time both sources dump into the replica node, which the
  amplifier holds at the output. So its gates are taken in that idle state, output at the lock vtune. A
  copy in the overlap (both sources into the held output, its current sensed) has its UP gate and bias
  line copying the idle pump's, noise included; a second copy has them through a 10 kH and 1 mF filter,
  which keeps their dc and drops their noise. `.noise` of the output current from 10 kHz to 100 MHz: the
  quiet copy gives the sources' own noise, the noisy copy less the quiet one what the gates carry (the
  amplifier's loop, with its answer to every source it sees in the idle state, through the UP gate; the
  bias line through the DN gate). The floor of the sources' own noise is the white part; their flicker
  above that floor and what the gates carry, a few tens of MHz wide at most against 1 / (d T) of 5 to
  8 GHz, are the slow part. A white density S_w switched on for d T each cycle gives a charge of variance
  (S_w / 2) d T, independent from cycle to cycle, so d S_w into the filter; a slow noise is sampled by the
  window, q = d T i_n(k T), so d^2 S(f). Before (up to 465b942) the pump was taken with both sources into
  the output, where the amplifier copies the tenth-size replica branch onto the UP source ten times over,
  and its whole density was scaled by d.
- Loop resistor: 4 k T R at the corner's temperature, R from the pump bench.
- Reference input: the reference's 200 ohm and the PFD's input at its switching level, noise voltage over the
  slew of a 100 ps edge through 200 ohm.
- CML divider: the slave latch held at its crossing (master outputs at their common mode, clock nodes at
  their voltages at the output's crossing), output noise voltage over the output's slew.
- Ring: the second cell's outputs held at the common mode, so the third cell sits at its crossing; its
  output noise over its slew, times the square root of four cells between injections.
- Phase buffer (`octant_c2c`, 20 fF): inputs at the ring's common mode, output noise referred back to the
  input by the gain at 800 MHz, over the ring's slew. Taken at the output, the gain of the inverters held at
  their threshold would count their own low-frequency noise many times over. The feedback divider's input
  buffer is the same cell, and one of its edges in 16 makes a feedback edge.
- Slews, crossings and common modes come from the injected ring of the ring bench (`trials.RingRun`),
  24 ns (slews over its last 8 ns), with the CML divider driven as there.

Every run keeps `.noise` on the default solver (KLU only in the transient) with one thread.

### Results

Runs: `signoff sim signoff/octant.toml model --corner tt --samples 0` at commit 07300ea, then ss and ff
the same way, schematics without mismatch. At tt the operating point is band 7, vtune 0.8653 V, ring code
32, Kvco 78.35 MHz/V, with the pump bench's Icp 201.5 uA, R 25.00 kohm, C1 15.18 pF, C2 1.50 pF and 1.36 pF
of varactor, and a reset overlap of 157 ps (d = 0.00786). Model bandwidth 2.522 MHz. The noise part took
71 s on one thread.

| source | phase noise at 1 MHz, 800 MHz | jitter, 10 kHz to 100 MHz |
|---|---|---|
| oscillator | -121.4 dBc/Hz | 0.35 ps |
| ring | -140.3 dBc/Hz | 0.27 ps |
| phase buffer | -142.1 dBc/Hz | 0.22 ps |
| pump | -126.0 dBc/Hz | 0.20 ps |
| feedback divider | -127.3 dBc/Hz | 0.17 ps |
| loop resistor | -128.8 dBc/Hz | 0.14 ps |
| CML divider | -157.8 dBc/Hz | 0.05 ps |
| reference input | -151.2 dBc/Hz | 0.01 ps |
| total | -118.8 dBc/Hz | 0.58 ps |

The free-running oscillator comes to -113.6 dBc/Hz at 1 MHz from 1.6 GHz. The per-edge jitter is 0.54 ps
for the ring (four cells), 0.44 ps for the phase buffer, 0.09 ps for the CML divider and 0.03 ps at the
reference input.

The pump at tt: in the overlap at the idle state's bias, the sources' own noise has a floor of
1.34e-22 A^2/Hz (the white part) and rises with their flicker to 3.2e-22 at 1 MHz and 9.5e-21 at 10 kHz.
What the idle gates carry adds 3.0e-22 at 1 MHz and 8.6e-21 at 10 kHz, with a second rise to 5.5e-22 at 25
to 40 MHz, where the amplifier's loop ends (in the idle state it carries the main sources beside the replica
branch, eleven times the overlap's current; not probed further). Into the
filter the white part gives d x 1.34e-22 = 1.05e-24 A^2/Hz and the slow part d^2 S(f), 1.1e-24 at 10 kHz and
3e-26 at 1 MHz, so the white part sets the pump's share above a few tens of kHz.

Before and after, model bench at each corner: before at 465b942 (both sources into the output, the whole
density scaled by d), after at 07300ea; every other source's jitter reads the same to the last digit.

| corner | d | jitter before | of it the pump | jitter after | of it the pump | pump's white floor |
|---|---|---|---|---|---|---|
| tt | 0.00786 | 1.539 ps | 1.439 ps | 0.583 ps | 0.204 ps | 1.34e-22 A^2/Hz |
| ss | 0.00982 | 1.954 ps | 1.875 ps | 0.612 ps | 0.271 ps | 1.29e-22 A^2/Hz |
| ff | 0.00593 | 1.170 ps | 1.058 ps | 0.520 ps | 0.141 ps | 1.40e-22 A^2/Hz |

The plots `doc/plots/phase_noise_tt.png`, `phase_noise_ss.png` and `phase_noise_ff.png` are drawn from the
`phase_noise.csv` of the model bench on the loop filter of commit e3fd95a (R 18.5 kohm, C1 16.5 pF,
C2 0.1 pF; `signoff sim signoff/octant.toml model --corner C` on that tree before its commit; jitter
0.541, 0.570 and 0.471 ps at tt, ss and ff); the table above is from the runs at 07300ea. `python3 -m octant.plot_noise RUN_FOLDER` (or
`make noise-plots RUN=RUN_FOLDER`) draws every corner it finds in a run folder into `doc/plots/`, each
titled with its bench, corner, commit and run; `make model CORNER=...` runs the bench and draws its plot.

### The loop for the margin: margin, start state and the model's gap

Runs: `signoff sim signoff/octant.toml loop` and `model` at tt, ss and ff on the working tree that became
commit e3fd95a (tt and ss; ff with the pump's two-unit step on band 11, as committed). The model takes the
pump's slope at lock as Icp, Kvco from the secant over +/-0.04 V at the lock point, and the deck's measured
filter state at the step (C1 and vtune less their lock values) as its start.

| figure | tt | ss | ff |
|---|---|---|---|
| band, pump trim, Kvco at the lock point | 7, 0, 83.5 MHz/V | 3, 1, 80.8 MHz/V | 11, 2, 70.3 MHz/V |
| Icp, static offset | 201.3 uA, 0.29 ps | 189.5 uA, -0.31 ps | 309.8 uA, -0.14 ps |
| bandwidth, phase margin, peaking (model) | 2.428 MHz, 57.7 deg, 2.07 dB | 2.595 MHz, 58.3 deg, 1.63 dB | 2.629 MHz, 54.0 deg, 2.54 dB |
| start: C1, vtune from lock | -3.6 mV, +12.2 mV | -0.9 mV, +12.9 mV | -0.2 mV, +14.1 mV |
| fitted gain, bw_transistor | 1.010, 2.452 MHz | 0.853, 2.230 MHz | 0.837, 2.254 MHz |
| settle_err_pct (row 20 %) | 2.8 % | 26.9 % | 8.7 % |
| lock_err, ring_err | 9.5 ps, 17.7 ppm | 18.9 ps, 58.0 ppm | 9.6 ps, 68.3 ppm |

At tt the model with the start state and the charge curve follows the deck (gain 1.01, 2.8 %): the gap of
1.141 that the review found was the deck's start (the pump's enable 5 ns before the step lifts vtune by
12 to 14 mV, and C1 sits a few mV off lock) and Kvco (the quadratic fit read 80.4 against the secant's 83.5
MHz/V), not the loop. At ss and ff the deck answers at 0.84 to 0.85 of the model's gain; the cause is not
found (`doc/failures.md`, loop design for the margin), and it leaves model_settling at ss and the model's
bandwidth at ff (1 % over, with the step that holds ring_lock there) in `signoff/pending`.
Part of the ss gap has a shape: the oscillator answers a vtune step with about 0.85 of its settled Kvco
at once and the rest over about 90 ns at ss, and a model with that lag fits the ss deck within 0.95 ps
rms at a gain of 0.91 (design failures, loop design for the margin). The cause was the varactor bias,
which followed vtune; it is now held (a pull-up four times as strong, 123 uA at tt). The loop and model runs on it (`signoff sim` at
tt, ss and ff on branch vbias) read:

| figure | tt | ss | ff |
|---|---|---|---|
| band, Kvco at the lock point | 7, 83.4 MHz/V | 3, 80.7 MHz/V | 12, 79.3 MHz/V |
| bandwidth, phase margin, peaking (model) | 2.426 MHz, 57.6 deg, 2.07 dB | 2.591 MHz, 58.1 deg, 1.65 dB | 2.430 MHz, 55.0 deg, 2.55 dB |
| fitted gain, bw_transistor | 1.029, 2.491 MHz | 0.913, 2.378 MHz | 0.876, 2.170 MHz |
| bw_err, settle_err (rows 20 %) | 2.6 %, 2.6 % | 9.0 %, 28.7 % | 12.0 %, 0.5 % |
| lock_err, ring_err | 7.8 ps, 18.6 ppm | 14.4 ps, 36.5 ppm | 4.2 ps, 73.5 ppm |

The rest of the ss gap is the pump's charge in the deck, about 2 fC a cycle over its charge curve after
the step's first cycles, fading over about 500 ns; model_settling at ss stays in `signoff/pending`.

### The model bench and the loop bench

The `model` bench (`python3 -m octant.loop --model`, `make model CORNER=...`) runs the band search and
tuning fit, the ring search with the replica beside it, the pump, PFD, filter and varactor measurements of
`octant/pump.py`, fits the model to them, runs the noise functions at that operating point, and closes the
logic around the plant with that corner's trials and loop (`octant.logic.lock_times`). The `loop` bench
runs the same block measurements, then the whole deck, and compares the model's response to the 200 ps
step with the deck's (`model.compare`). Runs: `signoff sim signoff/octant.toml model` and `loop` at each
corner on commit 4eb7cbd, schematics without mismatch. Every jitter figure is an estimate from simulated
device noise, with the reference taken as noiseless.

| figure | tt | ss | ff |
|---|---|---|---|
| Icp, UP/DN within | 201.5 uA, 2.85 % | 159.7 uA, 3.71 % | 253.2 uA, 1.71 % |
| R, C1, C2 and the varactors on vtune | 25.0 k, 15.18 p, 1.50 p + 1.36 p | 29.9 k, 17.06 p, 1.69 p + 1.44 p | 21.0 k, 13.41 p, 1.33 p + 1.46 p |
| Kvco (band trials' fit) | 78.3 MHz/V | 80.7 MHz/V | 63.4 MHz/V |
| bandwidth (`bw_mhz`, row 1.4 to 2.6 MHz) | 2.521 MHz | 2.299 MHz | 2.332 MHz |
| peaking, phase margin | 2.78 dB, 44.9 deg | 2.93 dB, 43.0 deg | 3.19 dB |
| jitter (`jitter_ps`, row 2 ps), model bench at 07300ea | 0.583 ps | 0.612 ps | 0.520 ps |
| of it the pump, at 07300ea (at 4eb7cbd, both sources into the output: 1.438, 1.875, 1.058 ps) | 0.204 ps | 0.271 ps | 0.141 ps |
| lock from power-up, relock (logic on the plant) | 27.34 us, 4.27 us | 27.34 us, 4.29 us | 27.34 us, 4.27 us |
| bandwidth fitted to the whole deck, model error (`bw_err_pct`) | 2.776 MHz, 9.2 % | 2.116 MHz, 8.7 % | 2.336 MHz, 0.2 % |
| settling, model and deck, error (`settle_err_pct`, row 20 %) | 519.8 and 405.6 ns, 28.1 % | 550.4 and 531.0 ns, 3.7 % | 581.3 and 510.2 ns, 13.9 % |
| model bench minutes, eight runs sharing eight cores | 13.8 | 13.4 | 16.4 |

At tt the deck settles faster than the model: the gain fitted to its response is 1.141 of the model's. A
local secant of the tuning curve at the lock point reads 80.5 to 83.0 MHz/V (scratch band trials at tt),
3 to 6 % above the fit's 78.3 MHz/V, so Kvco explains only part of it. The pump's UP source delivers more
than its measured current in one-sided pulses (review P1); in the step's pulses it is 1 to 4 % above
Icp, and near lock the charge grows 2 to 7 % faster than Icp times the error (the pump's charge a cycle,
below).

With the pump's reference resistor at half width (`tests/faults/half_width_pump_reference.patch`) the
model bench at tt reads Icp 99.4 uA and a bandwidth of 1.437 MHz.

### The pump's charge a cycle

The loop does not get Icp times the edge error each cycle. `pump.charge_curve` (`benches/charge.sp`) drives
the pump from the PFD as in the loop, the feedback edge from the last TSPC stage, the output held at the
corner's locked vtune, and reads the net charge into vtune over one reference cycle. Each run of its one
ngspice session puts a pair of edges at the static offset, then a reference period later one pair at the
edge error under test, so both sources are on for the reset overlap and one of them for the error beyond
it, from the idle state of lock. The errors are 0, +/-5, 10, 20, 35, 55, 80, 120, 170 and 250 ps; the
charge is read from 2 ns before to 8 ns after the edge, plus the idle current over the rest of the period.
`pump.charge_figures` gives the curve's zero, its slope -dQ/de over the points within 25 ps of the zero (the
PFD and pump's small-signal gain), and the mean current of the widest pulse each way.

`block_parameters` gives the curve to the model (`LoopParameters(charge=ChargeCurve(...))`). The step
response takes each cycle's charge from the curve, moved so that its zero falls at the static offset. The
linear model's Icp is the curve's slope: narrow pulses inside the reset overlap give more charge than the
pump's current, and the bandwidth is a small-signal figure; the fitted gain scales Icp and the curve
together. The curve runs in the model bench too, so its `bw_mhz` rises with the slope.

Runs: loop bench at tt, ss and ff on commit c14f4ef; the loop bench at tt on commit 465b942 for the
figures before.

| figure | tt | ss | ff |
|---|---|---|---|
| Icp (pump bench), static offset | 201.5 uA, 0.82 ps | 159.7 uA, 1.06 ps | 253.2 uA, 1.35 ps |
| charge at -250 and +250 ps | 52.49 and -50.20 fC | 41.40 and -40.10 fC | 63.52 and -62.92 fC |
| UP and DN over the widest pulses | 209.7 and 201.1 uA (+4.1, -0.2 %) | 165.6 and 160.4 uA (+3.7, +0.4 %) | 255.7 and 250.1 uA (+1.0, -1.2 %) |
| slope about the zero, against Icp | 215.2 uA, 1.068 | 170.3 uA, 1.066 | 258.5 uA, 1.021 |
| the curve's zero | -0.19 ps | -0.65 ps | -1.19 ps |
| ngspice time of the curve, one thread | 84 s | 72 s | 87 s |
| model bandwidth, Icp and slope | 2.522, 2.647 MHz | 2.299, 2.404 MHz | 2.332, 2.370 MHz |
| fitted gain, before and with the curve | 1.130, 1.080 | 0.891, 0.854 | 0.975, 0.969 |
| `bw_transistor_mhz`, before and with | 2.758, 2.800 | 2.116, 2.151 | 2.286, 2.313 |
| `bw_err_pct`, before and with | 8.6, 5.5 | 8.5, 11.7 | 2.0, 2.5 |
| `settle_err_pct`, before and with (row 20 %) | 29.0, 24.5 | 3.7, 0.6 | 11.0, 10.5 |

The ss and ff figures before are the present model on the same runs' traces and printed block figures (a
scratch script on `octant.model.compare`); tt's are the loop bench's at 465b942. In the step's pulses, up to 250 ps
from lock, UP is at most 4 % above Icp, not the 26 to 30 % of a 2 ns one-sided pulse (review P1), so the
curve moves the fitted gain by about the slope's share.

What is left at tt points to the deck's start. Before the step vtune sits 7.6, 9.5 and 10.4 mV above its
value in lock (cycles 36 to 40) at tt, ss and ff, while the feedback period before the step reads the
oscillator 249 ppm fast, 109 ppm slow and 185 ppm fast: the deck's filter is not at its lock state at the
step, and the oscillator's frequency at a given vtune moves during the run (compare the varactor bias in
the design failures, LC oscillator). The model with the curve, no gain fitted, and a fitted start state
(C1 and vtune from their lock values) settles 1.8, 5.3 and 2.7 % off the deck at tt, ss and ff. C1 comes
out 9.8, 3.9 and 9.1 mV below lock; vtune 3.9 mV above, 3.8 mV below (the deck reads 9.5 mV above) and
5.8 mV above. Its rms residual is 2.84, 4.90 and 4.92 ps against the gain fit's 4.11, 1.36 and 2.81 ps, so
a start state of the filter explains tt, not ss and ff. The loop bench saves vtune but not C1's node, so
the deck's start is not measured in the bench. These start fits are scratch scripts on `octant.model`
internals, not a bench.

### Interfaces

| function | returns |
|---|---|
| `model.LoopParameters.from_pump(pump, kvco_hz_per_v, n=32, f_ref=50e6)` | the loop's parameters from the pump bench's dictionary |
| `model.bandwidth_hz(p)`, `model.peaking_db(p)`, `model.phase_margin_deg(p)` | closed-loop -3 dB frequency, peaking, phase margin |
| `model.ChargeCurve(errors_s, charges_c)` | the pump's charge a cycle against the edge error, for `LoopParameters(charge=...)`; raises on a curve that is not falling through zero or not finite |
| `pump.charge_curve(corner, vtune, offset_s=0.0, icp_a=None)` | runs `benches/charge.sp`: `errors_s`, `charges_c`, and with `icp_a` the figures of `pump.charge_figures` (`zero_s`, `slope_a`, `slope_ratio`, `up_wide_a`, `dn_wide_a`); writes `charge_curve.csv` into the run folder |
| `model.step_errors(p, step_s, cycles, frequency_error=0.0)` | edge errors after a reference step, the loop trace's sign (step_s = -200e-12 for the loop bench) |
| `model.settling_time(errors, step_s, period, final_s=0.0)` | last exit from +/-10 % of the step |
| `model.fit_loop_gain(p, errors, step_s)` | `scale`, `offset_s`, `frequency_error`, `rms_residual_s` |
| `model.compare(p, errors, step_s)` | `bw_err_pct`, `settle_err_pct`, both bandwidths and settling times, the fit |
| `model.phase_noise_by_source(p, sources, f)` | dBc/Hz at 800 MHz for each source and `total` |
| `model.integrated_jitter_s(f, ssb_dbc_hz, f_low=1e4, f_high=1e8, f_carrier=800e6)` | rms jitter in seconds |
| `noise.estimate(corner, p, band, vtune, ring_code)` | runs every noise source at the corner, writes `phase_noise.csv` into its run folder, returns `jitter_ps`, `bw_mhz`, the sources and the figures behind them |

### Limits

- Cyclostationary noise is taken at 12 held points of the cycle, and the low-frequency share is signed by
  the tail's transfer alone. That share is the residue of a near cancellation: moving the kicks' phase
  reference by 2 ps (0.3 % of a cycle, the kick centre corrected between 89c57db and 4409d0b) moved the
  free-running figure at tt from -112.5 to -113.6 dBc/Hz, and the kick size moves the sensitivity's mean
  by 15 %, so the oscillator's low-frequency part is good to a few dB. The cross-coupled devices' own flicker, well under 1 % of the low-frequency
  noise power at tt, is signed the same way.
- Edge jitter is a linear estimate: noise voltage at a held crossing over the slew of a running edge. The
  phase buffer's gain at its held point moves from 1.7 to 34 across the corners, and its jitter from 0.31 to
  0.53 ps per edge, so its figure is the least certain.
- The four TSPC stages of the feedback divider are not simulated. Their jitter enters at the reference
  point, like the feedback buffer's, which contributes 0.15 ps.
- The pump's table is held at its end values outside 10 kHz to 100 MHz.
- The pump's slow part is taken as sampled without folding. What the gates carry above f_ref / 2 (25 MHz)
  folds back into the band: 7 to 8 % of the white part's density at tt, ss and ff, not counted. In the overlap its
  gates are ideal copies of the idle state's; the disturbance that the switching puts on them is the
  pump's pulse charge, not noise.
- The injected ring is taken to follow the CML divider's edges at every offset, and its own noise is added
  at the output without the injection's filtering, which overstates it.
