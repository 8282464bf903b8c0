#!/bin/sh
# The drawn ring's extraction that the benches simulate: Magic's flat, capacitance-only extraction of
# build/layout/octant_ring.gds (make ring-layout builds it) into build/extracted_own/octant_ring.spice,
# with parallel devices merged (ext2spice merge conservative: devices with the same terminals, model and
# size as one line with mult and m). signoff's own extraction lists each of the ring's 2,287 devices on
# its own line; merged they are about 400 lines, and the ring's free run is the same (706.66 against
# 706.67 MHz at tt, code 63, ring_alone on commit 44d6d16's layout) in a third of the time. signoff/ring.toml and
# signoff/octant.toml name this file as the ring's `extracted` netlist, which signoff matches against
# the schematic before any bench runs.
# Written here: the subcircuit named octant_ring with the schematic's port order (the top cell's port
# labels give it); M=n as mult=n m=n, since the kit's mismatch scales with mult and ngspice's
# multiplier is m; the control cell's nets that the stages share (vbp, vbpon, vtail, bankgate0 to 5)
# without their instance prefix, so that benches can probe xring.bankgateN; then layout/lump_caps.py
# moves the couplings of under 0.5 fF to vss, each net keeping its capacitance (octant_ring_full.spice
# keeps them all: the same free run within 0.2 %, in twice the time).
# Usage: layout/extract.sh   (from the repository root, after layout/ring_top.sh)
set -e
gds=build/layout/octant_ring.gds
out=build/extracted_own
[ -s $gds ] || { echo "extract: $gds missing (make ring-layout)"; exit 1; }
mkdir -p $out
rm -f $out/*
cat > $out/extract.tcl <<TCL
gds read $PWD/$gds
load octant_ring
flatten octant_ring_flat
load octant_ring_flat
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge conservative
ext2spice -o $PWD/$out/octant_ring_flat.spice octant_ring_flat
quit -noprompt
TCL
(cd $out && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl > extract.log 2>&1)
[ -s $out/octant_ring_flat.spice ] || { echo "extract: Magic wrote no netlist (see $out/extract.log)"; exit 1; }
sed -e 's/^\.subckt octant_ring_flat /.subckt octant_ring /' \
    -e 's/^\.ends.*/.ends octant_ring/' \
    -e 's/ M=\([0-9][0-9]*\)/ mult=\1 m=\1/' \
    -e 's/octant_ring_ctl_0\.\(vbpon\|vbp\|vtail\|bankgate[0-5]\)\([ \n]\|$\)/\1\2/g' \
    -e '1s/.*/* octant_ring, extracted by layout\/extract.sh (Magic, capacitance only, parallel devices merged)/' \
    $out/octant_ring_flat.spice > $out/octant_ring_full.spice
python3 layout/lump_caps.py $out/octant_ring_full.spice $out/octant_ring.spice
echo "extract: $(grep -c '^X' $out/octant_ring.spice) device lines, $(grep -c '^C' $out/octant_ring.spice) capacitors, $(grep -o 'mult=[0-9]*' $out/octant_ring.spice | sed 's/mult=//' | awk '{n+=$1} END {print n+0}') devices in merged lines; wrote $out/octant_ring.spice"
