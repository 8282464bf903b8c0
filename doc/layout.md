# The drawn ring

`octant_ring` is drawn by a short Magic script for this block alone: `layout/octant_ring.tcl` places the
kit's Magic device generators (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1) in three subcells and
draws every wire as an explicit path. `make ring-layout` builds `build/layout/octant_ring.gds` (and the
`.mag` files) from the scripts, checks it (`layout/ring_top.sh`: Magic's drc(full) on the cell and on a
flattened copy, the kit's KLayout deck with FEOL, BEOL and off-grid, netgen against
`blocks/octant_ring.spice`) and writes the extraction that the benches simulate (`layout/extract.sh`).
`make ring-build`, which `make signoff` runs, does the same without judging: the sign-off's own DRC and
LVS judge it. Nothing of the build is committed.

| cell | script | size | what it holds |
|---|---|---|---|
| `octant_ring_stage1`, `octant_ring_stage`, `octant_ring_stage4` | `layout/octant_ring_stage.tcl` | 117.0 x 72.1 um each | one CML stage: the pair (ABBA fingers, dummies at both ends), the tail in two halves beside it, the two load sides mirrored about the centre line, each 4 rows of 16 bank units (a switch over its load in one column; each row's units of a bit side by side on a middle strap of their own; rows mirrored so that bits 5 to 2 and the fixed share have their centroid on the array's centre; a dummy unit at each row end), the fixed res_high_po loads, the node capacitors, the dummy c2c input stage (stages 2 and 3) |
| `octant_ring_ctl` | `layout/octant_ring_ctl.tcl` | 237.74 x 287.77 um | code drivers, bias mirror, load reference, swing reference divider (18 units and a dummy at each end), swing replica (its bank copy in the stages' pattern), the injection and quiet pairs under their coupling caps, ramps, steering (the two devices on each o1 node on one drain stripe), dump load |
| `octant_ring` | `layout/octant_ring.tcl` | 247.69 x 439.72 um (108,912 um2) | the ring folded: stages 1 and 2 in one row, stages 4 and 3 mirrored above them, the links 2 to 3 and 4 to 1 short vertical wires at the row ends, the crossover inside stage 1's pair; the control cell under the rows, o1 and o4 leaving its top row straight up; matching risers and met4 trims on o2 and o3; every port labelled on metal in the top cell |

`make ring-layout` at commit 56e0eac: Magic DRC 0 (and 0 flattened), KLayout DRC 0, netgen "Circuits
match uniquely" with no property errors; `make ring-stage`: the three stage cells 0, 0 and unique
matches, the three abutted Magic DRC 0.

## The extraction the benches simulate

`signoff/ring.toml` and `signoff/octant.toml` give the ring its layout and name
`build/extracted_own/octant_ring.spice` as its `extracted` netlist; signoff matches it against the
schematic before any bench runs. `layout/extract.sh` writes it from the GDS with Magic: flat,
capacitance only, parallel devices merged (`ext2spice merge conservative`, written as `mult` and `m`
so that the kit's mismatch, which scales with `mult`, draws as for the schematic's lines), then
`layout/lump_caps.py` re-references the couplings of under 0.5 fF to vss, each net keeping its
capacitance. Why not signoff's own extraction (`signoff extract`): it lists each of the ring's devices
on a line of its own (2,287 lines on the layout of 44d6d16), and a ring_alone run on it took 68 s
against 20 s on the merged one, with the same free run (706.67 and 706.66 MHz at code 63, tt).

| netlist (layout of 348d8b3, ring_alone at tt, codes 63 and 0) | device lines | capacitors | MHz | s a run |
|---|---|---|---|---|
| every coupling (octant_ring_full.spice) | 562 | 4,356 | 1100.6, 625.3 | 47.6 |
| couplings under 0.5 fF to vss (octant_ring.spice) | 562 | 1,235 | 1101.6, 623.95 | 24.0 |
| the same at ss | | | 926.4, 506.03 (every coupling: 925.57, 508.34) | |
| the same at ff | | | 1331.4, 775.05 (every coupling: 1330.2, 775.01) | |

The run times are of two runs one after the other on a shared machine. A transient of the ring alone
costs the same on the extraction as on the schematic (10.4 and 11.2 s for one 10 ns trial at tt,
ngspice alone, commit 56e0eac); the rest of a run is its operating points.

## Free run before and after extraction

ring_alone (row ring_range of `signoff/ring.toml`: the smaller margin of code 63 over 800 MHz and of
code 0 under it, at least 5 %), commit 56e0eac, `signoff sim CONFIG ring_alone --corner C --samples 0`:

| ring | tt | ss | ff |
|---|---|---|---|
| schematic, no wiring (a copy of signoff/ring.toml without the layout key), MHz at 63 and 0 | 1440.3, 794.43 | 1200.7, 644.27 | 1746.3, 983.45 |
| extracted, MHz at 63 and 0 | 1022.2, 577.18 | 862.62, 470.81 | 1232.1, 713.51 |
| extracted over schematic | 0.710, 0.727 | 0.718, 0.731 | 0.706, 0.726 |
| margin_pct, extracted | 27.77 | 7.83 | 10.81 |

## Wiring capacitance a ring node

`python3 -m octant.node_caps build/extracted_own/octant_ring_full.spice o1p ... o4n` (every capacitor
touching the net, node capacitors' own devices not counted), commit acf6be0:

| node | o1p | o1n | o2p | o2n | o3p | o3n | o4p | o4n |
|---|---|---|---|---|---|---|---|---|
| extracted wiring, fF | 67.7 | 74.3 | 76.7 | 80.5 | 75.2 | 78.6 | 73.6 | 78.7 |

Each node also carries its node capacitor (nfet, l 1.3: w 0.86 on stage 1, 2.8 on stages 2 and 3, 2.55
on stage 4), which centres the span on 800 MHz and evens the stages' delays (design failures, the drawn
ring). The n side of every stage carries 3.4 to 6.6 fF more than the p side (duty_err 0.39, 0.97 and
1.75 % at tt, ss and ff in the ring bench, against 3 %). Each bank segment's middle net carries 0.9 to
1.1 fF a unit (the stage cells' own extraction).

The bank gate lines carry 293, 301, 383, 495, 566 and 590 fF of wiring (bits 0 to 5, the extraction at
f6d21d5). A carry swings neighbouring lines in opposite directions, so their coupling counts twice on
both. Each gate's met3 track in the stage cells has a vdd shield under it (1.6 um pitch), a vdd strap
stands between two gate straps, and the switch gate tracks run 0.8 um apart with the fixed share's vss
track between bits 4 and 3. Neighbouring lines now couple by 33 to 63 fF (bit 3 to bit 4 36.5 fF,
against 152 fF before); most of what is left is in the control cell's trunks and the risers over stages
1 and 4.

## How it got here

- The first floorplan gave 103 to 200 fF a node; folding the ring balanced the nodes at 118 fF
  (commit 44d6d16). With one middle track a bit along every row the bank stepped 6.3 to 7.5 % at the 15
  to 16 carry, and the ring reached only 744.37 MHz at code 63 at ss (branch ringctr).
- A bank switched at its gates (branch gatebank) made the ring fast and small, but its on level, vbp
  at 0.3 V, could not take the gate lines' charge, and gates on vss lost the temperature law.
- The source-switched bank with a middle net for each row's units of a bit, and the injection and quiet
  gate nets drawn short (104 to 120 fF down to 16 to 18 fF), give the figures above.

## Not yet done

- spacing_sys at ss: 0.671 degrees against 0.4 (tt 0.304, ff 0.373; the CI check at 3028c5d, 0.601 at
  d7143fa before the gate lines were shielded): stage 1's speed against the others moves with the
  corner (signoff/pending).
- carry_skew at ff, 125 C, 1.71 V: 69.5 ps against 50, a crossing outside the sign-off's corners
  (signoff/pending, crossing_carry_ff_hot).
- Since the gate lines were shielded, release_pulse reads 44.05, 45.49 and 41.97 % at tt, ss and ff
  against 47.31, 47.32 and 43.56 % before (CI checks at 3028c5d and d7143fa); the held codes and their
  offsets moved too (tt code 31 at +0.43 % against code 30 at -0.16 %). Met, not looked into further.
