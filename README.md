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

Every figure is simulated on the schematics (kind models, estimated wire loads; the drawn ring is not in the benches yet) at the corners tt (1.8 V,
27 C), ss (1.71 V, 125 C, high R and C, coil Q 10) and ff (1.89 V, -40 C, low R and C, coil Q 12). A row that
is not built or not met is listed in `signoff/pending`, which CI prints. The last eight rows are the
project's own (`signoff/octant.toml`).

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| lock: worst edge error, cycles 36 to 40 (`loop.lock_err_ps`) | <= 20 ps | 7.84 ps | 14.37 ps | 4.24 ps | met |
| ring_lock: ring frequency, last 5 cycles (`loop.ring_err_ppm`) | <= 100 ppm | 18.6 ppm | 36.5 ppm | 73.5 ppm | met |
| lock_tt, ring_lock_tt: the same at tt | <= 20 ps, <= 100 ppm | 7.84 ps, 18.6 ppm | | | met |
| power, every phase loaded, replica ring included (`loop.power_mw`) | <= 45 mW | 32.5 mW | | | met |
| model_bandwidth: bandwidth, model against transistors (`loop.bw_err_pct`) | <= 20 % | 2.6 % | 9.0 % | 12.0 % | met |
| model_settling: settling time, model against transistors (`loop.settle_err_pct`) | <= 20 % | 2.6 % | 28.7 % | 0.5 % | not met at ss, pending |
| bandwidth_transistors: the model's bandwidth at the gain fitted to the whole deck's step response (`loop.bw_transistor_mhz`) | 1.4 to 2.6 MHz | 2.49 MHz | 2.38 MHz | 2.17 MHz | met |
| bandwidth, model (`model.bw_mhz`) | 1.4 to 2.6 MHz | 2.43 MHz | 2.59 MHz | 2.43 MHz | met |
| jitter, 10 kHz to 100 MHz, estimate from simulated device noise (`model.jitter_ps`) | <= 2 ps | 0.54 ps | 0.57 ps | 0.75 ps | met |
| lock_time, relock_time: logic closed around the model (`model.lock_us`, `model.relock_us`) | <= 40 us, <= 10 us | 27.3, 4.27 us | 27.3, 4.27 us | 27.4, 4.27 us | met |
| band_centre: varactor range spare at the searched band (`vco.spare_pct`) | >= 20 % | 40.4 % | 30.6 % | 44.1 % | met |
| bank_step (`bank.step_max_pct`) | <= 1.5 % | 1.35 % | 1.32 % | 1.31 % | met |
| trim, worst of 30 samples (`ring.trim_err_pct`) | <= 0.75 % | 0.45 % | 0.47 % | 0.50 % | met |
| spacing, worst of 30 samples (`ring.spacing_err_deg`) | <= 4 deg | 2.05 deg | 1.75 deg | 2.59 deg | met |
| spacing_stretch (`ring.spacing_err_deg`) | <= 2 deg, stretch | 2.05 deg | 1.75 deg | 2.59 deg | printed only |
| duty, worst of 30 samples (`ring.duty_err_pct`) | <= 3 % | 1.27 % | 1.48 % | 2.88 % | met |
| release_pulse: narrowest pulse, release and 16 return phases (`release.min_pulse_pct`) | >= 40 % | 47.56 % | 46.26 % | 44.51 % | met |
| release_drift: free ring at the held code (`release.drift_pct`) | <= 2 % | 0.31 % | 0.09 % | 0.42 % | met |
| spur (`spur.ref_spur_dbc`) | <= -40 dBc | -87.6 dBc | -85.1 dBc | -96.4 dBc | met |
| logic, logic_tests (cocotb on Icarus, `logic.failures`, `logic.tests`) | 0 failures, >= 12 tests | 0 of 18 | | | met |
| flow_setup, flow_hold, flow_drc, flow_lvs, flow_antenna | slack >= 0, no violation | not built | | | pending |
| known-answer tests of the measurements, rules, model and plant (pytest) | every measurement | 437 passed | | | met |
| the drawn ring (Magic, DRC, LVS, extraction, back in the loop) | | drawn, DRC and LVS clean in `make ring-layout`, not yet in the sign-off or the benches (`doc/layout.md`) | | | pending |
| ring_range: the ring alone at codes 63 and 0 (`signoff/ring.toml`, `ring_alone.margin_pct`) | >= 5 % | 27.7 % | 7.72 % | 13.1 % | on the schematic; pending until the extracted ring is signed off |
| ring_slope: free run's slope at the code nearest 800 MHz (`bank.slope_pct_per_c`) | <= 0.03 %/C | 0.0095 %/C | 0.0078 %/C | 0.0116 %/C | met |
| bank_top, bank_bottom: margins at codes 63 and 0 (`bank.margin_*_pct`) | >= 5 % | 27.7 %, 28.7 % | 7.69 %, 41.1 % | 53.5 %, 13.1 % | met |
| spacing_sys: no mismatch, injected at its own free run (`ring.spacing_sys_deg`) | <= 0.4 deg | 0.12 deg | 0.10 deg | 0.22 deg | met |
| tracked_trim: tracked free run, worst of 5 samples (`tracked.err_pct`) | <= 0.75 % | 1.30 % | 1.57 % | 1.95 % | not met, pending |
| tracked_spacing: injected at the tracked code, worst of 5 (`tracked.spacing_err_deg`) | <= 4 deg | 1.60 deg | 2.84 deg | 1.97 deg | met |
| carry_pulse: narrowest pulse across the carry steps (`carry.min_pulse_pct`) | >= 40 % | 48.76 % | 48.51 % | 47.27 % | met |
| carry_skew: bank gates' spread at a carry step (`carry.gate_skew_ps`) | <= 50 ps | 20.8 ps | 26.8 ps | 38.1 ps | met |
| phase_margin, peaking: the loop model's open and closed loop (`model.phase_margin_deg`, `model.peaking_db`) | > 45 deg, < 2.8 dB | 57.6 deg, 2.07 dB | 58.1 deg, 1.65 dB | 55.0 deg, 2.55 dB | met |

Every figure in the table comes from `signoff run signoff/octant.toml` and `signoff run signoff/ring.toml`
as `.ci/run` ran them on a clean clone of commit 0b98d96 (and again on ceae2eb, with the same figures), with an empty HOME, on eight cores here shared
with helpers' runs: 33 minutes of benches (spec OPEN, every row met but those listed in
`signoff/pending`), then 14 minutes of planted faults, all three caught (`half_width_pump_reference` by
the peaking row, `minimum_bank_drivers` by carry_skew, `ring_search_no_neighbour` by the logic row),
ending SIGNOFF OPEN; the ring's configuration then ran in 10 s (SIGNOFF OPEN, ring_range on the schematic).
Jitter figures are estimates from simulated device noise (`doc/model.md`). ff's band search now takes band
12, on the count boundary with band 11. The loop's figures by corner in that run:

| corner | band code | ring code | vtune | Kvco (band fit) | loop spacing error | loop duty error | whole deck on one thread | loop bench | model bench | replica ring power |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 32 | 0.847 V | 83.4 MHz/V | 0.34 deg | 0.47 % | 8.8 min | 15.2 min | 7.4 min | 8.9 mW |
| ss | 3 | 53 | 0.701 V | 80.7 MHz/V | 0.14 deg | 0.95 % | 8.5 min | 14.5 min | 6.4 min | 8.7 mW |
| ff | 12 | 13 | 1.035 V | 79.3 MHz/V | 0.48 deg | 1.92 % | 11.0 min | 18.0 min | 6.7 min | 9.8 mW |

The whole deck leaves the replica ring out, because with it the deck ran 40 minutes at tt on one thread (on the machine of the earlier stops);
the replica's power, taken from a run of its own at the searched code, is added to `power_mw`. Minutes
were taken with eight runs sharing eight cores. Each bench's minutes and CPU-minutes, and the budget that
CI's 60 minutes set, are in `doc/benches.md`: 253.5 CPU-minutes here against the 400.

| release bench | tt | ss | ff |
|---|---|---|---|
| held code after a trim at the far end and tracking (start code, steps) | 32 (33, 1) | 53 (51, 2) | 13 (14, 1) |
| held ring's drift per degree (`drift_per_c_pct`) | -0.004 %/C | -0.020 %/C | -0.004 %/C |
| temperature change an outage tolerates within 2 % (`outage_tolerance_c`) | 413 C | 95 C | 386 C |
| largest gap between the 16 return phases reached | 24.2 deg | 24.6 deg | 24.0 deg |
| stage 1 load drop through the injection ramp, largest deviation | 1.15 % | 1.34 % | 1.95 % |

The outage tolerance is the release row's 2 % over the held ring's drift per degree, and the drift was
taken over one 20 C step from the corner's temperature; where the tolerance exceeds the 165 C of the whole
range (tt and ff), a drift at that rate stays inside the row over the range, which was not simulated. Before the flat free run (commit
86e0725) the held ring drifted -0.102 to -0.124 %/C and tolerated 14.9 to 19.3 C.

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
`make logic-synth` puts the RTL through generic synthesis. `make plots` redraws the bank, injection-ramp
and spur plots from such runs, and `make crossings` runs each block's shortest bench at the crossings of
the supply, temperature and process ranges that the three corners leave out (`doc/crossings.md`). CI runs
`.ci/run`, which checks the tools, builds the Python environment and runs `make test`. The Python
packages are those the specification names: numpy, scipy, control, cocotb, matplotlib and pytest.

## Folders

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a file for each leaf block, the coil's pi model, and the levels above in `octant_top.spice` |
| `benches/` | the decks: whole loop `loop.sp`; LC oscillator `band.sp` and `vco.sp`; ring `ring.sp` and replica `replica.sp`; pump, PFD, filter, lock, charge and varactor decks (`pump.sp`, `pfd.sp`, `filter.sp`, `offset.sp`, `charge.sp`, `varactor.sp`); noise decks `oscillator.sp`, `block_noise.sp` and `pump_noise.sp`; the feedback divider's realignment deck `divider.sp`; behavioural models of every block in `behavioural/` |
| `rtl/` | the logic, SystemVerilog, one part a file, top `octant_logic` |
| `octant/` | one module a bench (`loop` with the model bench, `vco`, `spur`, `bank`, `ring`, `release`, `crossing`, `pll_crossing`, `logic`), the loop model (`model.py`), the noise sources (`noise.py`), the block measurements (`pump.py`), the logic's plant (`plant.py`) and decision rules (`rules.py`), measurements (`measure.py`), the ngspice runner and session, plots |
| `tests/` | pytest known-answer tests; `logic/` the cocotb bench; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere, `faults/` planted faults |
| `layout/` | the drawn ring's Magic scripts (`octant_ring.tcl` and its stage and control cells) and their design-time DRC and LVS runs (`make ring-layout`, `doc/layout.md`) |
| `signoff/` | the sign-off configurations (`octant.toml` for the chip, `ring.toml` for the drawn ring), the locked limits and the pending list |
| `sweeps/` | the configuration run outside CI: the crossings |
| `doc/` | design review, review table, benches, blocks and ports, the logic, the loop model and noise estimate, design failures, crossings, plots |
