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
| `octant_ring` | `layout/octant_ring.tcl` | 468.00 x 362.87 um (169,823 um2) | the four stages abutted in order, the ring closed on met5 with stage 1's crossover, the control cell under stage 1 with its outputs straight up on met4, every port labelled on metal in the top cell |

Figures of `make ring-layout` on a clean clone of commit 00973f3 (the merge of the top cell): Magic DRC 0
(also on a flattened copy), KLayout DRC 0, netgen "Circuits match uniquely" with no property errors,
against `blocks/octant_ring.spice` less its eight `cwire` lines (the schematic's wire estimates) and with
each res_high_po named by the width class that Magic extracts.

## Wiring capacitance a ring node

`signoff extract` on a scratch copy of `signoff/ring.toml` with `layout = "build/layout/{cell}.gds"`
("wrote build/extracted/octant_ring.spice"), summed by `python3 -m octant.node_caps` (every capacitor
touching the net), at commit a75c336:

| node | o1p | o1n | o2p | o2n | o3p | o3n | o4p | o4n |
|---|---|---|---|---|---|---|---|---|
| extracted parasitic capacitance, fF | 179.8 | 180.0 | 103.9 | 102.8 | 103.6 | 102.8 | 200.2 | 200.0 |

The schematic estimates 25 fF a node (`cwire*`) beside the node capacitors (`xnodecap*`, 79.6 fF on
stages 2 to 4 and 57.9 fF on stage 1 at tt), which were sized as the drawn ring's reserve. o2 and o3 use
that reserve almost exactly; o1 and o4 do not: the control cell's o1 and o4 trunks add about 76 and 57 fF,
and the 460 um closing path about 40 fF to each o4 node (an extraction with the control cell deleted).
Unequal node loads move the eight phases apart, so the extracted ring does not go into the benches until
the eight nodes are balanced.

## Not yet done

- The eight nodes balanced (floorplan of the control cell's taps and of the closing path).
- The schematic's `cwire*` lines removed (signoff's LVS refuses ideal elements), the node capacitors
  re-sized from the extraction, the ring's layout key in `signoff/ring.toml` and `signoff/octant.toml`,
  and every ring and loop row run again on the extracted ring, with the free-run figures before and
  after extraction recorded here.
- The planted layout fault and its `[[fault]]` entry.
