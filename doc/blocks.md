# Blocks and ports

Every block is one subcircuit in `blocks/`, on kit devices (sky130_fd_pr nfet_01v8, pfet_01v8,
cap_mim_m3_1, res_high_po). The levels above the leaf blocks (`octant_fbdiv`, `octant_ringdiv`,
`octant_pll`, `octant_top`) are in `blocks/octant_top.spice`, and the coil's pi model is in
`blocks/coil.spice`.

## Conventions

- Supply `vdd` (1.71 to 1.89 V) and ground `vss`. Logic inputs swing from `vss` to `vdd`.
- Buses are written out most significant bit first: `band3 band2 band1 band0`, `rcode5 ... rcode0`.
- A port named `ib` (or `ib_*` at the bias generator) carries a 20 uA bias current that `octant_bias`
  sources into the block. The block sinks it in its own diode-connected nfet_01v8 and mirrors it.
- `ib_cp` follows vdd / R of a res_high_po, so Icp R of the pump and the loop resistor stays flat, and steps
  up with the band code through `icp_trim1 icp_trim0` (pump trim, below).
- CML signals (VCO divider outputs, ring outputs) sit high near `vdd` and swing 0.35 to 0.5 V single-ended.
- Device lines give junction areas and perimeters (ad, as, pd, ps), and `mult` equal to `m` where a device
  is repeated, so the kit's mismatch model sees the whole area.
- Wire loads that a layout would add are estimated as plain capacitors, each with a comment.

## Ports

| cell | ports | function |
|---|---|---|
| `octant_bias` | `vdd vss pd vmid ib_cp ib_vco ib_div ib_ring ib_buf0 ... ib_buf9 ib_rep ib_repload ib_repdiv icp_trim1 icp_trim0` | bias currents (20 uA each, off while `pd` is high), `vmid` = vdd/2; `ib_cp` steps up by about 14 % for each unit of `icp_trim` (logic levels) |
| `octant_pfd` | `ref fb up upb dn dnb vdd vss` | tri-state PFD, `up` high while `ref` leads |
| `octant_cp` | `up upb dn dnb cp_en out ib vdd vss` | Icp = 200 uA; `up` raises `out`; `cp_en` low steers both sources off |
| `octant_lf` | `out vt_force vmid vss` | R in series with C1, C2 across; `vt_force` high ties `out` to `vmid` |
| `octant_vco` | `tp tn vtune band3 band2 band1 band0 vmid ib vdd vss` | 1.6 GHz LC core; tank at `tp tn`; higher `vtune` raises the frequency; a higher band code switches in more capacitance (lower frequency) |
| `octant_coil` | `tp tn vss` | pi model of the 3 nH differential coil, Q = `{coil_q}` at 1.6 GHz |
| `octant_div2cml` | `inp inn outp outn ib vdd vss` | CML divide-by-2, tank (1.6 GHz) to 800 MHz CML |
| `octant_c2c` | `inp inn out ib vdd vss` | CML to CMOS buffer, drives 20 fF; `out` follows `inp` - `inn` |
| `octant_tspc2` | `clk rstb q qb vdd vss` | TSPC divide-by-2, rising-edge; `rstb` low holds `q` low |
| `octant_ring` | `injp injn inj_en rcode5 ... rcode0 o1p o1n o2p o2n o3p o3n o4p o4n ib vdd vss` | four-stage CML ring, injected at stage 1; `o(k+1)` lags `o(k)` by 45 degrees; a higher `rcode` raises the free-run frequency; injection ramps on and off over about 30 ring periods after an `inj_en` edge |

The levels above, in `blocks/octant_top.spice`:

| cell | ports | contents |
|---|---|---|
| `octant_top` | `vdd vss ref ph0 ... ph7 clk_ring rep_ring fb100 band3 ... band0 rcode5 ... rcode0 rcode_rep5 ... rcode_rep0 inj_en cp_en vt_force pd div_rstb vtune icp_trim1 icp_trim0` | the chip: `octant_core` and `octant_tracker`; `div_rstb` low resets the feedback divider alone (the logic's realignment), `pd` high resets every divider |
| `octant_core` | the same less the replica's ports, plus `rstb ib_rep ib_repload ib_repdiv`, with `icp_trim1 icp_trim0` last | bias, PLL, main ring, phase buffers and ring divider; the whole-loop deck runs it alone |
| `octant_tracker` | `rcode_rep5 ... rcode_rep0 rep_ring rstb ib_rep ib_repload ib_repdiv vdd vss` | the replica ring, never injected, with the c2c input stage twice on each output pair (`octant_ringload`) and its own divider giving `rep_ring` |
| `octant_pll` | `ref vtune band3 ... band0 cp_en vt_force rstb div_rstb vmid ib_cp ib_vco ib_div ib_fb injp injn fb100 fb50 vdd vss` | PFD to feedback divider |
| `octant_fbdiv` | `clkp clkn rstb div_rstb fb100 fb50 ib vdd vss` | c2c, a reset gate (the stages reset while `rstb` or `div_rstb` is low) and the four TSPC stages |
| `octant_ringdiv` | `clkp clkn rstb clk_ring ib vdd vss` | the ring's c2c and three TSPC stages, reset from `pd` alone, since `clk_ring` clocks the lock detector |

Phase order at the buffered outputs: ph0..ph3 from `o1p`..`o4p`, ph4..ph7 from `o1n`..`o4n`, each 45 degrees
after the one before. Each ring output carries two phase buffer inputs; `o4p o4n` also carry the ring
divider's buffer, and the ring holds one dummy buffer input on each of the other three outputs.

## Feedback divider realignment (`octant_fbdiv`, `div_rstb`)

The logic holds `div_rstb` low for two reference cycles on the reference's return (review D4); a NAND
and an inverter beside `rstb` reset the four TSPC stages while either is low, and the ring dividers stay
on `pd`. Bench `benches/divider.sp` (`octant/divider.py`, `realign_delay`): the CML divider and
`octant_fbdiv` driven by the tank's swing (0.5 V a side through 150 ohm at 1.6 GHz), `div_rstb` from a
logic-like source (100 ps edges through 1 kohm) low 40 ns and released eight times, 1/8 of an 800 MHz
period apart in that clock's phase (since commit 5d9829f each hold is 10 ns, the first release still
40 ns in, which reads every delay within 2 ps of these); the delay runs from `div_rstb`'s rise to fb50's
first rise, both at mid-supply. Released while the 800 MHz clock is high, fb50 follows through the gate and the four stages;
otherwise it waits for the next rising edge. Model bench (`signoff sim signoff/octant.toml model --corner C
--samples 0`, commit e0b7a11), which passes the mean to the logic's plant as `div_realign_s`:

| corner | mean | min to max (spread) | seconds on one thread |
|---|---|---|---|
| tt | 0.592 ns | 0.418 to 0.998 ns (0.580) | 36 |
| ss | 0.727 ns | 0.548 to 1.137 ns (0.589) | 35 |
| ff | 0.479 ns | 0.326 to 0.867 ns (0.541) | 31 |

The plant restarts fb50 that long after the reference edge that releases `div_rstb`. relock_time in the
same runs: 4.27 us at tt, 4.29 at ss, 4.27 at ff (row at most 10). The logic bench on the stored typical
plant reads 4.29 us (`signoff sim signoff/octant.toml logic` at ffa861c) against 4.27 before the change (scratch
run of `python3 -m octant.logic` on e0b7a11's parent). The whole-loop return with the reference 10 ns off is the sweeps' case
(not run here).

## LC oscillator (`octant_vco`)

NMOS and PMOS cross-coupled pairs on a 2.9 mA tail, a 4-bit binary MIM bank (unit 9.45 x 9.45 um a side,
switches biased through inverters), a fixed MIM of 2 x 22 x 22 um, and PMOS-in-nwell varactors (54 fingers
of 5 / 0.5 um a side, source, drain and well on `vtune`) coupled to the tank through 4.9 pF of MIM and biased
through 1 kohm from a replica that follows `vmid`. That follower holds `var_bias` with a 123 uA pull-up (tt)
and a shunt of 16 devices: with a quarter of that pull-up it let `var_bias` move about 0.1 V/V with vtune over about 90 ns
at ss, so the oscillator answered a vtune step with 0.85 of its settled Kvco at once (design failures,
loop design for the margin). The coil's pi model (3 nH, Q from the corner) is outside,
in `blocks/coil.spice`.

Tuning (bench `vco`, `signoff sim signoff/octant.toml vco --corner C` on commit 4eb7cbd; figures at the
band the logic's search picks, 9 points on that band from 0.3 V to vdd - 0.3 V):

| corner | band | vmid | vtune at 1.6 GHz | Kvco there | range | spare (row band_centre, >= 20 %) | minutes |
|---|---|---|---|---|---|---|---|
| tt | 7 | 0.901 V | 0.894 V | 78.5 MHz/V | 4.25 % | 40.5 % | 10.4 |
| ss | 3 | 0.856 V | 0.755 V | 76.2 MHz/V | 4.19 % | 30.6 % | 11.4 |

The varactor's slope peaks near its C-V midpoint, so Kvco at the lock point follows where the band step's
residual leaves vtune (78 MHz/V at tt, 63 MHz/V at ff in the loop bench's fit). A flatter curve from three
varactor groups at offset biases was built and taken out again (`doc/failures.md`, tuning and loop gain):
its filter left the loop underdamped and the ring_lock row was missed at every corner.

The varactors' source, drain and well sit on `vtune` with only C2 against them, so with the pump off
`vtune` carries a 3.2 GHz tone of about 28 mV (tt, band 7, scratch run of `benches/band.sp`). In lock the
pump holds the node, and the spur bench reads the 50 MHz component, not this tone. A feed through
res_high_po with its own MIM (a pole near 20 MHz) removed the tone in the three-group attempt; it must come
back with a loop filter sized for the capacitance it adds (review V2, V3).

## Loop filter (`octant_lf`)

R 18.5 kohm (res_high_po 1 x 55.9 um), C1 16.5 pF (13 MIM units of 25 x 25 um, 8,125 um2), C2 0.1 pF
(6.8 x 6.8 um) at the pump output; `vt_force` clamps the output to `vmid` for the band search. The
oscillator adds 1.26 to 1.49 pF on `vtune`, which the model counts beside C2, so b = 1 + C1 / (C2 + Cvar)
is 9 to 12 and the margin is the design's (review D2): the model bench reads 57.7, 58.3 and 54.0 deg and
2.07, 1.63 and 2.54 dB at tt, ss and ff (runs before commit e3fd95a, `doc/model.md`). The filter before it
(R 25 kohm, C1 15 pF, C2 1.5 pF) read 43 to 45 deg and 2.8 to 3.2 dB.

The 3.2 GHz tone on vtune: the varactors' source, drain and well sit on `vtune`, so the oscillator's second
harmonic reaches the node through them, and only C2 and the pump's switches hold it. With C2 at 0.1 pF it
reads 56 mV in lock at tt (Fourier amplitude over the loop bench's last 100 ns), against 25 mV with 1.5 pF.
What it does: it moves the tuning curve seen through the filter (the band trials' lock vtune 0.02 to 0.05 V
lower and Kvco 3 to 7 % higher than the held tuning curve, tuning survey above), it put ff's band search on
a count boundary between bands 11 and 12, and it leaves the tt deck's error flat near 7.5 ps in its last
cycles against a static offset of 0.3 ps measured without it (lock_err 9.5 ps at tt, limit 20). It is
coherent with the carrier, so it adds no spur at 50 MHz offsets. A feed resistor with its own capacitor at
the varactors (review V2, V3) would take it off the pump, with a pole the loop must then carry.

## Bias and pump reference (`octant_bias`)

A beta multiplier (10 uA core, start-up kick) biases every `ib_*` line and the reference's amplifiers; a
divider of six 33 kohm res_high_po units gives `vmid`. The pump's `ib_cp` is set apart from it, so that
Icp R stays flat (review D1, D10):

- A Banba bandgap core: two branches of equal PMOS sources (w 10, l 2), one on a unit vertical pnp
  (`sky130_fd_pr__pnp_05v5_W3p40L3p40`), the other on R1 (27.6 kohm) and eight units around it, each branch
  shunted by R2 (260 kohm). A PMOS-pair amplifier at a 0.4 tap of R2 (5 uA tail, 2 pF) drives an NMOS sink
  into the sources' diode, so each branch carries Vbe/R2 + VT ln 8/R1, 4.7 uA at tt. A third source into
  R3 (64 kohm) gives vbg = R3/R2 Vbe + R3/R1 VT ln 8 = 0.301 V, flat in temperature and supply.
- The amplifier and follower that forced vdd/6 across `xrref` (15 kohm) now force vbg, and `xocp` copies that
  20 uA to `ib_cp`. R1, R2, R3 and `xrref` are res_high_po of the loop resistor's width, so
  Icp R = 10 vbg R/Rref is resistor ratios of one type times vbg; vdd enters only through the mirrors.
- Start-up: a 0.5 uA pull-down from the beta multiplier holds `bg_kick` low while the core carries no
  current, and a small PMOS then lifts the amplifier's output; a copy of a core source releases it. `pd`
  clamps the core's gates, the amplifier's output and the kick.

Icp R from the pump bench's own Icp at vmid and the filter's fitted R (`octant/pll_crossing.py`, figure
`icp_r_v`), commit e0aef25, schematics without mismatch, one scratch configuration holding the limits'
corners and the crossings of `sweeps/crossings.toml` (`signoff sim CONFIG pll_crossing --corner NAME`):

| corner | Icp | Icp R | against 5.037 V (tt before) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 201.3 uA | 5.033 V | -0.1 % |
| tt, 1.71 V, 27 C | 200.2 uA | 5.006 V | -0.6 % |
| tt, 1.89 V, 27 C | 202.3 uA | 5.057 V | +0.4 % |
| ss, 1.71 V, 125 C, high R and C | 166.9 uA | 4.983 V | -1.1 % |
| ff, 1.89 V, -40 C, low R and C | 240.9 uA | 5.046 V | +0.2 % |
| ss, 1.71 V, -40 C, high R and C (crossing) | 182.1 uA | 4.980 V | -1.1 % |
| ff, 1.71 V, 125 C, low R and C (crossing) | 217.8 uA | 4.978 V | -1.2 % |
| ss, 1.71 V, 125 C, low R and C (crossing) | 222.9 uA | 4.985 V | -1.0 % |
| ff, 1.89 V, -40 C, high R and C (crossing) | 181.1 uA | 5.066 V | +0.6 % |
| ss, 1.89 V, 125 C, high R and C | 168.7 uA | 5.036 V | -0.0 % |
| ff, 1.71 V, -40 C, low R and C | 237.6 uA | 4.976 V | -1.2 % |

The supply alone at tt moves Icp R -0.5 % at 1.71 V and +0.5 % at 1.89 V; with vdd/6 the 1.71 V and
1.89 V crossings read -5.9 % and +5.6 %. The rest of the spread lies outside the bias block: its own
figure (10 x `ib_cp` x the loop resistor, in an operating point of the block alone) stays within -0.47 to
+0.12 % over the same cases and over -40 and 125 C at tt. The core's loop crosses
unity at 1.4 to 3.6 MHz with 68 to 77 deg of margin over them (broken at the sink's gate); `ib_cp` is
within 1 % 0.50 to 0.97 us after `pd` falls, 0.35 to 0.82 us after a 1 us supply ramp ends, and moves
+0.07 to +0.12 % for a 50 mV supply step (scratch AC runs and transients of the block alone, commit
e0aef25). The bias block draws 24.7 uA more at tt (421.1 against 396.4 uA in the
block's operating point). The divider's `sixth` tap is no longer used. At tt
the pump still gives 201.3 uA with 2.85 % match (pll_crossing), and the spur bench reads -89.8 dBc with
a 0.82 ps static offset (`signoff sim signoff/octant.toml spur --corner tt`, commit e0aef25). The planted
fault (`xrref` at half width) takes Icp at tt to 99.3 uA, 0.49 of it (pll_crossing on a patched copy).

## Pump, PFD and filter at the corners

The loop model takes these figures from `octant/pump.py`, which runs each block in its own short deck at
the corner that signoff gives. The table is from the `spur` bench (`signoff sim signoff/octant.toml spur`)
at tt, ss and ff, on the circuits of commit 6ce3dbd, schematics without mismatch. A corner took 4.8 to
5.5 minutes on one thread.

| figure | tt | ss | ff |
|---|---|---|---|
| Icp at vmid (mean of UP and DN) | 201.5 uA | 159.7 uA | 253.2 uA |
| Icp R | 5.037 V | 4.769 V (-5.3 %) | 5.303 V (+5.3 %) |
| worst UP/DN match, 0.3 V to vdd - 0.3 V | 2.85 % | 3.71 % | 1.71 % |
| UP, DN pulse with the edges together | 154.9, 159.5 ps | 192.9, 199.8 ps | 118.4, 118.9 ps |
| static offset, reference minus feedback | +0.82 ps | +1.06 ps | +1.35 ps |
| R, fitted | 25.00 kohm | 29.86 kohm | 20.95 kohm |
| C1, fitted | 15.19 pF | 17.06 pF | 13.41 pF |
| C2, fitted | 1.501 pF | 1.686 pF | 1.326 pF |
| oscillator's load on vtune (band, vtune) | 1.356 pF (7, 0.865 V) | 1.440 pF (3, 0.713 V) | 1.464 pF (11, 0.806 V) |
| Kvco at that vtune | 78.3 MHz/V | 80.7 MHz/V | 63.4 MHz/V |
| 50 MHz component of vtune in lock | 82.2 uV | 106.1 uV | 434.0 uV |
| reference spur at 800 MHz | -89.8 dBc | -87.4 dBc | -77.2 dBc |

The pump's currents are read as it works. Each source is switched on from the idle state for 0.3 and
0.6 ns, and the current is the difference of the two pulses' charges over 0.3 ns. With the gates held
static the op-amp rails, because both dump paths end on its replica node (`doc/failures.md`). The
static offset is taken with `fb` from a TSPC stage, whose edge is faster than the reference's, and the
PFD is trimmed for that pair (`doc/failures.md`). At tt
the filter's fit leaves under 0.001 % of error from 1 kHz to 1 GHz, so the kit's resistor and MIM
models add no parasitic pole there. The oscillator's load on vtune is nearly as large as C2, and the
model adds it to C2.

`doc/plots/spur_vtune.png` shows vtune over the last two reference periods of the same runs. At each
reference edge it dips by 5.7 mV at tt, 5.5 mV at ss and 11.1 mV at ff, and is back within 0.5 mV of
its mean 0.22, 0.29 and 1.5 ns after the dip's bottom.

The planted fault `tests/faults/half_width_pump_reference.patch` draws the pump reference resistor
`xrref` at half its width. `pump_currents` at tt on a copy of the cells with the patch applied gave an
Icp of 99.4 uA against 201.5 uA (a scratch run, not a sign-off fault run).

Whole loop on these circuits (loop bench, `signoff sim signoff/octant.toml loop --corner C`, commit e79f3f3;
bandwidth by the sizing calculation above from the loop bench's own Kvco fit):

| corner | band | Kvco (loop bench) | bandwidth | lock_err_ps (<= 20) | ring_err_ppm (<= 100) | power_mw | vtune_v | whole deck |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 65.6 MHz/V | 2.22 MHz | 10.9 | 187 (not met) | 32.0 | 0.767 | 26.2 min |
| ss | 4 | 70.8 MHz/V | 2.34 MHz | 10.7 | 170 (not met) | 29.5 | 0.881 | 25.6 min |
| ff | 11 | 56.9 MHz/V | 2.01 MHz | 12.4 | 170 (not met) | 37.9 | 0.734 | 30.8 min |

The step response overshoots by 66 to 72 % (`doc/plots/lock_tt.png`) and is still moving over cycles 36 to 40,
so ring_lock is not met at any corner. The cause is the outer varactor groups' slow bias, not the filter: the
oscillator's frequency at a fixed vtune climbs 0.24 % over the first 300 ns (`doc/failures.md`, LC oscillator).

## Pump trim by band code (review D1, D10)

The loop gain is Icp R Kvco. Icp R is made flat over supply and corners in the pump reference; the pump
trim takes out the part of Kvco's spread that the band code knows. `octant_logic` sets `icp_trim[1:0]`
from the band in use (`doc/logic.md`), and `octant_bias` adds switched mirror units to `ib_cp`.

Survey: the tuning curve of every band, 13 points a band from 0.3 V to vdd - 0.3 V (9 on the searched
band), with vtune held by an ideal source; the lock point is where a band reaches 1.6 GHz and Kvco the slope
there, from the quadratic through the three nearest points. `OCTANT_BANDS=all OCTANT_BAND_POINTS=13 signoff
sim signoff/octant.toml vco --corner C` at tt, ss and ff, and the same on `sweeps/crossings.toml
vco_crossing` at ss_cold (ss, 1.71 V, -40 C) and ff_hot_low (ff, 1.71 V, 125 C). The held curves do not see
the filter: on commit 8fe97e0 (filter R 21 kohm, C1 15 pF, C2 0.1 pF) they read as on 465b942 (R 25 kohm,
C1 15 pF, C2 1.5 pF), lock vtune within 1 mV and Kvco within 0.1 MHz/V, but for ff's bands 11 and 12
(0.3 and 1.0 MHz/V), whose point counts swapped with the searched band; only the search, which runs
through the filter's clamp, moved (ff from band 11 to 12). The loop takes its Kvco through the
filter, with the pump off and the oscillator's tone on vtune (`fit_vtune`, secant over +/-0.04 V), so each
band that reaches 1.6 GHz was also read that way: a scratch bench calling `octant.vco.band_trial` (pump
off, vtune started at the held lock point +/-0.04 V, the secant's 1.6 GHz point, then once more about it
where it moved by more than 0.02 V) on each run's own header and cells.

Runs on commit 8fe97e0 (filter R 21 kohm, C1 15 pF, C2 0.1 pF), 7.4 to 8.7 minutes a corner on one thread
(the through-filter reads about 1.5 minutes a corner):

| corner | searched band | vmid | held: lock vtune, Kvco | peak slope of that band (held) | through the filter: lock vtune, Kvco | other bands at 1.6 GHz: band (held vtune, Kvco; through the filter vtune, Kvco) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 7 | 0.915 V | 0.894 V, 78.5 MHz/V | 82.5 MHz/V | 0.845 V, 83.6 MHz/V | 6 (0.569 V, 44.3; 0.519 V, 41.7), 8 (1.147 V, 80.5; 1.095 V, 80.6) |
| ss, 1.71 V, 125 C | 3 | 0.867 V | 0.755 V, 76.2 MHz/V | 85.4 MHz/V | 0.701 V, 81.6 MHz/V | 4 (1.034 V, 84.1; 0.976 V, 87.5) |
| ff, 1.89 V, -40 C | 12 | 0.962 V | 1.090 V, 75.3 MHz/V | 75.5 MHz/V | 1.035 V, 78.4 MHz/V | 10 (0.390 V, 17.0; 0.299 V, 14.1), 11 (0.836 V, 66.1; 0.789 V, 70.2), 13 (1.340 V, 64.1; 1.288 V, 61.9) |
| ss_cold, 1.71 V, -40 C | 4 | 0.872 V | 0.876 V, 113.4 MHz/V | 113.1 MHz/V | 0.867 V, 120.7 MHz/V | 3 (0.644 V, 87.7; 0.639 V, 93.5), 5 (1.134 V, 58.5; 1.122 V, 54.5) |
| ff_hot_low, 1.71 V, 125 C | 11 | 0.870 V | 0.895 V, 71.7 MHz/V | 71.1 MHz/V | 0.863 V, 73.7 MHz/V | 10 (0.632 V, 63.1; 0.608 V, 66.4), 12 (1.157 V, 57.9; 1.130 V, 53.2) |

Peak slope: the largest slope over two neighbouring points' spacing on the held curve. Runs:
`/tmp/survey2-vco-C` (vco, vco_crossing) and the scratch reads beside them, commit 8fe97e0. Through the
filter the lock sits 0.05 V lower than on the held curve at tt, ss and ff (0.01 to 0.03 V at the crossings)
and Kvco reads 3 to 7 % higher on the searched bands; they agree with the loop bench's `fit_vtune`
figures given with the pump trim (83.6, 81.1 and 79.2 MHz/V) within 0.5 MHz/V at tt and ss and 0.8 at ff.
Reads about centres 0.03 to 0.06 V apart differ by up to 8 % (ss band 4: 82.1 and 87.5 MHz/V; 16 % on
ff's band 13), part curvature, part the 45 ns trials' resolution, so a figure is good to a few per cent.

The old filter's survey (commit 465b942, R 25 kohm, C1 15 pF, C2 1.5 pF, held curves only) read
tt band 7 78.5 MHz/V at 0.894 V, ss band 3 76.2 at 0.755 V, ff band 11 65.8 at 0.836 V, ss_cold band 4
113.4 at 0.876 V and ff_hot_low band 11 71.7 at 0.895 V; the trim table set from it (bands 10 to 15 at trim 1)
answered ff's band 11.

Kvco times the trim against tt's, through the filter (held curve in brackets), one step 1.143 (ff's):

| case | band | no step | with a step on that band |
|---|---|---|---|
| tt | 7 | 83.6 MHz/V, 0 (78.5, 0) | - |
| ss | 3 | 81.6, -2.4 % (76.2, -2.9 %) | - |
| ff | 12 | 78.4, -6.2 % (75.3, -4.1 %) | 89.6, +7.2 % (86.1, +9.6 %) |
| ff, neighbour | 11 | 70.2, -16.0 % (66.1, -15.8 %) | 80.2, -4.0 % (75.6, -3.8 %) |
| ss_cold | 4 | 120.7, +44.4 % (113.4, +44.3 %) | - |
| ff_hot_low | 11 | 73.7, -11.8 % (71.7, -8.8 %) | 84.2, +0.8 % (81.9, +4.3 %) |

No table of +14 % steps holds tt, ss and ff within +/-3 %: ff's band 12 sits at -6.2 % and one step puts it
at +7.2 %. ss needs no step (-2.4 %). Proposed table: no step, `ICP_TRIM_FROM = ()`, the nearer of the two
at the three corners (-6.2 % against +7.2 %; -4.1 % against +9.6 % on the held curves); the present
placeholder (13,) acts the same at every corner and crossing surveyed, none of which picks bands 13 to 15.
With it the crossings read +44.4 % (ss_cold) and -11.8 % (ff_hot_low). A step from band 11, `(11,)`, is the
other choice: +7.2 % at ff, but -4.0 % if ff's search picks band 11 (its trial read 1.6126 GHz at `vmid`
against band 12's 1.5939; the old filter picked 11) and +0.8 % at ff_hot_low. Where the lock lands in the
band moves Kvco by more than a step (ff's bands 11 and 12 differ by 12 %), and temperature more than
the band code shows (ss_cold reads 1.48 times ss one band code away); see the design failures, PFD, pump,
filter and bias.

Circuit (`octant_bias`, pump current output): the base keeps the diode's two 20 / 2 um fingers, so trim 0
is the current as before; bit 0 adds one 5 / 2 um unit and bit 1 two, each unit behind its own series
nfet switch (2 / 0.5 um, gate at the logic's level), and the base runs through eight such switches held
on, so all branches drop alike. A 5 um unit carries 0.279 of a 20 um finger, not 0.25 (narrow-width
threshold), so one step is +14 %, read at each corner by `pump_currents` (scratch bench around
`octant/pump.py`, branch icptrim at ddff847, the setup's trim set to each code in turn):

| Icp at vmid | trim 0 | trim 1 | trim 2 | trim 3 | R (filter fit) |
|---|---|---|---|---|---|
| tt | 201.46 uA | 229.54 uA (1.139) | 257.57 uA (1.279) | 285.55 uA (1.417) | 25.00 kohm |
| ss | 159.69 uA | 181.36 uA (1.136) | 203.00 uA (1.271) | 224.60 uA (1.406) | 29.86 kohm |
| ff | 253.15 uA | 289.30 uA (1.143) | | | 20.95 kohm |

Bit 1 is twice bit 0 within 0.2 % (steps of 28.08, 28.03 and 27.98 uA at tt). The worst UP/DN match over
the compliance range grows with the current at ss: 3.71, 4.19 and 4.59 % at trims 0 to 2 (1.78 % at ff
trim 1).

Old filter (R 25 kohm, C1 15 pF, C2 1.5 pF): the two tables below were taken with it and the trim from
band 10. Loop gain at the corners, before (spur bench on commit 6ce3dbd, table above) and with the trim (spur bench
`signoff sim signoff/octant.toml spur --corner C` on branch icptrim at ddff847; Icp from the runs above at
the band's trim; Kvco from the band trials' fit, as the loop and model benches take it):

| corner | band, trim | Icp | Icp R | Kvco (band fit) | Icp Kvco | Icp R Kvco | static offset | spur |
|---|---|---|---|---|---|---|---|---|
| tt before | 7, - | 201.5 uA | 5.037 V | 78.3 MHz/V | 15.78 mA MHz/V | 394.4 MHz | +0.82 ps | -89.8 dBc |
| tt | 7, 0 | 201.46 uA | 5.037 V | 78.35 MHz/V | 15.78 mA MHz/V | 394.6 MHz | +0.81 ps | -89.8 dBc |
| ss before | 3, - | 159.7 uA | 4.769 V | 80.7 MHz/V | 12.89 mA MHz/V | 384.9 MHz | +1.06 ps | -87.4 dBc |
| ss | 3, 0 | 159.69 uA | 4.768 V | 80.67 MHz/V | 12.88 mA MHz/V | 384.7 MHz | +1.06 ps | -87.4 dBc |
| ff before | 11, - | 253.2 uA | 5.303 V | 63.4 MHz/V | 16.05 mA MHz/V | 336.2 MHz | +1.35 ps | -77.2 dBc |
| ff | 11, 1 | 289.30 uA | 6.060 V | 63.35 MHz/V | 18.33 mA MHz/V | 383.9 MHz | +0.49 ps | -77.1 dBc |

Icp R Kvco moves from 336.2 to 394.4 MHz (+/-8.0 %) to 383.9 to 394.6 MHz (+/-1.4 %) on the band fit's
Kvco. On the survey's Kvco it moves from 348.9 to 395.4 MHz (+/-6.2 %) to 363.3 to 398.7 MHz (+/-4.6 %),
where ss's Icp R at -5.3 % is the larger part; the Kvco part alone is +/-2.2 %. The two Kvco figures
differ: the band fit's lock lies 0.03 to 0.04 V below the survey's at each corner (the 45 ns band
trials read about 0.15 % higher than the tuning session), and at ss its three points (vmid and +/-0.15 V)
extrapolate to a lock 0.16 V below `vmid`, where the survey's curve reads about 72 MHz/V against the fit's
80.7.

Whole loop with the trim (loop bench, `signoff sim signoff/octant.toml loop --corner C` on branch icptrim
at 893e08e; ff also on the base commit 465b942 in a clean worktree, the same machine):

| corner | band, trim | Icp | model bandwidth | transistor bandwidth (fitted gain) | lock_err_ps | ring_err_ppm | power |
|---|---|---|---|---|---|---|---|
| tt | 7, 0 | 201.5 uA | 2.521 MHz | 2.759 MHz (1.131), over the row's 2.6 | 2.35 | 35.5 | 32.28 mW |
| ss | 3, 0 | 159.7 uA | 2.299 MHz | 2.117 MHz (0.890) | 5.89 | 4.2 | 30.67 mW |
| ff, 465b942 | 11, - | 253.2 uA | 2.331 MHz | 2.286 MHz (0.976) | 10.06 | 38.3 | 37.76 mW |
| ff | 11, 1 | 289.3 uA | 2.588 MHz | 2.594 MHz (1.003) | 9.93 | 14.2 | 37.84 mW |

The trim moves ff's transistor bandwidth by +13.5 % to within 6 % of tt's; ss is now the low end, where the
deck's fitted gain is 0.890 against tt's 1.131. At ss the band fit reads Kvco 80.7 MHz/V where the
survey's curve reads about 72 at the same vtune (above), which is about the size of ss's gap; tt's gap is
not explained by Kvco (its two figures agree within 2 %). The whole loop still needs its filter
re-centred for the transistor bandwidth (D1, D10): tt stays over 2.6 MHz and ff sits at 2.594.

## Ring loads and their temperature slope

Each ring node's load is three parts in parallel: 30 units of res_high_po (`xo*fix`), 64 units of PMOS
at `vbp` that are always on (`xo*f`, with an always-on source switch like a bank bit's), and the 6-bit
bank of 0 to 63 units at `vbp`. The load reference sets `vbp` so that its replica (`xrep`, three bank
devices) drops vdd/6 at a current that is the sum of two parts:

- the copy of the current that drops vdd/6 across `xref` (res_high_po, 11 uA at tt), through the matched
  sinks `xrefsink` and `xrepsink`; this part falls as the resistor's conductance does (res_high_po rises
  about +0.05 %/C in the kit's models);
- a share of the ring's `ib` (`xibm`, 0.42 of it, about 0.44 of the replica's current); `ib` is the bias
  cell's beta-multiplier current over res_high_po, which rises about 0.34 %/C and does not follow vdd
  (scratch free-run trials of attempt 2, design failures, ring; the 11 uA and the shares are the device
  comments' hand figures from the resistor's squares and the mirror ratios, not simulated).

The sum rises with temperature, so the PMOS loads gain conductance as the ring's devices slow, and the
free run at the code nearest 800 MHz stays within the ring_slope row (bank bench, `bank.slope_pct_per_c`,
design review D8). The ring before this (commit 86e0725 and earlier) had 76 units of res_high_po as its
fixed load and the bank alone at `vbp`, referred to `xref` alone, and moved -0.10 to -0.12 %/C.

Because most of each load now follows `vbp`, each ring's load reference sets most of its frequency, and
the two rings of one mismatch sample differ by more than before: in sample 2 at ff, 6 to 7 % with the
reference's sinks at w 2, l 1 and 4.4 % with the sinks and a longer `xibm` at 16 times the area, against
under 1 % on the older ring (scratch runs, design failures, ring); the present ring was not run for it
alone. The tracking target `R0 + N800 - M0` takes a constant ratio
out; what the tracking sees is the ratio's change with code and temperature. In the CI check at 1df2f8b
one ss sample's main ring ended 1.39 % off after tracking that took no step from -40 to 125 C, so the two
rings' slopes differ too (row tracked_trim, in `signoff/pending`). The share's mirror is left at
the diode's length: a longer or stacked `xibm` moved the share's own temperature slope (design
failures, ring).

## Ring node capacitance and layout reserve

The figures of this section are from scratch runs on commit e1fe62a, whose ring cell is the one built at
1df2f8b (each node's fixed load 30 units of res_high_po and 64 always-on PMOS units at `vbp`, the 6-bit
bank unchanged, the load reference). Their first version was taken on the ring before it (commit 8628672,
76 units of res_high_po as the fixed load): 264.6 to 283.8 fF a node at tt, code 32, and a bank that kept
5 % to spare at ss down to 0.691 of bare speed. The PMOS fixed load puts about 40 fF more on each node.

Each ring node `o1p o1n` .. `o4p o4n` carries an `xnodecap` (nfet_01v8 as a gate capacitor, source, drain
and body on `vss`) beside the 25 fF `cwire` estimate. `xnodecap` is the drawn ring's reserve: when the ring
is laid out, each stage's `xnodecap` is cut by the wiring capacitance its extraction adds beyond the
estimate. Stage 1's is the smaller (w 5.6 against 7.6 um, l 1.3 um), so it runs out first (reviews D3, D12).

### Capacitance by part at tt

Scratch runs on commit e1fe62a (headers and cells from the run folders of `signoff sim signoff/octant.toml
bank --corner tt` and `--corner ss` with `--samples 0`, schematics without mismatch; ngspice-45 with the
start-up file that signoff writes, one thread): a `RingRun` session on `benches/ring.sp` at tt (1.8 V,
27 C), code 32, injection off, `op`. The operating point is the ring's balance point, not an average over
the oscillation: `o1p`, `o1n` at 1.600 V, the other nodes at 1.596 V, `vbp` 0.243 V. A gate on the node
counts the kit FET's cgg + cgso + cgdo + cgbo, a drain cdd + cgdo + capbd (BSIM4 values of the model's
internal instance, `m` included), every other terminal held. The quiet pair counts its 102.2 fF MIM in
series with the 9.1 fF on its gate node (the gate and its bias resistor's half of the poly capacitance).
The load bank (fixed res_high_po, the 64 fixed PMOS units and the six switched PMOS loads, with their
switches) is taken whole from a scratch AC deck at 800 MHz, its devices alone at the operating point's
`vbp`, bank gates and node voltage, because where a bit's switch is off the load's source side is seen
through its channel. The values are for each node; `p` and `n` agree to 0.01 fF.

| part (fF) | `o1p`, `o1n` | `o2p` .. `o3n` | `o4p`, `o4n` |
|---|---|---|---|
| own pair's drains | 8.9 (seven tenths of a pair) | 12.7 | 12.7 |
| steering cascodes' drains (injection and quiet branches) | 6.3 | - | - |
| next pair's gates | 24.1 (stage 2, 3, 4) | 24.1 | 16.9 (stage 1) |
| quiet pair's gate through its MIM | - | - | 8.4 |
| load bank at code 32: res_high_po 0.9, PMOS load drains 73.0 (73.4 on o1), the rest behind the load channels | 107.6 | 107.1 | 107.1 |
| `xnodecap` | 58.6 | 79.6 | 79.6 |
| `cwire` estimate | 25.0 | 25.0 | 25.0 |
| two phase buffer inputs (`octant_c2c`) | 49.9 | 49.9 | 49.9 |
| dummy buffer input (o1 to o3), ring divider's buffer (o4) | 24.9 | 24.9 | 24.9 |
| total | 305.3 | 323.3 | 324.4 |
| `xnodecap`'s share | 19.2 % | 24.6 % | 24.5 % |

- `xnodecap` is 63 and 85 fF by gate area; at this operating point it is 58.6 and 79.6 fF at tt, 57.9 and
  78.6 fF at ss (code 63, 1.71 V, 125 C). The comments in `octant_ring` give both.
- Of the 24.1 fF of next-pair gate load, cgdo is 4.9 fF, hung between the node and the next stage's drain,
  which swings 135 degrees from it; in the oscillation it counts about 1.7 times (equal swings). It is
  counted once here.
- The load bank's capacitance follows the code: 139.3, 107.1 and 75.1 fF at codes 0, 32 and 63 on `o2p`
  .. `o4n`, 139.8, 107.6 and 75.5 fF on `o1p`, `o1n` (same scratch AC deck at tt, node and `vbp` held at
  the code-32 values). An on switch holds its load's source side at `vdd`; an off one leaves it on the
  node through the load's channel. Against the ring before (98.2, 66.5 and 34.9 fF) the bank is 40 to
  41 fF larger at every code: the fixed load's 64 PMOS units in place of most of its res_high_po.
- Stage 1's total is 18.0 fF under the other stages'. Its `xnodecap` was trimmed in lock (the comment on
  `xnodecap1n`), not to equal capacitance; without the reserve the stages are within 3 fF (246.7, 243.7,
  243.7, 244.8 fF).
- At ss, code 63, the same method gives 277.0, 294.1, 294.2 and 295.7 fF (load bank 80.8 and 79.9 fF;
  MIM 117.1 fF, quiet gate node 9.3 fF), 290.3 fF on the mean node. The free runs below with 0 and 8 fF
  added on every node give 288.6 fF a node if the frequency goes as 1 / C.

### Reserve at ss

Scratch runs as above (scripts outside the repository) at ss (1.71 V, 125 C), code 63: a copy of
`benches/ring.sp` with a plain capacitor from each of `o1p` .. `o4n` to ground, set by `alter` between
free runs (`RingRun.free_run`, 10 ns, edges from 4 ns, one thread, 3.2 to 5.7 s a run); for the swaps, a
copy of the cells with `xnodecap1p`, `xnodecap1n` (or every `xnodecap`, or every `xnodecap` and `cwire`)
replaced by a plain capacitor or removed. The bank bench gives 861.52 MHz at code 63 (`signoff sim` of
the bank bench at ss on commit e1fe62a, no mismatch, margin_top_pct 7.69 %); the first run below gives
861.52 MHz (7.69 %).

| case | added capacitance | free run, code 63, ss |
|---|---|---|
| as committed | none | 861.52 MHz |
| as committed | 2, 4, 6, 7, 8, 10, 16, 20, 22, 23, 24 fF on every node | 855.54, 849.69, 843.94, 841.09, 838.28, 832.72, 816.64, 806.31, 801.22, 798.70, 796.18 MHz |
| as committed | 10, 20, 25, 29.17, 30, 35, 40 fF on `o1p`, `o1n` | 853.85, 846.53, 842.98, 840.07, 839.50, 836.10, 832.78 MHz |
| as committed | 80, 90, 95, 100, 110 fF on `o1p`, `o1n` | 808.47, 802.90, 800.19, 797.51, 792.29 MHz |
| stage 1's `xnodecap` swapped for 57.91 fF plain | none | 861.44 MHz |
| the same | 10, 20, 25, 30, 35, 40 fF on `o1p`, `o1n` | 853.77, 846.45, 842.90, 839.42, 836.03, 832.71 MHz |
| every `xnodecap` removed (the bare ring) | none | 1151.57 MHz |
| every `xnodecap` removed | 87.08 fF on stage 1, 78.56 fF on stages 2 to 4 | 839.71 MHz |
| every `xnodecap` removed | 78.57, 80, 81, 82, 94, 96, 98 fF on every node | 845.68, 841.59, 838.76, 835.97, 804.21, 799.15, 794.13 MHz |
| every `xnodecap` and `cwire` removed | none | 1300.69 MHz |

- The swap is only a swap: a plain capacitor of `xnodecap1`'s operating-point value moves the free run
  by 0.01 %, and the run with every `xnodecap` replaced by 87.08 and 78.56 fF lands 0.04 % under the
  committed ring with 29.17 fF on stage 1, which it should equal to 0.01 fF. Wiring that replaces
  `xnodecap` one for one leaves the frequency where it is.
- Code 63 at ss falls to 840 MHz (5 % to spare) with 7.39 fF more on every node, 2.5 % of the node,
  interpolated between the 7 and 8 fF runs; or with 29.2 fF more on stage 1 alone once its `xnodecap`
  is gone (swapped runs; 29.3 fF with `xnodecap1` in place). A node of stage 1 thus takes 57.9 + 29.2 =
  87.1 fF of wiring beyond the estimate while the other stages take no more than their own reserves
  (78.6 fF a node; their margin alone was not run). 800 MHz with nothing to spare is reached at 22.5 fF
  on every node or 95.4 fF on stage 1 alone (committed ring, interpolated between the 22 and 23 fF and
  the 95 and 100 fF runs).
  With the same excess on every node, stage 1's reserve is gone at 57.9 fF and the remaining stages' at
  78.6 fF; the bare ring with that excess on every node reads 840 MHz at 80.6 fF and 800 MHz at 95.7 fF
  (interpolated between the 80 and 81 fF and the 94 and 96 fF runs), so the 5 % is used up 2.0 fF after
  stages 2 to 4 run out.
- As speed ratios, with f_bare the ring without its `xnodecap` (wire estimate kept, 1151.57 MHz) and
  f_drawn the laid-out ring without its `xnodecap`, both at ss code 63: the bank keeps 5 % to spare while
  f_drawn / f_bare >= 840 / 1151.57 = 0.729, and reaches 800 MHz with nothing to spare down to
  800 / 1151.57 = 0.695. The committed schematic sits at 861.52 / 1151.57 = 0.748. Against the ring
  without the wire estimate too (1300.69 MHz) the same points are 0.646, 0.615 and 0.662. Measured
  against today's schematic instead, the drawn ring with its reserves cut may run down to
  840 / 861.52 = 0.975 of it.

Not run: the drawn ring itself (no layout or extraction exists), the capacitance averaged over the
oscillation, these figures at tt and ff or with mismatch, and the phase spacing with stage 1 loaded
unequally (29 fF more on stage 1 is 11 % of its node at ss).
