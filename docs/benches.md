# Benches and rows

Every bench runs under `signoff run signoff/octant.toml` at the corners tt, ss and ff, and measures what it
needs at the corner that signoff gives. Benches share no results and write no cache.

| bench | built | rows | what it runs |
|---|---|---|---|
| `loop` | yes | lock, ring_lock, lock_tt, ring_lock_tt, power; model_bandwidth and model_settling once the model exists | band and ring code searches by short transistor runs, then the whole transistor deck (`benches/loop.sp`) for 40 reference cycles after a 200 ps reference phase step |
| `model` | no | jitter, bandwidth, lock_time, relock_time | block curves, .noise at the cycle's bias points, impulse sensitivity from charge kicks, the logic closed around the z-domain model |
| `vco` | no | band_centre | tuning curves of every band; also the spare at the code that the logic's search picks |
| `bank` | no | bank_step | the ring's free run at every code of the load bank |
| `ring` | no | trim, spacing, duty | the logic's search rule and count quantisation by alterparam, injection from an ideal 800 MHz source through the injection pair, 30 mismatch samples |
| `release` | no | release_pulse, release_drift | injection released and returned |
| `spur` | no | spur | the PFD and pump bench with the oscillator's gain |
| `logic`, `flow` | no | logic, logic_tests, flow_* | cocotb on Icarus; the kit's OpenROAD flow |

## Loop bench

The script `octant/loop.py` first searches the band code with `vt_force` holding vtune at `vmid` and the
ring code on the free ring, each by a binary search that ends on the nearer of the two codes beside the
crossing. It then fits vtune for 1.6 GHz at that band, and finds where the feedback edges fall in the whole
deck with the pump off, correcting vtune until the feedback period is within 0.02 % of 20 ns. The reference
edges are placed 200 ps ahead of those feedback edges, the pump is enabled after the first reference edge, and
the whole deck runs for 40 reference cycles. Edge errors are taken at the PFD inputs.

| figure | meaning |
|---|---|
| `lock_err_ps` | mean of |reference - feedback| at the PFD inputs over reference cycles 36 to 40 |
| `ring_err_ppm` | mean frequency of the eight buffered phases over the last 5 reference cycles against 800 MHz |
| `power_mw` | supply power over the last 5 reference cycles |
| `band_code`, `ring_code` | the codes found by the searches |
| `vtune_v`, `kvco_mhz_per_v` | mean vtune over the last 5 cycles; oscillator gain at the start point |
| `spacing_err_deg`, `duty_err_pct` | worst adjacent phase spacing error and worst duty error over the last 5 cycles |

## Rules for the benches to come

- The `release` bench trims the ring at one end of the temperature range and runs it at the other, besides the
  plan's case run 20 C hotter than its trim. The ring's free run moves far more than 2 % over the range (see
  the second review in `doc/design_review.rst`), so this case fails until the ring code is tracked while
  injected.
- The `release` bench sweeps the phase at which injection returns over a full ring period in at least 16
  steps and reports the narrowest pulse over all of them; one return at a convenient phase proves nothing.
- The `ring` bench trims at one temperature extreme and measures spacing at the other.

## Behavioural swaps

The loop was first closed with a behavioural model of every leaf block (`benches/behavioural/`), and the
blocks were then swapped for their transistor circuits one at a time, in the order below, with the loop run at
tt after each swap (`make loop CORNER=tt BEHAVIOURAL="..."`, naming the cells still behavioural). Runs with a
behavioural cell use Gear's method (see `docs/failures.md`); the whole transistor deck uses the trapezoidal
rule. Power counts what the behavioural models draw from the supply, which is little, so it only grows as
transistor blocks come in. These runs were made at the commit that added this table.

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

Deck minutes were taken with up to ten runs sharing eight cores.
