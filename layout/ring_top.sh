#!/bin/sh
# Builds the drawn ring's top cell (layout/octant_ring.tcl: stage cells, control cell, top cell) into
# build/layout and checks it: Magic's drc(full) on the top cell, the kit's KLayout deck (FEOL, BEOL,
# off-grid) on build/layout/octant_ring.gds, and netgen between Magic's flat extraction and
# build/layout/octant_ring.ref.spice: blocks/octant_ring.spice (less any cwire line, a wire estimate
# that the extraction replaces), with each res_high_po named by its width's class as Magic
# extracts it (as the control cell's check does). Shorted dummies are dropped, as the sign-off LVS does.
# Prints every count and verdict; exits nonzero on any DRC error or anything but a unique match, or with
# RING_JUDGE=0 only when the drawing fails (make ring-build: the sign-off's own DRC and LVS judge it).
# Usage: layout/ring_top.sh   (make ring-layout, from the repository root)
set -e
out=build/layout
magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
mkdir -p $out
# the control cell's script reads back cells it finds: start from none
rm -rf $out/ctl_* $out/octant_ring*
$magic layout/octant_ring.tcl > $out/octant_ring.build.log 2>&1
if grep -q "^Error" $out/octant_ring.build.log || [ ! -s $out/octant_ring.mag ]; then
    grep "^Error" $out/octant_ring.build.log; echo "ring-layout: FAILED (drawing)"; exit 1
fi
grep "^SIZE octant_ring " $out/octant_ring.build.log
ORT_CHECK=1 $magic layout/octant_ring.tcl > $out/octant_ring.check.log 2>&1
status=0

n=$(sed -n 's/^MAGIC_DRC_COUNT //p' $out/octant_ring.check.log)
grep "^drc:" $out/octant_ring.check.log || true
echo "MAGIC_DRC octant_ring ${n:-missing}"
[ "$n" = 0 ] || status=1
f=$(sed -n 's/^MAGIC_DRC_FLAT //p' $out/octant_ring.check.log)
grep "^drc flat:" $out/octant_ring.check.log || true
echo "MAGIC_DRC octant_ring flattened ${f:-missing}"
[ "$f" = 0 ] || status=1

klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" -rd input="$PWD/$out/octant_ring.gds" \
    -rd top_cell=octant_ring -rd report="$PWD/$out/octant_ring.lyrdb" -rd feol=1 -rd beol=1 -rd offgrid=1 \
    -rd thr=1 > $out/octant_ring.klayout.log 2>&1 || true
k=missing
[ -s $out/octant_ring.lyrdb ] && k=$(grep -c "<item>" $out/octant_ring.lyrdb || true)
echo "KLAYOUT_DRC octant_ring $k"
[ "$k" = 0 ] || status=1

sed -e '/^cwire/d' -e 's/ *\$.*//' \
    -e 's/sky130_fd_pr__res_high_po w=\([0-9]\)\.\([0-9][0-9]\)/sky130_fd_pr__res_high_po_\1p\2/' \
    blocks/octant_ring.spice > $out/octant_ring.ref.spice
echo "reference: $(grep -c '^cwire' blocks/octant_ring.spice) cwire lines removed"
{
    echo "source \$::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl"
    echo "# a device with every pin on one net (the dummies) is left out"
    for c in nfet_01v8 pfet_01v8 res_high_po_0p35 res_high_po_0p69 res_high_po_1p41; do
        echo "ignore shorted sky130_fd_pr__$c"
    done
} > $out/octant_ring.lvs_setup.tcl
(cd $out && netgen -batch lvs "octant_ring.ext.spice octant_ring" "octant_ring.ref.spice octant_ring" \
    octant_ring.lvs_setup.tcl octant_ring.lvs.txt > octant_ring.netgen.log 2>&1) || true
verdict=$(grep -E "^Final result:" $out/octant_ring.lvs.txt | tail -1)
props=$(grep -c "Property errors were found" $out/octant_ring.lvs.txt || true)
echo "LVS octant_ring: ${verdict:-no verdict} (property errors: $props)"
{ grep -q "^Final result: Circuits match uniquely" $out/octant_ring.lvs.txt && [ "$props" = 0 ]; } || status=1
[ $status = 0 ] && echo "ring-layout: clean" || echo "ring-layout: FAILED"
[ "${RING_JUDGE:-1}" = 0 ] && exit 0
exit $status
