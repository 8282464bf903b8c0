# pulse-octant

pulse-octant is an eight-phase 800 MHz receive clock for SKY130 1.8 V chips, shared by four quarter-rate
3.2 Gb/s serial lanes that sample data and edges on phases 45 degrees apart. An integer-N charge-pump PLL
multiplies a 50 MHz reference by 32 in a 1.6 GHz LC oscillator. A CML divide-by-2 of the oscillator
injection-locks a four-stage differential CML ring at 800 MHz, and the ring's four differential outputs,
buffered to CMOS, are the eight phases. The ring is trimmed by a 6-bit load bank, so the injection only has to correct a small residual offset and
the phase spacing stays close to 45 degrees. Most of each load is PMOS whose gate bias comes from a
reference that adds a current rising with temperature to a poly resistor's, so the loads gain conductance
as the devices slow and the free run moves within +/-0.03 %/C. A replica ring beside the main one, never
injected, is counted against the reference in the background, and the main ring's code follows it one step
at a time as the die warms or cools. Injection is turned on and off as a ramp of strength over
about 30 ring periods, so it can return at any phase of the free ring without a narrow pulse.

```
 ref 50M ->[PFD]=up/dn=>[CP + op-amp]--vtune--[LF: R, C1, C2]--+-->[LC VCO 1.6 GHz]<- band[3:0]
             ^                   cp_en, vt_force                 |   tank |            coil: pi model
             |                                                  (coil)    v
          fb50 <-[TSPC/2]<-[TSPC/2]<-[TSPC/2]<-[TSPC/2]<-[c2c]<-[CML /2]== 800 MHz ==>[injection pair + steering]
                           fb100 -> logic                                   inj_en ->[two RC ramps, ~30 periods]
                                                                                            v
                 rcode[5:0] -> [ring: 4 CML cells, 6-bit PMOS load bank, sized bank drivers, replica bias]
                                        | 4 differential outputs
                                        v
                      [8 x c2c phase buffer, 20 fF each] -> ph0..ph7, 45 degrees apart
                      [c2c]->[TSPC/2 x 3] -> clk_ring (100 MHz) -> logic
             rcode_rep[5:0] -> [replica ring, never injected, same loads]->[c2c]->[TSPC/2 x 3] -> rep_ring -> logic
 bias: one generator (beta multiplier, res_high_po) feeds every block; the pump current is a bandgap over a res_high_po, stepped by band
```

The logic counts `rep_ring` against the reference. During the ring search both rings get the same code and
the replica's count is stored as a target that puts the main ring at 800 MHz; while locked, the main code
moves by one whenever the replica's neighbouring code counts nearer that target (`doc/benches.md`, decision
rules).

## Results

Every figure is simulated at the corners tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C, coil Q 10) and
ff (1.89 V, -40 C, low R and C, coil Q 12). The ring, both its instances (the main ring and the replica), is
its drawn layout's extraction in every bench that holds it (`layout/extract.sh`, `doc/layout.md`); the
other blocks are schematics. The column "ring" says which rows come from the extracted ring. A row that is
not built or not met is listed in `signoff/pending`, which CI prints. The rows from tracked_trim down are
the project's own (`signoff/octant.toml`).

| row | limit | tt | ss | ff | ring | status |
|---|---|---|---|---|---|---|
| lock: worst edge error, cycles 36 to 40 (`loop.lock_err_ps`) | <= 20 ps | 7.47 ps | 16.80 ps | 6.08 ps | extracted | met |
| ring_lock: ring frequency, last 5 cycles (`loop.ring_err_ppm`) | <= 100 ppm | 24.2 ppm | 40.1 ppm | 84.1 ppm | extracted | met |
| lock_tt, ring_lock_tt: the same at tt | <= 20 ps, <= 100 ppm | 7.47 ps, 24.2 ppm | | | extracted | met |
| power, every phase loaded, replica ring included (`loop.power_mw`) | <= 45 mW | 31.73 mW | | | extracted | met |
| model_bandwidth: bandwidth, model against transistors (`loop.bw_err_pct`) | <= 20 % | 2.78 % | 8.65 % | 13.40 % | extracted | met |
| model_settling: settling time, model against transistors (`loop.settle_err_pct`) | <= 20 % | 4.27 % | 33.75 % | 3.48 % | extracted | not met at ss, pending |
| bandwidth_transistors: the model's bandwidth at the gain fitted to the whole deck's step response (`loop.bw_transistor_mhz`) | 1.4 to 2.6 MHz | 2.50 MHz | 2.38 MHz | 2.14 MHz | extracted | met |
| bandwidth, model (`model.bw_mhz`) | 1.4 to 2.6 MHz | 2.43 MHz | 2.59 MHz | 2.43 MHz | extracted | met |
| jitter, 10 kHz to 100 MHz, estimate from simulated device noise (`model.jitter_ps`) | <= 2 ps | 0.55 ps | 0.58 ps | 0.77 ps | extracted | met |
| lock_time, relock_time: logic closed around the model (`model.lock_us`, `model.relock_us`) | <= 40 us, <= 10 us | 27.36, 4.31 us | 27.38, 4.31 us | 27.38, 4.31 us | extracted | met |
| band_centre: varactor range spare at the searched band (`vco.spare_pct`) | >= 20 % | 40.4 % | 30.6 % | 44.1 % | none | met |
| bank_step (`bank.step_max_pct`) | <= 1.5 % | 1.36 % | 1.39 % | 1.28 % | extracted | met |
| trim, worst of 30 samples (`ring.trim_err_pct`) | <= 0.75 % | 0.43 % | 0.46 % | 0.57 % | extracted | met |
| spacing, worst of 30 samples (`ring.spacing_err_deg`) | <= 4 deg | 2.21 deg | 1.97 deg | 2.68 deg | extracted | met |
| spacing_stretch (`ring.spacing_err_deg`) | <= 2 deg, stretch | 2.21 deg | 1.97 deg | 2.68 deg | extracted | printed only |
| duty, worst of 30 samples (`ring.duty_err_pct`) | <= 3 % | 0.86 % | 1.52 % | 2.76 % | extracted | met |
| release_pulse: narrowest pulse, release and 16 return phases (`release.min_pulse_pct`) | >= 40 % | 44.06 % | 45.49 % | 41.97 % | extracted | met |
| release_drift: free-run offset of the held code, from a free-run trial; the released ring's frequency swings about it after a release, which this figure does not include (`release.drift_pct`) | <= 2 % | 0.43 % | 0.10 % | 0.13 % | extracted | met |
| spur (`spur.ref_spur_dbc`) | <= -40 dBc | -87.6 dBc | -85.1 dBc | -96.4 dBc | none | met |
| logic, logic_tests (cocotb on Icarus, `logic.failures`, `logic.tests`) | 0 failures, >= 12 tests | 0 of 18 | | | none | met |
| flow_setup, flow_hold: the routed logic's worst setup slack at the slow Liberty corner, hold at the fast, 5 % derate (`flow.setup_slack_ns`, `flow.hold_slack_ns`) | >= 0 ns | 0.80 ns, 0.12 ns | | | none | met |
| flow_drc, flow_lvs, flow_antenna: the routed logic's GDS (`flow.drc_errors`, `flow.lvs_errors`, `flow.antenna_violations`) | 0 | 0, 0, 0 | | | none | met |
| ring_range: the drawn ring alone at codes 63 and 0 (`signoff/ring.toml`, `ring_alone.margin_pct`) | >= 5 % | 27.43 % | 7.55 % | 11.07 % | extracted | met |
| the drawn ring's DRC (Magic, KLayout), LVS (netgen) and extraction (`signoff/ring.toml`) | clean | 108,912 um2 | | | drawn | met |
| known-answer tests of the measurements, rules, model, plant, extraction, datasheet and sweeps (pytest) | every measurement | 482 passed | | | | met |
| tracked_trim: tracked free run, worst of 5 samples (`tracked.err_pct`) | <= 0.75 % | 0.52 % | 2.03 % | 0.73 % | extracted | not met at ss, pending |
| tracked_spacing: injected at the tracked code, worst of 5 (`tracked.spacing_err_deg`) | <= 4 deg | 1.72 deg | 1.68 deg | 2.82 deg | extracted | met |
| carry_pulse: narrowest pulse across the carry steps (`carry.min_pulse_pct`) | >= 40 % | 49.03 % | 48.27 % | 47.76 % | extracted | met |
| carry_skew: bank gates' spread at a carry step (`carry.gate_skew_ps`) | <= 50 ps | 21.8 ps | 26.0 ps | 28.3 ps | extracted | met |
| ring_slope: free run's slope at the code nearest 800 MHz (`bank.slope_pct_per_c`) | <= 0.03 %/C | 0.0172 %/C | 0.0097 %/C | 0.0297 %/C | extracted | met |
| bank_top, bank_bottom: margins at codes 63 and 0 (`bank.margin_*_pct`) | >= 5 % | 27.5 %, 28.0 % | 7.42 %, 41.3 % | 53.6 %, 11.2 % | extracted | met |
| spacing_sys: no mismatch, injected at its own free run (`ring.spacing_sys_deg`) | <= 0.4 deg | 0.30 deg | 0.67 deg | 0.37 deg | extracted | not met at ss, pending |
| phase_margin, peaking: the loop model's open and closed loop (`gain.phase_margin_deg`, `gain.peaking_db`) | > 45 deg, < 2.8 dB | 57.6 deg, 2.07 dB | 58.1 deg, 1.65 dB | 55.0 deg, 2.55 dB | extracted | met |

The rows' figures come from `.ci/run` on a clean clone of commit 7af5c88 with an empty HOME (run N of
`doc/benches.md`): 116.4 minutes on eight cores here (105.8 of the chip's benches, 8.9 of its planted
faults, the drawn ring's configuration beside them), 864 CPU-minutes, SIGNOFF OPEN for the chip (the
three rows above that are not met stand in `signoff/pending`) and SIGNOFF PASS for the drawn ring. CI's
60 minutes and 400 CPU-minutes are not met on this machine; the check of commit 3028c5d took 45.2
minutes and 295.5 CPU-minutes on the machine of the earlier stops (`doc/benches.md`, bench time). All
four planted faults were caught: `ring_search_no_neighbour` by the logic row (8 failures),
`minimum_bank_drivers` by carry_skew (2748 to 3386 ps), `half_width_pump_reference` by peaking (3.87 dB
at ff) and `bank_pattern_typo` by the drawn ring's LVS. Jitter figures are estimates from simulated device
noise (`doc/model.md`). The free-run figures (trim, bank_step, ring_slope, bank_top, bank_bottom,
tracked_trim, release_drift) each read one 6 ns window of a ring that the CML divider still pulls with
injection off, at one phase of a beat whose swing is about 0.4 % of the frequency (review D29, open).
The loop's figures by corner in that check:

| corner | band code | ring code | vtune | Kvco (band fit) | loop spacing error | loop duty error | whole deck on one thread | loop bench | replica ring power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 31 | 0.847 V | 83.4 MHz/V | 0.34 deg | 0.39 % | 34.0 min | 54.3 min | 8.5 mW |
| ss | 3 | 52 | 0.701 V | 80.7 MHz/V | 0.80 deg | 0.98 % | 33.9 min | 54.2 min | 8.3 mW |
| ff | 12 | 10 | 1.035 V | 79.3 MHz/V | 0.49 deg | 1.75 % | 38.7 min | 61.9 min | 9.3 mW |

The whole deck leaves the replica ring out, because with it the deck ran 40 minutes at tt on one thread (on
the machine of the earlier stops); the replica's power, taken from a run of its own at the searched code,
is added to `power_mw`. Each bench's minutes and CPU-minutes, and the budget that CI's 60 minutes set, are
in `doc/benches.md`.

| release bench | tt | ss | ff |
|---|---|---|---|
| held code after a trim at the far end and tracking (start code, steps) | 31 (32, 1) | 52 (50, 2) | 10 (14, 4) |
| held code's free-run drift per degree (`drift_per_c_pct`) | -0.013 %/C | -0.020 %/C | -0.024 %/C |
| temperature change an outage tolerates within 2 %, counting the held offset alone (`outage_tolerance_c`) | 123 C | 96 C | 80 C |

The outage tolerance is what the held code's free-run offset leaves of the release row's 2 %, over the
held code's free-run drift per degree, both read in free-run trials, the drift over one 20 C step from the
corner's temperature. It counts the held offset alone: after a release the ring's frequency swings about
that offset, and the swing is not in it. The datasheet (`doc/datasheet.md`, `make
datasheet`) gathers these tables from the same check.

The lock transient at tt is in `doc/plots/lock_tt.png`, the bank curves in `doc/plots/bank.png` and
stage 1's load drop through a returning injection in `doc/plots/ramp_tt.png`, all drawn from the
`.ci/run` at 1df2f8b (`make plots`, `octant.plot_lock`).

## Use

Two commands do all the set-up on a fresh machine and run the work:

```
make loop CORNER=tt   # the whole loop on transistors at one corner, and doc/plots/lock_tt.png
make test             # known-answer tests, then signoff run on signoff/octant.toml and signoff/ring.toml, then the pending list
```

The tools it needs are ngspice 45, the SKY130 kit (sky130A) under `PDK_ROOT`, Python 3.11 (the packages of
`requirements.txt` are installed into `.venv` by the Makefile), Magic, netgen and KLayout (the drawn ring:
every bench that holds it simulates its extraction, which `make ring-build` writes first) and `signoff`,
the project's sign-off command.
The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on the pending list.

`make ring-layout` draws the ring into `build/layout/` from its scripts, runs Magic's and KLayout's DRC
and netgen on it and writes its extraction (`doc/layout.md`); `make ring-alone CORNER=ss` runs the drawn
ring's sign-off bench.
`make sim BENCH=ring CORNER=ss` runs one bench at one corner while designing. `make model CORNER=ss` fits
the loop model to the blocks at one corner and draws its phase noise by source
(`doc/plots/phase_noise_CORNER.png`), `make vco CORNER=ss` draws the tuning curves of all 16 bands
(`doc/plots/tuning_CORNER.png`), `make spur CORNER=ss` runs the reference-spur bench at one corner,
and `make logic` runs the logic's cocotb bench (`doc/logic.md`);
`make logic-synth` puts the RTL through generic synthesis, and `make flow` takes it through
OpenROAD-flow-scripts to a routed GDS on sky130hd with its timing, DRC, LVS and antenna checks (`doc/logic.md`, flow). `make plots` redraws the bank, injection-ramp
and spur plots from such runs, and `make crossings` runs each block's shortest bench at the crossings of
the supply, temperature and process ranges that the three corners leave out (`doc/crossings.md`). `make datasheet` writes `doc/datasheet.md` from the last sign-off run's tables, and `make sweeps` runs the loop, ring, release and model benches at ss and -40 C, at ff and 125 C and on a supply and temperature grid at tt, outside CI, recording every point and miss in `doc/sweeps.md`. CI runs
`.ci/run`, which checks the tools, builds the Python environment and runs `make test`. The Python
packages are those the specification names: numpy, scipy, control, cocotb, matplotlib and pytest.

## Folders

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a file for each leaf block, the coil's pi model, and the levels above in `octant_top.spice` |
| `benches/` | the decks: whole loop `loop.sp`; LC oscillator `band.sp` and `vco.sp`; ring `ring.sp` and replica `replica.sp`; pump, PFD, filter, lock, charge and varactor decks (`pump.sp`, `pfd.sp`, `filter.sp`, `offset.sp`, `charge.sp`, `varactor.sp`); noise decks `oscillator.sp`, `block_noise.sp` and `pump_noise.sp`; the feedback divider's realignment deck `divider.sp`; behavioural models of every block in `behavioural/` |
| `rtl/` | the logic, SystemVerilog, one part a file, top `octant_logic` |
| `flow/` | the logic's OpenROAD flow: `flow.sh` (`make flow`), its ORFS `config.mk` and its constraints `octant_logic.sdc` |
| `octant/` | one module a bench (`loop` with the model bench, `vco`, `spur`, `bank`, `ring`, `release`, `crossing`, `pll_crossing`, `logic`), the loop model (`model.py`), the noise sources (`noise.py`), the block measurements (`pump.py`), the logic's plant (`plant.py`) and decision rules (`rules.py`), measurements (`measure.py`), the ngspice runner and session, plots |
| `tests/` | pytest known-answer tests; `logic/` the cocotb bench; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere, `faults/` planted faults |
| `layout/` | the drawn ring's Magic scripts (`octant_ring.tcl` and its stage and control cells) and their design-time DRC and LVS runs (`make ring-layout`, `doc/layout.md`) |
| `signoff/` | the sign-off configurations (`octant.toml` for the chip, `ring.toml` for the drawn ring), the locked limits and the pending list |
| `sweeps/` | the configuration run outside CI: the crossings |
| `doc/` | design review, review table, benches, blocks and ports, the logic, the loop model and noise estimate, design failures, crossings, plots |
