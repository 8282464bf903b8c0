# Crossings

The three sign-off corners pair slow devices with heat and fast devices with cold. The ring-side blocks
were also run once at the crossings that the specification's ranges allow and the corners leave out,
with `make crossings` (`sweeps/crossings.toml`, bench `octant/crossing.py`, schematics with estimated wire
loads, no mismatch). The bench runs the free ring at codes 0, 32 and 63, then 45 ns at code 32 with its
eight phase buffers and the ring divider. These runs were made on the circuits of commit 1df2f8b, whose
loads follow a reference that rises with temperature (`doc/blocks.md`, ring loads), with
`signoff sim sweeps/crossings.toml crossing` (all four crossings, three model runs of CI's planted fault
sharing the cores).

| crossing | code 0 | code 32 | code 63 | margin above 800 MHz at 63 | margin below at 0 | buffered duty error | ring / divider |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, high R and C | 493.6 MHz | 682.4 MHz | 869.5 MHz | 8.69 % | 38.3 % | 2.20 % | 7.9992 |
| ff, 1.71 V, 125 C, low R and C | 643.8 MHz | 914.1 MHz | 1183.7 MHz | 48.0 % | 19.5 % | 1.22 % | 8.0004 |
| ss, 1.71 V, 125 C, low R and C | 560.8 MHz | 779.7 MHz | 995.6 MHz | 24.5 % | 29.9 % | 0.67 % | 7.9996 |
| ff, 1.89 V, -40 C, high R and C | 533.0 MHz | 738.1 MHz | 942.8 MHz | 17.9 % | 33.4 % | 1.75 % | 8.0001 |

Every block works at every crossing: the ring oscillates over its whole bank, 800 MHz lies inside the
bank with at least 8.69 % to spare (ss, -40 C: the flat free run leaves the cold slow crossing as slow as
the ss corner), and the ring divider divides by 8. The phase buffers meet the duty row at every crossing
(row `crossing_duty` of `sweeps/crossings.toml`); at ss, -40 C they read 2.20 % against 3.09 % on the ring
of commit 8628672, with the same buffer. Their systematic duty still follows the first inverter's
threshold (review D7); the buffer is the same, and what moved its duty with the ring's new loads was not
measured.

## PLL blocks

The PLL blocks were run at the same four crossings with the bench `pll_crossing` of
`sweeps/crossings.toml` (`octant/pll_crossing.py`, schematics, no mismatch), on the circuits of commit
ecca240. It switches each pump source on from the idle state across 0.3 V to vdd - 0.3 V, drives the
PFD with both edges together, fits the filter to an AC run of its impedance, and runs the oscillator at
band 8 with vtune held at `vmid`, through the CML divider and three TSPC stages to `fb100`. One crossing
takes 2 to 2.5 minutes. The PFD's later trim (commit 6ce3dbd) changes only the driver of `upb`, which none
of these figures reads.

| crossing | Icp at vmid | Icp R | UP/DN match | UP, DN pulse | R | C1 | C2 | band 8 | tank / fb100 |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, high R and C | 173.2 uA | 4.739 V | 3.46 % | 212.4, 220.1 ps | 27.36 kohm | 17.06 pF | 1.685 pF | 1.508 GHz | 16.001 |
| ff, 1.71 V, 125 C, low R and C | 207.9 uA | 4.753 V | 2.71 % | 152.3, 156.3 ps | 22.86 kohm | 13.41 pF | 1.326 pF | 1.657 GHz | 16.000 |
| ss, 1.71 V, 125 C, low R and C | 212.6 uA | 4.754 V | 4.58 % | 192.0, 199.4 ps | 22.36 kohm | 13.41 pF | 1.326 pF | 1.656 GHz | 15.999 |
| ff, 1.89 V, -40 C, high R and C | 190.3 uA | 5.321 V | 1.62 % | 118.6, 118.3 ps | 27.97 kohm | 17.06 pF | 1.685 pF | 1.501 GHz | 16.002 |

Every PLL block works at every crossing: the bias starts, the pump sources both ways, the PFD resets,
the oscillator runs and the dividers divide by 16. Three of the plan's budgets are missed, and each is
a row of `sweeps/crossings.toml` where it has one and a line of `signoff/pending`:

- UP/DN match misses 1 % at every crossing (worst 4.58 % at ss, 125 C, low R and C), as it does at tt
  (2.85 %).
- The reset delay leaves 150 to 200 ps at ss, -40 C (220 ps on DN) and at ff, -40 C, 1.89 V (118 ps).
  It follows the devices' speed, and the two cold crossings are its two ends.
- Icp R, which the plan holds within 5 %, is 5.6 to 5.9 % below the tt value (5.037 V) at 1.71 V and
  5.6 % above it at 1.89 V, because `ib_cp` is vdd/6 across the reference resistor and follows vdd.
  The bandgap pump reference (commit e0aef25) takes the four crossings to 4.980, 4.978, 4.985 and 5.066 V
  (-1.2 to +0.6 %; `doc/blocks.md`, bias and pump reference); in those runs the match reads 3.54, 2.76,
  4.72 and 1.62 %.

## The loop model at the crossings

These runs precede the varactor bias of the branch vbias (a pull-up four times as strong, `doc/blocks.md`); they were not
repeated on it.

The model bench (`python3 -m octant.loop --model`: band and ring searches, the blocks measured at the
crossing, the loop model fitted to them, its jitter from device noise and the logic's lock times) was run
once at each crossing with `make model-crossings` (bench `model_crossing` of `sweeps/crossings.toml`,
`signoff sim sweeps/crossings.toml model_crossing`), on the working tree of this stop with the loop filter
of R 18.5 kohm, C1 16.5 pF, C2 0.1 pF and the pump trim on bands 0 to 3 and 11 (the tree that commit
the filter; run folder `/tmp/leadP-crossings`, not kept). Every run converged, the noise runs included.

| crossing | band, Kvco at lock | Icp, slope | static offset | bandwidth (row 1.4 to 2.6) | phase margin (> 45) | peaking (< 2.8) | jitter (row 2 ps) | lock, relock |
|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, high R and C | 4, 118.4 MHz/V | 182.0 uA, 1.020 | -2.52 ps | 3.192 MHz (missed) | 60.5 deg | 1.42 dB | 0.767 ps | 27.36, 4.27 us |
| ff, 1.71 V, 125 C, low R and C | 11, 74.1 MHz/V | 247.4 uA, 1.137 | +10.13 ps | 2.630 MHz (missed) | 56.4 deg | 2.29 dB | 0.549 ps | 27.34, 4.27 us |
| ss, 1.71 V, 125 C, low R and C | 11, 76.1 MHz/V | 252.7 uA, 1.112 | +7.66 ps | 2.645 MHz (missed) | 56.4 deg | 2.31 dB | 0.555 ps | 27.36, 4.27 us |
| ff, 1.89 V, -40 C, high R and C | 4, 103.4 MHz/V | 181.1 uA, 1.082 | +4.66 ps | 3.012 MHz (missed) | 59.7 deg | 1.49 dB | 6.93 ps (missed) | 27.36, 4.27 us |

The phase-margin and peaking rows hold at every crossing; the bandwidth row is missed at all four, by
1 to 23 %, and the jitter row at ff, 1.89 V, -40 C. Both are listed in `signoff/pending`
(`crossing_bandwidth`, `crossing_jitter`).
- The cold crossings pick band 4, where the varactor's slope at the lock point is 103 to 118 MHz/V
  against 80 to 84 at tt and ss: the oscillator's gain follows temperature at a process corner, which
  no band table holds (tuning survey, `doc/blocks.md`).
- The two crossings of low R and C pick band 11 and take its pump step (+14 %), which the fast corner
  at -40 C needs and these hot crossings do not: 2.63 and 2.65 MHz.
- The jitter at ff, 1.89 V, -40 C: the oscillator's impulse sensitivity read 2.1e12 rad/C rms, ten
  times the other crossings', with a tank swing of 0.79 V; the estimate there was not checked further.
