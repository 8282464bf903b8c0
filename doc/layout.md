# The drawn ring (issue 8)

`octant_ring` is drawn by a short Magic script for this block alone: `layout/octant_ring.tcl` places the
kit's Magic device generators (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1) in three subcells and
draws every wire as an explicit path. `make ring-layout` builds `build/layout/octant_ring.gds` (and the
`.mag` files) from the scripts; nothing of it is committed. `layout/ring_top.sh`, which the target runs,
then runs Magic's drc(full), the kit's KLayout deck (FEOL, BEOL, off-grid) and netgen, and fails on any
DRC error or anything but a unique match. These are design-time runs; the drawn ring's sign-off is
`signoff run signoff/ring.toml`, which does not take the layout yet (below).

| cell | script | size | what it holds |
|---|---|---|---|
| `octant_ring_stage1`, `octant_ring_stage`, `octant_ring_stage4` | `layout/octant_ring_stage.tcl` | 117.0 x 72.1 um each | one CML stage: the pair (ABBA fingers, dummies at both ends), the tail in two halves beside it, the two load sides mirrored about the centre line with 4 x 16 bank units each (bits spread by the list in the script, dummy units at the row ends), the fixed res_high_po loads, the node capacitors, the dummy c2c input stage (stages 1 to 3) |
| `octant_ring_ctl` | `layout/octant_ring_ctl.tcl` | 240.09 x 287.77 um | code drivers, bias mirror, load reference, swing reference divider (18 units and a dummy at each end), swing replica (its bank copy in the stages' pattern), injection and quiet pairs side by side, ramps, steering, dump load |
| `octant_ring` | `layout/octant_ring.tcl` | 247.69 x 439.72 um (108,912 um2) | the ring folded: stages 1 and 2 in one row, stages 4 and 3 mirrored above them, the links 2 to 3 and 4 to 1 short vertical wires at the row ends, the crossover inside stage 1's pair; the control cell under the rows with its steering, dump and coupling capacitors in its top row, so that o1 and o4 leave straight up; matching risers and met4 trims on o2 and o3; every port labelled on metal in the top cell |

Figures of `make ring-layout` on a clean clone of commit 44d6d16 (the balanced floorplan; the first one, at 00973f3, gave the same counts): Magic DRC 0
(also on a flattened copy), KLayout DRC 0, netgen "Circuits match uniquely" with no property errors,
against `blocks/octant_ring.spice` less its eight `cwire` lines (the schematic's wire estimates) and with
each res_high_po named by the width class that Magic extracts.

## Wiring capacitance a ring node

`signoff extract` on a scratch copy of `signoff/ring.toml` with `layout = "build/layout/{cell}.gds"`
("wrote build/extracted/octant_ring.spice"), summed by `python3 -m octant.node_caps` (every capacitor
touching the net), at commit a75c336 (first floorplan) and 1e0663b (balanced):

| node | o1p | o1n | o2p | o2n | o3p | o3n | o4p | o4n |
|---|---|---|---|---|---|---|---|---|
| extracted parasitic capacitance, fF | 179.8 | 180.0 | 103.9 | 102.8 | 103.6 | 102.8 | 200.2 | 200.0 |
| balanced floorplan, fF | 118.1 | 118.4 | 118.3 | 118.2 | 118.3 | 118.3 | 117.9 | 118.8 |

The schematic estimates 25 fF a node (`cwire*`) beside the node capacitors (`xnodecap*`, 79.6 fF on
stages 2 to 4 and 57.9 fF on stage 1 at tt), which were sized as the drawn ring's reserve. o2 and o3 use
that reserve almost exactly; o1 and o4 do not: the control cell's o1 and o4 trunks add about 76 and 57 fF,
and the 460 um closing path about 40 fF to each o4 node (an extraction with the control cell deleted).
Unequal node loads move the eight phases apart. The balanced floorplan (folded ring, short taps) holds
the eight nodes within 0.9 fF of each other at about 118 fF: 93 fF over the schematic's 25 fF estimate,
which is 14 fF beyond the node capacitors' reserve on stages 2 to 4 and 35 fF on stage 1. The stage cell's
own wiring is about 103 fF of it; the risers and trims that balance o2 and o3 cost 12 to 16 fF there.
One scratch run of `ring_alone` on the extracted ring of d9c23de at tt, node capacitors still in, ran
705.83 MHz at code 63 (1021.41 MHz on the schematic); at code 0 the bench found too few edges in its
window and stopped (design failures).

## The ring on its extraction, node capacitors out (issue 8)

Commit 9e9c97a takes the eight `cwire` lines and the eight `xnodecap` out of `blocks/octant_ring.spice`;
the stage cells keep the capacitors' place empty (`wcap` 0 in `layout/octant_ring_stage.tcl`), so the
footprint and every track stay. `make ring-layout`: Magic DRC 0 (also flattened), KLayout DRC 0, netgen
"Circuits match uniquely" with no property errors; `layout/ring_stage.sh /tmp/ringctr-stage`: all three
stage cells DRC 0, 0 and unique matches, the abutted three DRC 0. The extraction that `signoff sim` made
for the run at tt below, summed by `python3 -m octant.node_caps NETLIST o1p o1n o2p o2n o3p o3n o4p o4n`:

| node | o1p | o1n | o2p | o2n | o3p | o3n | o4p | o4n |
|---|---|---|---|---|---|---|---|---|
| extracted, no node capacitors, fF | 115.8 | 113.8 | 115.7 | 111.4 | 115.7 | 111.4 | 115.3 | 112.0 |

The capacitors' own stubs went with them (2 to 7 fF), more on the n side: p and n now differ by 2.0 to
4.3 fF on each stage.

Free run of the ring alone (`ring_alone`, MHz at codes 63 and 0; `signoff sim CONFIG ring_alone --corner C
--samples 0 --out /tmp/ringctr-...`, one ngspice each, at most two at once on this machine):

| ring | tt | ss | ff | minutes a run |
|---|---|---|---|---|
| schematic of f1ad79d: `xnodecap`, 25 fF `cwire` (signoff/ring.toml in a worktree) | 1021.40, 570.39 | 861.79, 471.54 | 1227.9, 695.43 | 0.2 |
| schematic of 9e9c97a: no wiring at all (signoff/ring.toml) | 1567.9, 865.52 | 1300.7, 697.06 | 1908.0, 1077.1 | 0.2 to 0.3 |
| schematic of 9e9c97a, 113.5 fF plain on every node (a scratch copy of the cell) | 972.21, 544.37 | 818.65, 449.56 | not run | 0.2 |
| extracted, 9e9c97a (scratch copy of signoff/ring.toml with the layout key) | 882.86, 521.76 | 744.37, 421.23 | 1067.3, 650.24 | 1.9 to 2.1 |
| margin_pct, extracted | 10.36 (top) | -6.95 (top) | 18.72 (bottom) | |

The figures of 9e9c97a's schematic and extraction are from the bench of commit 5afac60 (code 0 over 4 to
16 ns); before it the extracted ring at tt read 882.86 and 521.89 MHz, and at ss the bench stopped at code
0 (design failures). The extracted ring runs at 0.563 (tt) and 0.572 (ss) of the bare schematic's speed at
code 63; review D3 put the end of 800 MHz at ss at 0.62. The same node capacitance as plain capacitors
gives 9.2 % (tt) and 9.1 % (ss) more at code 63 than the extraction: the rest of the layout's load is off
the ring nodes (each tail node carries 37 fF, of it 23 fF to its stage's outputs; each bank unit's middle
node 63 to 67 fF).

The bank bench on the extraction (a scratch copy of `signoff/octant.toml` with a `[[cell]]` entry giving
`octant_ring` the layout `build/layout/octant_ring.gds` and `parasitics = "c"`; `signoff sim SCRATCH bank
--corner C --samples 0 --out /tmp/ringctr-bank-ext-C`) did not finish: at tt and ff it ran into the bench's
40 minutes (0.6 to 1.0 minutes a code, two sessions at once on a shared machine) at codes 55 and 43, so
rows bank_step, ring_slope, bank_top and bank_bottom have no figure on the extraction, and ss was not
started. The free runs it printed (no figures of the bench, read from its log):

| codes | tt | ff |
|---|---|---|
| 0, 7, 8, 15, 16 | 521.89, 568.5, 592.3, 622.1, 661.2 | 651.62, 704.9, 725.1, 763.8, 821.2 |
| 31, 32, 39, 40 | 724.4, 732.3, 779.0, 805.2 | 882.6, 895.1, 948.9, 971.1 |
| largest steps so far | 6.29 % (15 to 16), 4.19 % (7 to 8), 3.36 % (39 to 40) | 7.52 % (15 to 16), 2.87 % (7 to 8), 2.34 % (39 to 40) |

The row bank_step allows 1.5 %. The schematic with 113.5 fF plain on every node steps 0.99 % (7 to 8),
0.95 % (15 to 16) and 0.89 % (31 to 32) at tt (scratch trials in the ring_alone deck), so the uneven bank
is the layout's, off the ring nodes. Each bit's middle net (the switches' drains under the loads, one met2
track a bit along every row) carries 12.6, 13.3, 19.6, 34.3, 50.4 and 63.3 fF for bits 0 to 5, and the
fixed load's 66.9 fF, against weights 1 to 32; where a switch is off, its middle net hangs on the node
through the load's channel. A scratch schematic with those capacitors to vdd moved the steps (31 to 32:
6.6 %) but not as the extraction does, so the cause is not settled.

What the span needs, estimated on the extraction itself (scratch: every stage device, the pairs, tails,
fixed loads, bank units and switches and the injection and quiet branches, given `m = k`; the wiring as
extracted; ring_alone's deck and bench):

| k | ss, codes 63 and 0 | ff, codes 63 and 0 | margin at ss (top), ff (bottom) |
|---|---|---|---|
| 1 (as drawn) | 744.37, 421.23 | 1067.3, 650.24 | -6.95 %, 18.72 % |
| 1.25 | 821.02, 450.69 | 1173.09, 696.41 | 2.63 %, 12.95 % |
| 1.35 | 848.27, 461.14 | 1210.12, 712.10 | 6.03 %, 10.99 % |

So the stage's load units (30 res_high_po and 64 PMOS units fixed, the bank's unit) and its tail and pair
about 1.35 times as large, 0.81 mA a stage at the tt trim against 0.6, bracket 800 MHz with 5 % at ss
and ff, before the wiring that larger devices add; 1.35 is a lower bound for the drawn ring. Every
scratch run took 1.5 to 2.1 minutes.

## Not yet done

- The span re-centred on the extraction: the stage's loads, tail and pair about 1.35 times as large
  (above) and the stage cell drawn again, and the bank's uneven steps on the extraction (6.3 to 7.5 % at
  the 15 to 16 carry) found and fixed; then the ring's layout key in `signoff/ring.toml` and
  `signoff/octant.toml` and every ring and loop row run again on the extracted ring. The bank bench on
  the extraction needs more than its 40 minutes (about 50 to 65 at 0.6 to 1.0 minutes a code).
- The p to n imbalance of 2.0 to 4.3 fF a stage since the node capacitors went, and stage 1's lock
  offset without its trimmed capacitor: spacing and lock rows not run.
- The planted layout fault and its `[[fault]]` entry.
