#!/bin/sh
# Builds the stage cells (layout/octant_ring_stage.tcl) into OUTDIR and checks them: Magic's DRC
# (full style), the kit's KLayout deck (FEOL, BEOL, off-grid) on the GDS that Magic writes, and
# netgen between Magic's extraction and the cells' lines of blocks/octant_ring.spice; Magic's DRC on
# three cells abutted as in the ring.
# Prints every count and verdict; exits nonzero on any DRC error or LVS mismatch.
# Usage: layout/ring_stage.sh [OUTDIR]   (make ring-stage)
set -e
out=$(mkdir -p "${1:-build/layout}" && cd "${1:-build/layout}" && pwd)
cells="octant_ring_stage1 octant_ring_stage octant_ring_stage4"
magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
rm -f "$out"/*.mag "$out"/*.size "$out"/*.ext "$out"/*.spice "$out"/*.gds "$out"/*.lyrdb \
    "$out"/*.lvs.txt
# session 1 draws and saves; session 2 reads back, extracts, counts DRC, writes GDS
ORS_OUT="$out" $magic layout/octant_ring_stage.tcl > "$out/magic_draw.log" 2>&1
if grep -q "^Error" "$out/magic_draw.log"; then
    grep "^Error" "$out/magic_draw.log"; echo "ring-stage: FAILED (drawing)"; exit 1
fi
ORS_OUT="$out" ORS_CHECK=1 $magic layout/octant_ring_stage.tcl > "$out/magic_check.log" 2>&1
status=0

ports="inp inn outp outn bankgate0 bankgate1 bankgate2 bankgate3 bankgate4 bankgate5 vbp vtail ib vdd vss"
sub() {  # NAME STAGE PREVIOUS-STAGE WITH-C2C: the stage's lines, ports renamed
    {
        echo ".subckt $1 $ports"
        sed -n "/^xpair$2a /,/^$/p" blocks/octant_ring.spice | grep "^x"
        if [ "$4" = 1 ]; then
            grep -E "^x(c2ctail|c2cp|c2cn|c2cloadp|c2cloadn)$2 " blocks/octant_ring.spice
        fi
        echo ".ends"
    } | sed -E "s/ \\$ .*//; s/\\bo$3p\\b/$5/g; s/\\bo$3n\\b/$6/g; s/\\bo$2p\\b/outp/g; s/\\bo$2n\\b/outn/g" \
        > "$out/$1.sch.spice"
}
# stage 1 takes the ring's crossover in its pair: o4n drives xpair1a (the cell's inn), o4p xpair1b
sub octant_ring_stage1 1 4 0 inp inn
sub octant_ring_stage 2 1 1 inp inn
sub octant_ring_stage4 4 3 0 inp inn
cat > "$out/lvs_setup.tcl" <<TCL
source \$::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
# netgen's own rule: a device with every pin on one net (the dummies, all on vss or vdd) is left out
ignore shorted sky130_fd_pr__nfet_01v8
ignore shorted sky130_fd_pr__pfet_01v8
# Magic names a 1.41 um res_high_po by its width and gives no w; the schematic gives w = 1.41:
# compare the class as one, and l
equate classes "-circuit1 sky130_fd_pr__res_high_po_1p41" "-circuit2 sky130_fd_pr__res_high_po"
property "-circuit2 sky130_fd_pr__res_high_po" delete w
TCL

for c in $cells; do
    [ -s "$out/$c.size" ] || { echo "ring-stage: FAILED ($c not drawn)"; exit 1; }
    echo "SIZE $c $(cat "$out/$c.size") um"
    n=$(sed -n "s/^MAGIC_DRC $c //p" "$out/magic_check.log")
    echo "MAGIC_DRC $c ${n:-missing}"
    [ "$n" = 0 ] || status=1
    klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" -rd input="$out/$c.gds" \
        -rd top_cell=$c -rd report="$out/$c.lyrdb" -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
        > "$out/$c.klayout.log" 2>&1 || true
    k=missing
    [ -s "$out/$c.lyrdb" ] && k=$(grep -c "<item>" "$out/$c.lyrdb" || true)
    echo "KLAYOUT_DRC $c $k"
    [ "$k" = 0 ] || status=1
    netgen -batch lvs "$out/$c.spice $c" "$out/$c.sch.spice $c" "$out/lvs_setup.tcl" "$out/$c.lvs.txt" \
        > "$out/$c.netgen.log" 2>&1 || true
    verdict=$(grep -E "^Final result:" "$out/$c.lvs.txt" | tail -1)
    props=$(grep -c "Property errors were found" "$out/$c.lvs.txt" || true)
    echo "LVS $c: ${verdict:-no verdict} (property errors: $props)"
    { grep -q "^Final result: Circuits match uniquely" "$out/$c.lvs.txt" && [ "$props" = 0 ]; } || status=1
done
n=$(sed -n "s/^MAGIC_DRC_ABUT //p" "$out/magic_check.log")
echo "MAGIC_DRC_ABUT stage1+stage+stage4 ${n:-missing}"
[ "$n" = 0 ] || status=1
[ $status = 0 ] && echo "ring-stage: clean" || echo "ring-stage: FAILED"
exit $status
