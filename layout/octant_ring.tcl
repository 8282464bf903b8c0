# octant_ring: the drawn ring's top cell (blocks/octant_ring.spice, .subckt octant_ring). Four stage
# cells abutted left to right (octant_ring_stage1, octant_ring_stage twice, octant_ring_stage4, from
# layout/octant_ring_stage.tcl) and the control cell octant_ring_ctl (layout/octant_ring_ctl.tcl)
# under them, joined by explicit paths; both subcell scripts are sourced, not copied.
#
# Build and check: make ring-layout (layout/ring_top.sh). Session 1 runs this file with Magic
# headless from the repository root (magic -dnull -noconsole -rcfile
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/octant_ring.tcl): the stage cells, the
# control cell and the top cell into build/layout/*.mag. Session 2 (ORT_CHECK=1) reads them back,
# extracts the flat netlist, writes build/layout/octant_ring.gds and counts Magic's drc(full) errors
# (in that order: Magic extracts no res_high_po after a GDS write or its DRC in the same session,
# and writes no res_high_po implant after its DRC).
# Units: um, painted on Magic's internal grid (snap internal, 0.005 um). Origin: the stage row's
# lower left; the control cell lies below it (negative y).
#
# Plan:
# - Stage row, y 0 to 72.1: stage k at x = 117 (k - 1); inputs and outputs abut on met2 (inn/outn at
#   y 10.3, inp/outp at 11.3), the global nets run on the stages' met3 tracks from edge to edge.
# - Closing path: o4n and o4p on met5 over the row (y 24 and 44, 20 um apart against coupling), from
#   a met4 drop onto stage 4's outputs at its right end to a met4 drop onto stage 1's inputs at its
#   left end, crossed as the schematic has it: o4n onto stage 1's inp (gate of xpair1a), o4p onto inn.
# - Control cell under the row, 3 um below it, placed so that its top-edge pins lie under stage 1's
#   output tracks: every output rises straight up on met4 (0.7 um pitch) from a via stack in the gap
#   to its stage track (bankgate0..5, vbp, vtail, ib on met3; o1n, o1p onto stage 1's output tracks on
#   met2) or to its closing line (o4n, o4p on met5). No ring-node path runs sideways.
# - Inputs: met2 from the control cell's left-edge pins to the top cell's left edge (x 0).
#   vss: a met3 strap from the control cell's bottom rail up to the row's vss rail; vdd: a met4 strap
#   from the control cell's top rail up to the row's vdd rail.
# - Ports in the order of .subckt octant_ring, each labelled on top-cell metal.
# Size: 468.00 x 362.87 um (169,823 um2): the row 468 x 72.1, the control cell 240.09 x 287.77.
# Last run (make ring-layout at the commit that added this file): Magic drc(full) 0 errors on the
# top cell and 0 on its flattened copy; KLayout sky130A_mr.drc (feol, beol, offgrid) 0 errors;
# netgen "Circuits match uniquely", pins equivalent, no property errors, against
# blocks/octant_ring.spice less its 8 cwire lines (layout/ring_top.sh).

namespace eval ort {
    variable SW 117.0      ;# stage width
    variable SH 72.1       ;# stage height
    variable GAP 3.0       ;# control cell top to row bottom
    variable Y4N 24.0      ;# closing lines (met5 centres)
    variable Y4P 44.0
    variable XL {3.0 5.0}  ;# left drops of o4n, o4p (stage 1 inputs)
    variable XR {463.0 464.5} ;# right drops of o4n, o4p (stage 4 outputs)
    variable O1X 88.0      ;# where o1n meets stage 1's output track (o1p 0.7 um right)
    # the stages' track y (layout/octant_ring_stage.tcl, ors::ports)
    variable TY
    array set TY {inn 10.3 inp 11.3 vtail 13.3 ib 14.6 vbp 63.1 bankgate0 64.4 bankgate1 65.4
        bankgate2 66.4 bankgate3 67.4 bankgate4 68.4 bankgate5 69.4}
    variable PORTS {injp injn inj_en rcode5 rcode4 rcode3 rcode2 rcode1 rcode0
        o1p o1n o2p o2n o3p o3n o4p o4n ib vdd vss}
}

proc ort::u {x} { return [expr {int(round($x * 200.0))}] }

proc ort::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# via2 with met2 0.045 um past it in x and met3 0.025 um past it (as ors::via2)
proc ort::via2 {x y} {
    rect m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# via3 (0.32) with met3 0.04 um past it in y, met4 0.005 um past it
proc ort::via3 {x y} {
    rect m3 [expr {$x-0.165}] [expr {$y-0.2}] [expr {$x+0.165}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# via4 (1.18) with met4 0.01 and met5 0.21 um past it; the met4 pad centred at xp
proc ort::via4 {xp y} {
    rect m4 [expr {$xp-0.6}] [expr {$y-0.6}] [expr {$xp+0.6}] [expr {$y+0.6}]
    rect m5 [expr {$xp-0.8}] [expr {$y-0.8}] [expr {$xp+0.8}] [expr {$y+0.8}]
    rect via4 [expr {$xp-0.59}] [expr {$y-0.59}] [expr {$xp+0.59}] [expr {$y+0.59}]
}

# a met4 vertical 0.33 um wide
proc ort::v4 {x y1 y2} { rect m4 [expr {$x-0.165}] $y1 [expr {$x+0.165}] $y2 }

# a met4 drop from a met5 line at ytop down onto a met2 track at y (via4, via3, via2)
proc ort::drop {x ytop y} {
    via4 $x $ytop
    v4 $x $y $ytop
    via3 $x [expr {$y + 0.4}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.6}]
    via2 $x $y
}

proc ort::label_port {name layer x1 y1 x2 y2 idx} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $idx
}

proc ort::draw {} {
    variable SW; variable SH; variable GAP; variable Y4N; variable Y4P
    variable XL; variable XR; variable O1X; variable TY; variable PORTS

    # the control cell's interface, from the variables of layout/octant_ring_ctl.tcl (internal units)
    foreach v {W H TRUNK TY INS} {
        if {![info exists ::$v]} { error "octant_ring_ctl.tcl did not leave $v" }
    }
    set CW [expr {$::W / 200.0}]
    set CH [expr {$::H / 200.0}]
    set px [dict create]
    dict for {n t} $::TRUNK {
        lassign $t t1 t2
        dict set px $n [expr {($t1 + $t2) / 400.0}]
    }
    # control cell origin: o1n's pin under O1X
    set x0 [expr {$O1X - [dict get $px o1n]}]
    set y0 [expr {-$GAP - $CH}]
    set yt [expr {-$GAP}]
    puts [format "CTL %.3f x %.3f um at (%.3f, %.3f)" $CW $CH $x0 $y0]

    snap internal
    cellname create octant_ring
    load octant_ring
    box values 0 0 0 0
    foreach k {0 1 2 3} c {octant_ring_stage1 octant_ring_stage octant_ring_stage octant_ring_stage4} {
        getcell $c child 0 0 parent [u [expr {$k * $SW}]] 0
    }
    getcell octant_ring_ctl child 0 0 parent [u $x0] [u $y0]

    # --- control outputs: via stacks in the gap, met4 straight up ---
    foreach n {bankgate0 bankgate1 bankgate2 bankgate3 bankgate4 bankgate5 vbp vtail ib} {
        set x [expr {$x0 + [dict get $px $n]}]
        # the met3 pin carried up into the gap, via3 there
        rect m3 [expr {$x-0.165}] [expr {$yt-0.5}] [expr {$x+0.165}] [expr {$yt+0.8}]
        via3 $x [expr {$yt + 0.4}]
        v4 $x [expr {$yt + 0.235}] [expr {$TY($n) + 0.165}]
        via3 $x $TY($n)
    }
    set vbot {}
    foreach n {o1n o1p o4n o4p} {
        set x [expr {$x0 + [dict get $px $n]}]
        rect m2 [expr {$x-0.225}] [expr {$yt-1.25}] [expr {$x+0.225}] [expr {$yt+0.6}]
        via2 $x [expr {$yt + 0.3}]
        # met3 from the pin's own via2 in the control cell (0.47 to 0.75 um under its edge) up
        rect m3 [expr {$x-0.165}] [expr {$yt-0.6}] [expr {$x+0.165}] [expr {$yt+1.5}]
        via3 $x [expr {$yt + 1.15}]
        dict set vbot $n [expr {$yt + 0.985}]
    }
    # o1n, o1p onto stage 1's output tracks (outn at inn's y, outp at inp's)
    foreach n {o1n o1p} t {inn inp} {
        set x [expr {$x0 + [dict get $px $n]}]
        v4 $x [dict get $vbot $n] [expr {$TY($t) + 0.565}]
        via3 $x [expr {$TY($t) + 0.4}]
        rect m3 [expr {$x-0.165}] [expr {$TY($t)-0.165}] [expr {$x+0.165}] [expr {$TY($t)+0.6}]
        via2 $x $TY($t)
    }
    # o4n, o4p up to their closing lines; each via4 pad sits over the column left of it, free
    # above the shorter path that used it (o1p's for o4n, o4n's for o4p)
    set x4n [expr {$x0 + [dict get $px o4n]}]
    set x4p [expr {$x0 + [dict get $px o4p]}]
    v4 $x4n [dict get $vbot o4n] $Y4N
    via4 [expr {$x0 + [dict get $px o1p]}] $Y4N
    rect m4 [expr {$x0 + [dict get $px o1p]}] [expr {$Y4N-0.6}] [expr {$x4n+0.165}] [expr {$Y4N+0.6}]
    v4 $x4p [dict get $vbot o4p] $Y4P
    via4 $x4n $Y4P
    rect m4 $x4n [expr {$Y4P-0.6}] [expr {$x4p+0.165}] [expr {$Y4P+0.6}]

    # --- the closing path: met5 lines, drops at both ends ---
    lassign $XL xln xlp
    lassign $XR xrn xrp
    rect m5 [expr {$xln-0.8}] [expr {$Y4N-0.8}] [expr {$xrn+0.8}] [expr {$Y4N+0.8}]
    rect m5 [expr {$xlp-0.8}] [expr {$Y4P-0.8}] [expr {$xrp+0.8}] [expr {$Y4P+0.8}]
    drop $xrn $Y4N $TY(inn)   ;# stage 4 outn = o4n
    drop $xrp $Y4P $TY(inp)   ;# stage 4 outp = o4p
    drop $xln $Y4N $TY(inp)   ;# o4n onto stage 1's inp (xpair1a's gate)
    drop $xlp $Y4P $TY(inn)   ;# o4p onto stage 1's inn

    # --- inputs to the left edge on met2 ---
    set ypin [dict create]
    foreach n $::INS {
        set y [expr {$y0 + [lindex [dict get $::TY $n] 0] / 200.0}]
        rect m2 0 [expr {$y-0.185}] [expr {$x0 + 0.5}] [expr {$y+0.185}]
        dict set ypin $n $y
    }

    # --- vss: the control cell's bottom rail (met2, 2 um) out to a met3 strap up to the row's rail ---
    set xs1 [expr {$x0 - 6.0}]
    set xs2 [expr {$x0 - 4.0}]
    rect m2 $xs1 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 2.0}]
    rect m3 $xs1 $y0 $xs2 2.0
    for {set x [expr {$xs1 + 0.4}]} {$x < $xs2 - 0.3} {set x [expr {$x + 0.6}]} {
        foreach y {0.5 1.5} { rect via2 [expr {$x-0.14}] [expr {$y0+$y-0.14}] [expr {$x+0.14}] [expr {$y0+$y+0.14}] }
    }
    # --- vdd: a met4 strap from the control cell's top rail (met2) up to the row's vdd rail (met3) ---
    set xv1 [expr {$x0 + 200.0}]
    set xv2 [expr {$xv1 + 2.0}]
    rect m2 $xv1 [expr {$yt - 2.0}] $xv2 [expr {$yt + 1.0}]
    rect m3 $xv1 [expr {$yt + 0.2}] $xv2 [expr {$yt + 2.0}]
    rect m4 $xv1 [expr {$yt + 1.0}] $xv2 $SH
    for {set x [expr {$xv1 + 0.4}]} {$x < $xv2 - 0.3} {set x [expr {$x + 0.6}]} {
        set y [expr {$yt + 0.5}]
        rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        set y [expr {$yt + 1.5}]
        rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        foreach y {70.6 71.6} { rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
    }

    # --- ports, in the order of .subckt octant_ring ---
    set i 1
    foreach n $PORTS {
        switch -glob -- $n {
            inj* - rcode* - ib {
                set y [dict get $ypin $n]
                label_port $n metal2 0 [expr {$y-0.185}] 0.5 [expr {$y+0.185}] $i
            }
            o1n - o1p {
                set x [expr {$x0 + [dict get $px $n]}]
                label_port $n metal4 [expr {$x-0.165}] [expr {$yt+2.0}] [expr {$x+0.165}] [expr {$yt+2.5}] $i
            }
            o4n { label_port $n metal5 [expr {$xln+1.0}] [expr {$Y4N-0.8}] [expr {$xln+2.0}] [expr {$Y4N+0.8}] $i }
            o4p { label_port $n metal5 [expr {$xlp+1.0}] [expr {$Y4P-0.8}] [expr {$xlp+2.0}] [expr {$Y4P+0.8}] $i }
            o2p - o2n - o3p - o3n {
                # on top-cell met2 over the abutment of the stage cells' output and input tracks
                set x [expr {[string index $n 1] * $SW}]
                set y [expr {[string index $n 2] eq "p" ? $TY(inp) : $TY(inn)}]
                rect m2 [expr {$x-0.3}] [expr {$y-0.15}] [expr {$x+0.3}] [expr {$y+0.15}]
                label_port $n metal2 [expr {$x-0.3}] [expr {$y-0.15}] [expr {$x+0.3}] [expr {$y+0.15}] $i
            }
            vdd - vss {
                # on top-cell met2 over stage 1's rail
                set y [expr {$n eq "vdd" ? $SH - 2.0 : 0.0}]
                rect m2 0 $y 1.0 [expr {$y + 2.0}]
                label_port $n metal2 0 $y 1.0 [expr {$y + 2.0}] $i
            }
        }
        incr i
    }
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set w [expr {($bx2 - $bx1) / 200.0}]
    set h [expr {($by2 - $by1) / 200.0}]
    puts [format "SIZE octant_ring %.2f x %.2f um, %.0f um2" $w $h [expr {$w * $h}]]
}

set ort_root [pwd]
set ort_out $ort_root/build/layout
file mkdir $ort_out
if {![info exists ::env(ORT_CHECK)]} {
    # the control cell: its script, with its final quit held back
    set ::ctl_library_only 1
    source $ort_root/layout/octant_ring_ctl.tcl
    cd $ort_root
    # the stage cells: ors::draw from their script
    set ::ors_library_only 1
    source $ort_root/layout/octant_ring_stage.tcl
    cd $ort_out
    foreach {name c2c sizes} {octant_ring_stage1 1 {7 14 5.6} octant_ring_stage 1 {} octant_ring_stage4 0 {}} {
        ors::draw $name $c2c {*}$sizes
        save $name.mag
    }
    ort::draw
    save octant_ring.mag
} else {
    cd $ort_out
    load octant_ring
    select top cell
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o octant_ring.ext.spice
    # the GDS before the DRC: once the DRC has loaded its CIF style, gds write leaves out the
    # res_high_po implant (86/20), and the GDS reads back as res_generic_po
    gds write octant_ring.gds
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why: [llength $boxes]"
        foreach b [lrange $boxes 0 4] { puts "  at [lmap v $b {expr {$v / 200.0}}]" }
        incr n [llength $boxes]
    }
    puts "MAGIC_DRC_COUNT $n"
    # the same rules on a flat copy (not saved): the generated device cells alone show met1 areas
    # that their context completes, which the hierarchical count leaves to each cell
    flatten octant_ring_flat
    load octant_ring_flat
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        puts "drc flat: $why: [llength $boxes]"
        incr n [llength $boxes]
    }
    puts "MAGIC_DRC_FLAT $n"
}
cd $ort_root
quit -noprompt
