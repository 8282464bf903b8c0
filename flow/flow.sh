#!/usr/bin/env bash
# octant_logic from RTL to a routed GDS with OpenROAD-flow-scripts on sky130hd, then its checks on
# what the flow left: timing at the slow and fast Liberty corners under the SDC's derate, DRC (the
# detailed router's count and KLayout's deck on the GDS), LVS (Magic's extraction of the GDS against
# the routed netlist in netgen) and antennas. Prints the figures as "name = number"; any step that
# fails, times out or leaves a report that can't be read stops it with a non-zero exit.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$root/build/flow
cores=${NUM_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

fail() { echo "flow: $*" >&2; exit 1; }
number() { [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$2: no number in its report ('$1')"; echo "$1"; }

rm -rf "$out"
mkdir -p "$out/check"
base=$out/results/sky130hd/octant_logic/base
logs=$out/logs/sky130hd/octant_logic/base
check=$out/check
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$(date +%s)

# FLOW
timeout 40m make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
  NUM_CORES="$cores" finish > "$out/flow.log" 2>&1 || fail "the ORFS flow failed (build/flow/flow.log)"
for f in 6_final.odb 6_final.gds 6_final.spef; do [ -s "$base/$f" ] || fail "no $f"; done
flow_minutes=$(( ($(date +%s) - start + 30) / 60 ))

# TIMING, ANTENNAS AND THE NETLIST, from the final database
cat > "$check/final.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $base/6_final.odb
read_sdc $root/flow/octant_logic.sdc
read_spef $base/6_final.spef
set_propagated_clock [all_clocks]
report_checks -path_delay max -scenes slow -format slack_only > $check/setup_slow.txt
report_checks -path_delay min -scenes fast -format slack_only > $check/hold_fast.txt
report_checks -path_delay max -scenes slow -group_path_count 3 > $check/setup_paths.txt
report_checks -path_delay min -scenes fast -group_path_count 3 > $check/hold_paths.txt
check_setup -verbose
check_antennas
report_design_area
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[\$inst getMaster] isFiller] && [[\$inst getMaster] getType] ne "CORE_WELLTAP"} { incr cells }
}
puts "logic cells: \$cells"
write_verilog -include_pwr_gnd $check/octant_logic.v
EOF
timeout 10m openroad -no_splash -exit -threads "$cores" "$check/final.tcl" > "$check/final.log" 2>&1 \
  || fail "openroad on 6_final.odb failed (build/flow/check/final.log)"
worst() { awk '$NF ~ /^-?[0-9]+(\.[0-9]+)?$/ {n++; if (n == 1 || $NF < w) w = $NF} END {if (n) print w}' "$1"; }
setup=$(number "$(worst "$check/setup_slow.txt")" "setup at the slow corner")
hold=$(number "$(worst "$check/hold_fast.txt")" "hold at the fast corner")
antenna=$(number "$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$check/final.log")" "check_antennas")

# DRC: the router's last count, then KLayout's deck on the GDS with the pins (datatype 16 only in
# the flow's GDS) copied onto the drawing layers
route_drc=$(number "$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)" "detailed route DRC")
cat > "$check/pins.py" <<'EOF'
import pya
layout = pya.Layout()
layout.read(source)
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.datatype == 16:
        drawing = layout.layer(info.layer, 20)
        for cell in layout.each_cell():
            cell.shapes(drawing).insert(cell.shapes(index))
layout.write(target)
EOF
timeout 5m klayout -b -r "$check/pins.py" -rd source="$base/6_final.gds" -rd target="$check/drc.gds" \
  > "$check/pins.log" 2>&1 || fail "the pin copy failed"
timeout 20m klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
  -rd input="$check/drc.gds" -rd report="$check/drc.xml" -rd top_cell=octant_logic \
  -rd feol=true -rd beol=true -rd offgrid=true -rd thr="$cores" > "$check/klayout.log" 2>&1 \
  || fail "KLayout's DRC failed"
grep -q "</report-database>" "$check/drc.xml" || fail "KLayout's DRC report is incomplete"
klayout_drc=$(grep -c "<item>" "$check/drc.xml" || true)

# LVS: Magic's extraction of the GDS against the routed netlist
cat > "$check/extract.tcl" <<EOF
gds readonly true
gds read $base/6_final.gds
load octant_logic
select top cell
file mkdir $check/ext
extract path $check/ext
extract no all
extract all
ext2spice lvs
ext2spice -p $check/ext -o $check/octant_logic.spice
quit -noprompt
EOF
timeout 10m magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
  "$check/extract.tcl" > "$check/extract.log" 2>&1 || fail "Magic's extraction failed"
[ -s "$check/octant_logic.spice" ] || fail "Magic wrote no extraction"
cat > "$check/lvs.tcl" <<EOF
set layout [readnet spice $check/octant_logic.spice]
set netlist [readnet spice $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog $check/octant_logic.v \$netlist
lvs "\$layout octant_logic" "\$netlist octant_logic" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl $check/lvs.out
EOF
timeout 10m netgen -batch source "$check/lvs.tcl" > "$check/netgen.log" 2>&1 || fail "netgen failed"
grep -q "^Final result" "$check/lvs.out" || fail "netgen gave no result"
if grep -q "^Final result: Circuits match uniquely.$" "$check/lvs.out" \
  && ! grep -q "Property errors were found" "$check/lvs.out"; then
  lvs=0
else
  lvs=$(grep -ciE "mismatch|no matching|property errors" "$check/lvs.out" || true)
  [ "$lvs" -gt 0 ] || lvs=1
fi

echo "flow: $flow_minutes min to the GDS on $cores cores; $(sed -n 's/^logic cells: //p' "$check/final.log") logic cells; $(grep -m1 '^Design area' "$check/final.log")"
echo "flow: detailed-route DRC $route_drc, KLayout DRC $klayout_drc"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drc_errors = $((route_drc + klayout_drc))"
echo "lvs_errors = $lvs"
echo "antenna_violations = $antenna"
