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

## The ring on its extraction (study on branch ringctr, not merged)

With the node capacitors and `cwire` lines taken out of the schematic and the stage cell (layout and
schematic still matched, `make ring-layout` clean), `ring_alone` on the extraction (a scratch copy of
`signoff/ring.toml` with the layout key) read, in MHz at codes 63 / 0:

| ring | tt | ss | ff |
|---|---|---|---|
| schematic with node capacitors and `cwire` (commit f1ad79d) | 1021.40 / 570.39 | 861.79 / 471.54 | 1227.9 / 695.43 |
| extracted, no node capacitors (branch ringctr, 9e9c97a) | 882.86 / 521.76 | 744.37 / 421.23 | 1067.3 / 650.24 |
| margin_pct on the extraction (row ring_range, >= 5 %) | 10.36 | -6.95 | 18.72 |

The extraction is about 9 % slower at code 63 than a schematic with the same 113.5 fF of plain
capacitance on every node: each tail node carries 37 fF and each bank bit's middle net 12.6 to 63.3 fF.
The bank bench on the extraction ran past its 40 minutes at tt and ff (0.6 to 1.0 minutes a code); from
the free runs it printed, the steps at 15 to 16 read 6.29 % at tt and 7.52 % at ff against the 1.5 % of
bank_step (0.89 to 0.99 % on the scratch schematic), which points at the bits' middle nets, whose
capacitance does not follow the bits' weights. Scaling every stage device by k in the extracted netlist
(wiring as extracted) gave the ss top margin 2.63 % at k = 1.25 and 6.03 % at k = 1.35, with ff's bottom
margin 12.95 and 10.99 %: the stage needs about 1.35 times its loads, tail and pair, a lower bound since
larger devices add wiring.

## Not yet done

- The stage redrawn at about 1.35 times its loads, tail and pair, the bank's middle nets drawn so that
  their capacitance follows the bits' weights, the schematic's `cwire*` lines and node capacitors taken
  out (signoff's LVS refuses ideal elements; branch ringctr does this), the ring's layout key in `signoff/ring.toml` and `signoff/octant.toml`,
  and every ring and loop row run again on the extracted ring, with the free-run figures before and
  after extraction recorded here.
- The planted layout fault and its `[[fault]]` entry.
