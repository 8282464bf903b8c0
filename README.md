# pulse-octant

pulse-octant is an eight-phase 800 MHz receive clock for SKY130 1.8 V chips, shared by four quarter-rate
3.2 Gb/s serial lanes that sample data and edges on phases 45 degrees apart. An integer-N charge-pump PLL
multiplies a 50 MHz reference by 32 in a 1.6 GHz LC oscillator. A CML divide-by-2 of the oscillator
injection-locks a four-stage differential CML ring at 800 MHz, and the ring's four differential outputs,
buffered to CMOS, are the eight phases. The ring is trimmed by a 6-bit load bank whose conductance follows a
poly resistor reference, so the injection only has to correct a small residual offset and the phase spacing
stays close to 45 degrees. Because the free run still moves about -0.1 %/C, a replica ring beside the main
one, never injected, is counted against the reference in the background, and the main ring's code follows
it one step at a time as the die warms or cools. Injection is turned on and off as a ramp of strength over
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
 bias: one generator (beta multiplier, res_high_po) feeds every block; the pump current is vdd over a res_high_po
```

The logic counts `rep_ring` against the reference. During the ring search both rings get the same code and
the replica's count is stored as a target that puts the main ring at 800 MHz; while locked, the main code
moves by one whenever the replica's neighbouring code counts nearer that target (`doc/benches.md`, decision
rules).

## Results

Every figure is simulated on the schematics (kind models, estimated wire loads) at the corners tt (1.8 V,
27 C), ss (1.71 V, 125 C, high R and C, coil Q 10) and ff (1.89 V, -40 C, low R and C, coil Q 12). A row that
is not built or not met is listed in `signoff/pending`, which CI prints. Rows below the line are the
project's own (`signoff/octant.toml`).

@@TABLE@@

@@RUNS@@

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

`make sim BENCH=ring CORNER=ss` runs one bench at one corner while designing, `make plots` redraws the bank
and injection-ramp plots from such runs, and `make crossings` runs the ring-side blocks at the crossings of
the supply, temperature and process ranges that the three corners leave out (`doc/crossings.md`). CI runs
`.ci/run`, which checks the tools, builds the Python environment and runs `make test`.

## Folders

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a file for each leaf block, the coil's pi model, and the levels above in `octant_top.spice` |
| `benches/` | the decks: whole loop `loop.sp`, LC oscillator `band.sp`, ring `ring.sp` and replica `replica.sp`; behavioural models of every block in `behavioural/` |
| `octant/` | one module a bench (`loop`, `bank`, `ring`, `release`, `crossing`), the logic's decision rules (`rules.py`), measurements (`measure.py`), the ngspice runner and session, plots |
| `tests/` | pytest known-answer tests; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere, `faults/` planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | the configuration of the crossing runs, outside CI |
| `doc/` | design review, review table, benches, blocks and ports, design failures, crossings, plots |
