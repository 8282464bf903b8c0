# pulse-octant

pulse-octant is an eight-phase 800 MHz receive clock for SKY130 1.8 V chips, shared by four quarter-rate
3.2 Gb/s serial lanes that sample data and edges on phases 45 degrees apart. An integer-N charge-pump PLL
multiplies a 50 MHz reference by 32 in a 1.6 GHz LC oscillator. A CML divide-by-2 of the oscillator
injection-locks a four-stage differential CML ring at 800 MHz, and the ring's four differential outputs,
buffered to CMOS, are the eight phases. The ring is trimmed by a 6-bit load bank whose conductance follows a
poly resistor reference, so the injection only has to correct a small residual offset and the phase spacing
stays close to 45 degrees.

```
 ref 50M ->[PFD]=up/dn=>[CP + op-amp]--vtune--[LF: R, C1, C2]--+-->[LC VCO 1.6 GHz]<- band[3:0]
             ^                   cp_en, vt_force                 |   tank |            coil: pi model
             |                                                  (coil)    v
          fb50 <-[TSPC/2]<-[TSPC/2]<-[TSPC/2]<-[TSPC/2]<-[c2c]<-[CML /2]== 800 MHz ==>[injection pair + steering]
                           fb100 -> logic                                          inj_en ->|
                                                                                            v
                 rcode[5:0] -> [ring: 4 CML cells, 6-bit PMOS load bank, replica bias, gate dummies]
                                        | 4 differential outputs
                                        v
                      [8 x c2c phase buffer, 20 fF each] -> ph0..ph7, 45 degrees apart
                      [c2c]->[TSPC/2 x 3] -> clk_ring (100 MHz) -> logic
 bias: one generator (beta multiplier, res_high_po) feeds every block; the pump current is vdd over a res_high_po
```

## Results

Every figure is simulated on the schematics (kind models, estimated wire loads) at the corners tt (1.8 V,
27 C), ss (1.71 V, 125 C, high R and C, coil Q 10) and ff (1.89 V, -40 C, low R and C, coil Q 12). A row that
is not built or not met is listed in `signoff/pending`, which CI prints.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| lock: edge error, cycles 36 to 40 (`loop.lock_err_ps`) | <= 20 ps | 6.29 ps | 3.74 ps | 3.96 ps | met |
| ring_lock: ring frequency, last 5 cycles (`loop.ring_err_ppm`) | <= 100 ppm | 26.0 ppm | 48.9 ppm | 15.4 ppm | met |
| lock_tt, ring_lock_tt: the same at tt | <= 20 ps, <= 100 ppm | 6.29 ps, 26.0 ppm | | | met |
| power, every phase loaded (`loop.power_mw`) | <= 45 mW | 19.0 mW | | | met |
| model_bandwidth, model_settling: model against transistors | <= 20 % | not built | not built | not built | pending |
| bandwidth (`model.bw_mhz`) | 1.4 to 2.6 MHz | not built | not built | not built | pending |
| jitter, 10 kHz to 100 MHz (`model.jitter_ps`) | <= 2 ps | not built | not built | not built | pending |
| lock_time, relock_time (`model.lock_us`, `model.relock_us`) | <= 40 us, <= 10 us | not built | not built | not built | pending |
| band_centre: varactor range spare (`vco.spare_pct`) | >= 20 % | not built | not built | not built | pending |
| bank_step (`bank.step_max_pct`) | <= 1.5 % | not built | not built | not built | pending |
| trim, 30 mismatch samples (`ring.trim_err_pct`) | <= 0.75 % | not built | not built | not built | pending |
| spacing, 30 mismatch samples (`ring.spacing_err_deg`) | <= 4 deg | not built | not built | not built | pending |
| spacing_stretch (`ring.spacing_err_deg`) | <= 2 deg, stretch | not built | not built | not built | printed only |
| duty, 30 mismatch samples (`ring.duty_err_pct`) | <= 3 % | not built | not built | not built | pending |
| release_pulse, release_drift | >= 40 %, <= 2 % | not built | not built | not built | pending |
| spur (`spur.ref_spur_dbc`) | <= -40 dBc | not built | not built | not built | pending |
| logic, logic_tests (cocotb) | 0 failures, >= 12 tests | not built | | | pending |
| flow_setup, flow_hold, flow_drc, flow_lvs, flow_antenna | slack >= 0, no violation | not built | | | pending |
| known-answer tests of the measurements (pytest) | every measurement | 36 passed | | | met |
| the drawn ring (Magic, DRC, LVS, extraction, back in the loop) | | not built | | | pending |

The loop rows come from the bench `loop`, run by `make loop CORNER=tt` (and `ss`, `ff`), which is
`signoff sim signoff/octant.toml loop`, at commit 7973d4d; `signoff run` in CI runs the same bench. The same
runs printed these figures for the review (no mismatch; spacing and duty over the last 5 cycles):

| corner | band code | ring code | vtune | Kvco at start | spacing error | duty error | whole deck on one thread |
|---|---|---|---|---|---|---|---|
| tt | 7 | 30 | 0.862 V | 97 MHz/V | 1.56 deg | 0.37 % | 27.3 min |
| ss | 4 | 58 | 0.989 V | 60 MHz/V | 0.93 deg | 1.28 % | 26.1 min |
| ff | 12 | 5 | 1.059 V | 66 MHz/V | 1.73 deg | 1.50 % | 28.6 min |

The lock transient at tt is in `doc/plots/lock_tt.png`, written by `make loop` from that run.

## Use

Two commands do all the set-up on a fresh machine and run the work:

```
make loop CORNER=tt   # the whole loop on transistors at one corner, and doc/plots/lock_tt.png
make test             # known-answer tests, then signoff run signoff/octant.toml, then the pending list
```

The tools it needs are ngspice 45, the SKY130 kit (sky130A) under `PDK_ROOT`, Python 3.11 (the packages of
`requirements.txt` are installed into `.venv` by the Makefile) and `signoff`, the project's sign-off command.
The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on the pending list.

`make loop` takes about 40 minutes a corner on one thread, of which the whole deck takes 26 to 29. CI runs `.ci/run`, which checks the tools,
builds the Python environment and runs `make test`.

## Folders

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a file for each leaf block, the coil's pi model, and the levels above in `octant_top.spice` |
| `benches/` | the whole-loop deck `loop.sp`, and behavioural models of every block in `behavioural/` |
| `octant/` | measurements (`measure.py`), the loop bench (`loop.py`), ngspice runner, lock plot |
| `tests/` | pytest known-answer tests; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere, `faults/` planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | port table, review table, design failures, plots |
| `doc/` | the design review of the plan |
