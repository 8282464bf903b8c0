# octant_ring: the drawn ring's top cell (blocks/octant_ring.spice, .subckt octant_ring). The four
# stage cells (octant_ring_stage1, octant_ring_stage twice, octant_ring_stage4, from
# layout/octant_ring_stage.tcl) folded into two rows of two, and the control cell octant_ring_ctl
# (layout/octant_ring_ctl.tcl) under them, joined by explicit paths; both subcell scripts are
# sourced, not copied.
#
# Build and check: make ring-layout (layout/ring_top.sh). Session 1 runs this file with Magic
# headless from the repository root (magic -dnull -noconsole -rcfile
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/octant_ring.tcl): the stage cells, the
# control cell and the top cell into build/layout/*.mag. Session 2 (ORT_CHECK=1) reads them back,
# extracts the flat netlist, writes build/layout/octant_ring.gds and counts Magic's drc(full) errors
# (in that order: Magic extracts no res_high_po after a GDS write or its DRC in the same session,
# and writes no res_high_po implant after its DRC).
# Node loads: signoff extract on a copy of signoff/ring.toml with layout = "build/layout/{cell}.gds",
# then python3 -m octant.node_caps build/extracted/octant_ring.spice o1p o1n o2p o2n o3p o3n o4p o4n.
# Units: um, painted on Magic's internal grid (snap internal, 0.005 um). Origin: row A's lower left;
# the control cell lies below it (negative y).
#
# Plan:
# - Row A, y 0 to 72.1: stage 1 at x 0, stage 2 at x 117, both upside down (vdd rail at the bottom,
#   the ring tracks at y 61.8 (inn/outn) and 60.8 (inp/outp)); stage 1's outputs abut stage 2's inputs.
# - Row B, 0.5 um above (the two vss rails apart: merged they would be wide metal): stage 4 over
#   stage 1 and stage 3 over stage 2, both mirrored left to right, tracks at y 82.9 and 83.9; stage 3's
#   outputs abut stage 4's inputs. Turned by 180 degrees about the fold's centre, row A is row B.
# - Links: o2 (stage 2 out to stage 3 in) and o4 (stage 4 out to stage 1 in) on met3 verticals 1 and
#   3 um outside the right and left edges, 22 um each, straight: stage 1 takes the ring's crossover
#   in its pair (o4n drives xpair1a from the cell's inn), so that o4n and o4p see the same input tracks.
# - Control cell 3 um under row A, its output column over stage 1's left end: bankgate0..5, vbp,
#   vtail and ib rise on met4 over stages 1 and 4 to both rows' met3 tracks. The ring's taps leave its
#   top row straight up (o1 from the steering drains, o4 from the quiet pair's coupling caps) and rise
#   on met4 onto stage 1's output tracks (o1) and input tracks (o4), 64 um.
# - Balance: o3 and o2 carry the same risers from stage 3's output and input tracks up to 3 um over
#   row B, open at the top; trims (met4 over a row's outer vdd rail, TRIMS) even out the control cell's
#   own load on o1 and o4 (about 10 fF) and the rest.
# - Inputs: met2 from the control cell's left-edge pins to the top cell's left edge. vss: a met3 strap
#   from the control cell's bottom rail up its left side, met4 up to the rows' vss rails at the seam;
#   vdd: a met4 strap from the control cell's top rail up over both rows' vdd rails (x VX).
# - Ports in the order of .subckt octant_ring, each labelled on top-cell metal.
# Size: 247.69 x 439.72 um (108,912 um2): the fold 234 x 144.7, the control cell 237.74 x 287.77.
# Last run (make ring-layout at the commit that wrote these lines): Magic drc(full) 0 errors on the
# top cell and 0 on its flattened copy; KLayout sky130A_mr.drc (feol, beol, offgrid) 0 errors;
# netgen "Circuits match uniquely", pins equivalent, no property errors, against
# blocks/octant_ring.spice less its 8 cwire lines (layout/ring_top.sh). Node loads, fF (p/n):
# o1 118.1/118.4, o2 118.3/118.2, o3 118.3/118.3, o4 117.9/118.8.

namespace eval ort {
    variable SW 117.0      ;# stage width
    variable SH 72.1       ;# stage height
    variable GAP 3.0       ;# control cell top to the fold's bottom
    variable SEAM 0.5      ;# between the rows' vss rails (merged, 4 um of met1 would be wide metal)
    variable X0 -4.5       ;# control cell's left edge: its outputs' column over stage 1's left end
    variable LX {1.0 3.0}  ;# the links' verticals (n, p), this far out of the fold's side edges
    # trims: node, length (um) from its riser along its row's outer vdd rail (negative: to the left),
    # rail half; by the extraction about 0.24 fF an um at full width (1.6 um), 0.22 on a half (0.75)
    variable TRIMS {o3n -34.5 full o3p 38 hi o2p -21.5 lo o2n 25 full o1n -18 hi}
    # the dummy risers: o3's (as o1n's, o1p's, onto stage 3's outn and outp) and o2's (as o4n's,
    # o4p's, onto stage 3's inn and inp), and the vdd strap
    variable O3X {o1n 130.0 o1p 140.0}
    variable O2X {o4n 195.2 o4p 185.0}
    variable VX 231.3
    # the stages' track y, cell coordinates (layout/octant_ring_stage.tcl, ors::ports)
    variable TY
    array set TY {inn 10.3 inp 11.3 vtail 13.3 ib 14.6 vbp 59.5 bankgate0 61.4 bankgate1 63.0
        bankgate2 64.6 bankgate3 66.2 bankgate4 67.8 bankgate5 69.4}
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

# a met4 vertical 0.33 um wide
proc ort::v4 {x y1 y2} { rect m4 [expr {$x-0.165}] $y1 [expr {$x+0.165}] $y2 }

# the fold: row A (stages 1, 2) upside down, row B (stages 4, 3) mirrored left to right above it;
# a stage track's y in the top cell, and the side of the track a riser comes from (-1 below, +1 above)
proc ort::ya {t} { variable SH; variable TY; return [expr {$SH - $TY($t)}] }
proc ort::yb {t} { variable SH; variable SEAM; variable TY; return [expr {$SH + $SEAM + $TY($t)}] }

# a met4 riser landing on a stage's met2 track at (x, y), coming from side s (-1: from below in row
# A, +1: from above in row B), from yend: via2 on the track, a met3 pad out to via3 on the riser's
# side (the drop's cell-side geometry is the same in both rows)
proc ort::land {x y s yend} {
    via2 $x $y
    rect m3 [expr {$x-0.165}] [expr {$y - $s*0.165}] [expr {$x+0.165}] [expr {$y + $s*0.6}]
    via3 $x [expr {$y + $s*0.4}]
    v4 $x [expr {$y + $s*0.235}] $yend
}

# a link between the fold's rows beside a side edge at xe (d = -1 left, +1 right): a met3 vertical
# at xv from y1 to y2, met2 stubs from the stage tracks at y1 and y2 out to it
proc ort::link {xe d xv y1 y2} {
    foreach y [list $y1 $y2] {
        rect m2 [expr {$xe - $d*0.3}] [expr {$y-0.15}] [expr {$xv + $d*0.185}] [expr {$y+0.15}]
        via2 $xv $y
    }
    rect m3 [expr {$xv-0.165}] [expr {min($y1,$y2)-0.165}] [expr {$xv+0.165}] [expr {max($y1,$y2)+0.165}]
}

proc ort::label_port {name layer x1 y1 x2 y2 idx} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $idx
}

proc ort::draw {} {
    variable SW; variable SH; variable GAP; variable SEAM; variable X0; variable LX; variable TY; variable PORTS
    variable O2X; variable O3X; variable VX

    # the control cell's interface, from the variables of layout/octant_ring_ctl.tcl (internal units)
    foreach v {W H TRUNK TY INS EXITX} {
        if {![info exists ::$v]} { error "octant_ring_ctl.tcl did not leave $v" }
    }
    set CW [expr {$::W / 200.0}]
    set CH [expr {$::H / 200.0}]
    set px [dict create]
    dict for {n t} $::TRUNK {
        lassign $t t1 t2
        dict set px $n [expr {($t1 + $t2) / 400.0}]
    }
    set x0 $X0
    set y0 [expr {-$GAP - $CH}]
    set yt [expr {-$GAP}]
    set W2 [expr {2 * $SW}]
    set H2 [expr {2 * $SH + $SEAM}]
    puts [format "CTL %.3f x %.3f um at (%.3f, %.3f)" $CW $CH $x0 $y0]
    set ex [dict create]
    dict for {n e} $::EXITX {
        dict set ex $n [expr {$x0 + [lindex $e 0] / 200.0}]
        puts [format "EXIT %s x %.3f (%s)" $n [dict get $ex $n] [lindex $e 1]]
    }
    # o4 lands on stage 1's input tracks (x 0 to 51.5), o1 on its output tracks (67.6 to 117)
    foreach n {o4n o4p} { if {[dict get $ex $n] < 0.5 || [dict get $ex $n] > 50.0} { error "$n exit off stage 1's inputs" } }
    foreach n {o1n o1p} { if {[dict get $ex $n] < 68.5 || [dict get $ex $n] > 116.5} { error "$n exit off stage 1's outputs" } }

    snap internal
    cellname create octant_ring
    load octant_ring
    box values 0 0 0 0
    # row A upside down: stage 1, stage 2; row B mirrored: stage 4 over stage 1, stage 3 over stage 2
    getcell octant_ring_stage1 v child 0 [u $SH] parent 0 0
    getcell octant_ring_stage v child 0 [u $SH] parent [u $SW] 0
    getcell octant_ring_stage4 h child [u $SW] 0 parent 0 [u [expr {$SH + $SEAM}]]
    getcell octant_ring_stage h child [u $SW] 0 parent [u $SW] [u [expr {$SH + $SEAM}]]
    getcell octant_ring_ctl child 0 0 parent [u $x0] [u $y0]

    # --- control outputs: via stacks in the gap, met4 up over stages 1 and 4 to both rows' tracks ---
    foreach n {bankgate0 bankgate1 bankgate2 bankgate3 bankgate4 bankgate5 vbp vtail ib} {
        set x [expr {$x0 + [dict get $px $n]}]
        if {$x < 0.5} { error "$n strap off the stage tracks" }
        rect m3 [expr {$x-0.165}] [expr {$yt-0.5}] [expr {$x+0.165}] [expr {$yt+0.8}]
        via3 $x [expr {$yt + 0.4}]
        v4 $x [expr {$yt + 0.235}] [expr {[yb $n] + 0.165}]
        via3 $x [ya $n]
        via3 $x [yb $n]
    }

    # --- the ring's taps: o1 onto stage 1's output tracks, o4 onto its input tracks, each straight
    # up from its exit; o3 and o2 carry the same risers turned by 180 degrees (o1's from stage 3's
    # output tracks at O3X, o4's from its input tracks at O2X), up to 3 um over row B, open there ---
    foreach n {o1n o1p} t {inn inp} {
        set x [dict get $ex $n]
        foreach s {-1 1} {
            # s = -1: the tap; s = +1: its image in row B
            set xx [expr {$s < 0 ? $x : [dict get $O3X $n]}]
            set c [expr {$s < 0 ? 0.0 : $H2}]
            set m [expr {-$s}]
            rect m2 [expr {$xx-0.225}] [expr {$c + $m*($yt-1.25)}] [expr {$xx+0.225}] [expr {$c + $m*($yt+0.6)}]
            via2 $xx [expr {$c + $m*($yt+0.3)}]
            rect m3 [expr {$xx-0.165}] [expr {$c + $m*($yt-0.3)}] [expr {$xx+0.165}] [expr {$c + $m*($yt+1.5)}]
            via3 $xx [expr {$c + $m*($yt+1.15)}]
            land $xx [expr {$s < 0 ? [ya $t] : [yb $t]}] $s [expr {$c + $m*($yt+0.985)}]
        }
    }
    foreach n {o4n o4p} t {inn inp} {
        land [dict get $ex $n] [ya $t] -1 $yt
        land [dict get $O2X $n] [yb $t] 1 [expr {$H2 - $yt}]
    }

    # --- trims: met4 over a row's outer vdd rail, from a riser along the rail (x to x + len) ---
    variable TRIMS
    foreach {n len half} $TRIMS {
        set s [expr {[string index $n 1] in {1 4} ? -1 : 1}]
        switch -glob -- $n {
            o1* - o4* { set x [dict get $ex $n] }
            o3n { set x [dict get $O3X o1n] }
            o3p { set x [dict get $O3X o1p] }
            o2n { set x [dict get $O2X o4n] }
            o2p { set x [dict get $O2X o4p] }
        }
        set yc [expr {$s < 0 ? 1.0 : $H2 - 1.0}]
        switch -- $half { full { set y1 [expr {$yc-0.8}]; set y2 [expr {$yc+0.8}] }
            lo { set y1 [expr {$yc-0.9}]; set y2 [expr {$yc-0.15}] }
            hi { set y1 [expr {$yc+0.15}]; set y2 [expr {$yc+0.9}] } }
        rect m4 $x $y1 [expr {$x + $len}] $y2
    }

    # --- the links between the rows: o2 at the right edge, o4 (crossed) at the left ---
    lassign $LX dn dp
    link $W2 1 [expr {$W2 + $dn}] [ya inn] [yb inn]   ;# stage 2 outn (o2n) to stage 3 inn
    link $W2 1 [expr {$W2 + $dp}] [ya inp] [yb inp]   ;# stage 2 outp (o2p) to stage 3 inp
    link 0 -1 [expr {-$dn}] [ya inn] [yb inn]         ;# stage 4 outn (o4n) to stage 1 inn (xpair1a)
    link 0 -1 [expr {-$dp}] [ya inp] [yb inp]         ;# stage 4 outp (o4p) to stage 1 inp

    # --- inputs to the left edge on met2 ---
    set xl [expr {$x0 - 6.0}]
    set ypin [dict create]
    foreach n $::INS {
        set y [expr {$y0 + [lindex [dict get $::TY $n] 0] / 200.0}]
        rect m2 $xl [expr {$y-0.185}] [expr {$x0 + 0.5}] [expr {$y+0.185}]
        dict set ypin $n $y
    }

    # --- vss: the control cell's bottom rail (met2) out to a met3 strap at the left, met4 from the
    # gap up to the rows' shared vss rail (y SH), on to it over the o4 link ---
    set xs1 $xl
    set xs2 [expr {$xl + 2.0}]
    rect m2 $xs1 $y0 [expr {$x0 + 0.5}] [expr {$y0 + 2.0}]
    rect m3 $xs1 $y0 $xs2 [expr {$yt + 2.0}]
    rect m4 $xs1 [expr {$yt + 0.6}] $xs2 [expr {$SH + $SEAM + 1.6}]
    rect m4 $xs1 [expr {$SH - 1.6}] 0.8 [expr {$SH + $SEAM + 1.6}]
    for {set x [expr {$xs1 + 0.4}]} {$x < $xs2 - 0.3} {set x [expr {$x + 0.6}]} {
        foreach y {0.5 1.5} { rect via2 [expr {$x-0.14}] [expr {$y0+$y-0.14}] [expr {$x+0.14}] [expr {$y0+$y+0.14}] }
        foreach y {1.0 1.6} { rect via3 [expr {$x-0.16}] [expr {$yt+$y-0.16}] [expr {$x+0.16}] [expr {$yt+$y+0.16}] }
    }
    foreach y [list [expr {$SH - 1.4}] [expr {$SH - 0.6}] [expr {$SH + $SEAM + 0.6}] [expr {$SH + $SEAM + 1.4}]] {
        rect m3 0.3 [expr {$y-0.2}] 0.8 [expr {$y+0.2}]
        rect via3 0.39 [expr {$y-0.16}] 0.71 [expr {$y+0.16}]
    }
    # --- vdd: a met4 strap from the control cell's top rail (met2) up over both rows' vdd rails ---
    set xv1 $VX
    set xv2 [expr {$xv1 + 2.0}]
    if {$xv2 > $W2 - 0.5} { error "vdd strap past the fold" }
    rect m2 $xv1 [expr {$yt - 2.0}] $xv2 [expr {$yt + 1.0}]
    rect m3 $xv1 [expr {$yt + 0.2}] $xv2 [expr {$yt + 2.0}]
    rect m4 $xv1 [expr {$yt + 1.0}] $xv2 $H2
    for {set x [expr {$xv1 + 0.4}]} {$x < $xv2 - 0.3} {set x [expr {$x + 0.6}]} {
        set y [expr {$yt + 0.5}]
        rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        foreach y [list [expr {$yt + 1.5}] 0.5 1.5 [expr {$H2 - 1.5}] [expr {$H2 - 0.5}]] {
            rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        }
    }

    # --- ports, in the order of .subckt octant_ring ---
    set i 1
    foreach n $PORTS {
        switch -glob -- $n {
            inj* - rcode* - ib {
                set y [dict get $ypin $n]
                label_port $n metal2 $xl [expr {$y-0.185}] [expr {$xl + 0.5}] [expr {$y+0.185}] $i
            }
            o1n - o1p {
                set x [dict get $ex $n]
                label_port $n metal4 [expr {$x-0.165}] [expr {$yt+2.0}] [expr {$x+0.165}] [expr {$yt+2.5}] $i
            }
            o2n - o2p - o4n - o4p {
                # on the link's met3 vertical, halfway up
                set d [expr {[string index $n 2] eq "n" ? [lindex $LX 0] : [lindex $LX 1]}]
                set x [expr {[string index $n 1] eq "2" ? $W2 + $d : -$d}]
                label_port $n metal3 [expr {$x-0.165}] [expr {$SH-0.5}] [expr {$x+0.165}] [expr {$SH+$SEAM+0.5}] $i
            }
            o3p - o3n {
                # on top-cell met2 over the abutment of stage 3's output and stage 4's input tracks
                set y [yb [expr {[string index $n 2] eq "p" ? "inp" : "inn"}]]
                rect m2 [expr {$SW-0.3}] [expr {$y-0.15}] [expr {$SW+0.3}] [expr {$y+0.15}]
                label_port $n metal2 [expr {$SW-0.3}] [expr {$y-0.15}] [expr {$SW+0.3}] [expr {$y+0.15}] $i
            }
            vdd - vss {
                # on top-cell met2 over stage 1's rail (vdd at the fold's bottom, vss at the rows' seam)
                set y [expr {$n eq "vdd" ? 0.0 : $SH - 2.0}]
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
    foreach {name c2c sizes} {octant_ring_stage1 0 {7 14 0.86 1} octant_ring_stage 1 {10 20 2.8} octant_ring_stage4 0 {10 20 2.55}} {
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
