# Magic's checks on a cell built into build/layout: a flat extraction for netgen, then the full DRC count.
# The cell's name comes in the environment as CELL. Extraction goes first: after the DRC has loaded its
# CIF style, Magic 8.3.629 extracts no res_high_po devices.
set cell $env(CELL)
cd build/layout
load $cell
select top cell
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o $cell.ext.spice
drc style drc(full)
drc check
drc catchup
drc count total
set n 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why: [llength $boxes]"
    incr n [llength $boxes]
}
puts "MAGIC_DRC_COUNT $n"
quit -noprompt
