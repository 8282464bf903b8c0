# octant_ring_ctl: the control cell of the drawn ring. Every line of blocks/octant_ring.spice
# outside the four stages and their c2c dummies: code drivers, bias mirror, load reference, swing
# reference divider, swing replica, injection, quiet pair, ramps, steering, dump load.
#
# Build and check: make ring-ctl. It runs this script with Magic headless from the repository root
# (magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# layout/octant_ring_ctl.tcl), which writes build/layout/octant_ring_ctl.mag and .gds; then
# layout/check_cell.tcl (flat extraction, Magic drc(full)), the kit's KLayout deck sky130A_mr.drc with
# feol, beol and offgrid, and netgen against the cell's lines of the schematic (layout/lvs_ref.sh).
# Units: Magic internal units of 0.005 um (snap internal); every constant below is in those units.
# Origin at the lower left. The devices are the kit's generators (sky130::*_draw); sizes, nets and
# models come from blocks/octant_ring.spice by instance name, so the script only places and wires them.
# Wiring: each row of devices has a channel above it with one met3 track per net; every device terminal
# rises to its track on a met2 stub (met4 for MIM plates) and drops a via there. A net in two channels
# or leaving the cell runs on a met2 trunk in the column at the left edge; vdd and vss have a trunk at
# each edge. Rails: vss at the bottom, vdd at the top, met1 2 um with a met2 strap, tap strips under them.
# The ring's nodes take no trunk: the top row holds the devices on them (the quiet pair's coupling caps
# on o4, the steering drains on o1), and each node leaves the row straight up to the top edge from its
# leftmost terminal (EXITS), so that the ring sees about 10 fF of this cell on o1 and on o4.
# Pins (build log lines PIN): inputs on met2 at the left edge (ib and vdd too; vss on the bottom strap);
# outputs on met3 (bankgate0..5, ib, vbp, vtail) at the top edge between x 6.5 and 12.4 um; o1n, o1p
# on met2 (through gaps in the vdd strap) and o4n, o4p on met4 at the top edge over their devices.
# Source-switched bank: a swing replica unit is four switches in series beside four loads in series,
# the load reference's replica xrep sits beside its switch xrepsw, the code drivers' NMOS are on vss.
# AC-coupled gates: the injection and quiet pairs and their 100 kOhm feeds sit at the left of row 8,
# under their coupling caps in the top row; each gate net is the cap's bottom plate, a met4 stub down
# to row 8's channel and a few um of track to its pair's gate and its feed's gate end (GATEDOWN: no
# trunk), the p and n tracks of a pair apart in x. Row 8 holds the resistors too, at its right: in a
# row of their own under the source-switched replica's four rows the pairs left no room for the top
# row at its place (19 um short). The pairs and feeds rise to the row's top (RISE), so that their
# stubs to the channel are as short as in a row of their own; their tracks are the channel's lowest.
# Steering: the two devices on o1n share one drain stripe (one nf 2 device with its two gates apart,
# kind dual), and so do the two on o1p. The top channel keeps empty slots where the gate nets' and
# o1's tracks were. The outline, the rows' left end and the rows holding pins keep their place
# (HOLD_W, XSTART, HOLD_Y), so every pin is where it was.
# Extracted ring (make ring-layout, then python3 -m octant.node_caps on build/extracted_own/octant_ring.spice):
#   each of the four gate nets 16.2 to 17.7 fF in all (102.7 to 115.8 before), 0.4 fF between a pair's
#   p and n nets (30.8 to 34.3 before), 4.9 fF of it to the cap's own top plate; o1p 72.1 and o1n
#   76.3 fF of wiring (76.8 and 80.0 before), o4p 75.5 and o4n 77.9 fF (75.7, 78.1).
# Last run (make ring-ctl at the commit that wrote these lines):
#   size 237.74 um x 287.77 um; Magic drc(full) 0 errors; KLayout sky130A_mr.drc (feol, beol, offgrid)
#   0 errors; netgen: "Circuits match uniquely", 170 devices and 121 nets a side, pin lists equivalent,
#   no property errors (26 shorted dummies dropped from the layout).

set root [pwd]
set out $root/build/layout
file mkdir $out
snap internal
cd $out

# ---------------------------------------------------------------- schematic lines by instance name
set fh [open $root/blocks/octant_ring.spice]
set txt [read $fh]
close $fh
regsub -all {\n\+} $txt { } txt
foreach line [split $txt \n] {
    set line [string trim [lindex [split $line "\$"] 0]]
    if {![regexp {^x} $line]} continue
    set toks [regexp -all -inline {\S+} $line]
    set i [lsearch -glob $toks sky130_fd_pr__*]
    set p [dict create m 1]
    foreach kv [lrange $toks [expr {$i + 1}] end] {
        lassign [split $kv =] k v
        dict set p $k $v
    }
    set SCH([lindex $toks 0]) [list [lindex $toks $i] [lrange $toks 1 [expr {$i - 1}]] $p]
}

# ---------------------------------------------------------------- constants (internal units)
set TPITCH 130     ;# channel track pitch 0.65 um, tracks 0.34 um wide on met3
set RAIL 400       ;# rails 2 um on met1 with a met2 strap
set TX0 1340       ;# first signal trunk; vdd trunk 300..700, vss trunk 800..1200

proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc minl {l} { return [tcl::mathfunc::min {*}$l] }
proc maxl {l} { return [tcl::mathfunc::max {*}$l] }

# ---------------------------------------------------------------- reading a generated cell
array set GEO {}
proc geo {cell} {
    global GEO out
    if {[info exists GEO($cell)]} { return $GEO($cell) }
    load $cell
    save $out/$cell
    load octant_ring_ctl
    set fh [open $out/$cell.mag]
    set layer ""
    set d [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c e]} {
            dict lappend d $layer [list $a $b $c $e]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c e]} {
            dict set d FB [list $a $b $c $e]
        }
    }
    close $fh
    set xs {}; set ys {}
    dict for {k v} $d {
        if {$k in {FB checkpaint}} continue
        foreach r $v { lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3] }
    }
    dict set d BB [list [minl $xs] [minl $ys] [maxl $xs] [maxl $ys]]
    set GEO($cell) $d
    return $d
}

# ---------------------------------------------------------------- items: a device with its pins
# An item is a dict: kind, cell, net list, size; place returns its pins {net x y layer} in cell units.

# one generated cell per distinct parameter set, named here (the toolkit's 30-bit name hash collides)
array set GENS {}
proc gen {fullname args} {
    global GENS
    set key "$fullname $args"
    if {[info exists GENS($key)]} { return $GENS($key) }
    set base [namespace tail $fullname]
    set lib [namespace qualifiers $fullname]
    set params [magic::gencell_defaults $base $lib [dict create {*}$args]]
    set name ctl_[string map {sky130_fd_pr__ ""} $base]_[array size GENS]
    cellname create $name
    magic::pushstack $name
    ${lib}::${base}_draw $params
    property library $lib
    property gencell $base
    property parameters $params
    magic::popstack
    set GENS($key) $name
    return $name
}

proc nf_for {w m} {
    if {$m > 1} { return $m }
    set wi [expr {int(round($w * 200))}]
    for {set n 1} {$n < 64} {incr n} {
        if {$wi % $n == 0 && $wi / $n <= 600} { return $n }
    }
    return 1
}

proc mos_item {name {dummy 0}} {
    global SCH
    lassign $SCH($name) model nets p
    set w [dict get $p w]; set l [dict get $p l]; set m [dict get $p m]
    set nf [nf_for $w $m]
    set wf [expr {$w * ($m > 1 ? 1 : 1.0 / $nf)}]
    set wf [format %.3f $wf]
    # fingers under 0.78 um cannot hold both bars: the sources then leave below (gate contacts on top)
    set below [expr {$nf > 1 && $wf < 0.78}]
    set args [list w $wf l $l nf $nf m 1 guard 1 viagt 100]
    if {$below} { lappend args topc 1 botc 0 }
    set cell [gen sky130::$model {*}$args]
    if {$dummy} {
        set b [lindex $nets 3]
        set nets [list $b $b $b $b]
    }
    return [dict create kind mos cell $cell nets $nets below $below nf $nf]
}

proc res_item {name {flip 0}} {
    global SCH RESNX
    lassign $SCH($name) model nets p
    set w [dict get $p w]; set l [dict get $p l]
    set li [expr {int(round($l * 200))}]
    set nx [expr {int(ceil($l / 25.0))}]
    if {[info exists RESNX($name)]} { set nx $RESNX($name) }
    while {$li % $nx != 0} { incr nx }
    set tag [string map {. p} [format %.2f $w]]
    set tag [format %s [expr {$w < 1 ? "0$tag" : $tag}]]
    set tag [string range $tag end-3 end]
    set cell [gen sky130::sky130_fd_pr__res_high_po_$tag w $w \
                  l [format %.3f [expr {double($l) / $nx}]] nx $nx]
    set nets [lrange $nets 0 1]
    # flipped: the second terminal at the left end (a gate feed beside the device to its left)
    if {$flip} { set nets [lreverse $nets] }
    return [dict create kind res cell $cell nets $nets nx $nx]
}

proc cap_item {name} {
    global SCH
    lassign $SCH($name) model nets p
    set cell [gen sky130::$model w [dict get $p w] l [dict get $p l]]
    return [dict create kind cap cell $cell nets $nets]
}

# the swing reference divider: 20 equal units in one array, the end ones dummies tied to vss
proc div_item {} {
    set cell [gen sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 20 nx 20]
    return [dict create kind div cell $cell nets {}]
}

proc via1pad {x y} {
    # met1 0.26 x 0.32 with the via 0.26 square inside it, lower edge at y
    R metal1 [expr {$x - 26}] $y [expr {$x + 26}] [expr {$y + 64}]
    R via1 [expr {$x - 26}] [expr {$y + 6}] [expr {$x + 26}] [expr {$y + 58}]
}

# gates of a multi-finger device: a poly bar over the contact heads joins every finger, and the bottom
# contacts, if any, are joined on met1 (each alone is under met1's minimum area); returns the top
# contacts sorted by x
proc join_gates {g fin ox oy} {
    set pct [lsort -integer -index 0 [lmap r [dict get $g polycont] {if {[lindex $r 1] > 0} {set r} else continue}]]
    set pcy2 [lindex $pct 0 3]
    set fxs [concat {*}[lmap r $fin {list [lindex $r 0] [lindex $r 2]}]]
    set dtop [maxl [lmap r $fin {lindex $r 3}]]
    if {[llength $fin] > 1} {
        R poly [expr {$ox + [minl $fxs]}] [expr {$oy + $dtop + 20}] [expr {$ox + [maxl $fxs]}] [expr {$oy + $pcy2 + 16}]
    }
    set pcb [lmap r [dict get $g polycont] {if {[lindex $r 1] < 0} {set r} else continue}]
    if {[llength $pcb] > 0} {
        set bx1 [expr {[minl [lmap r $pcb {lindex $r 0}]] - 12}]
        set bx2 [expr {max([maxl [lmap r $pcb {lindex $r 2}]] + 12, $bx1 + 80)}]
        R metal1 [expr {$ox + $bx1}] [expr {$oy + [lindex $pcb 0 1] - 6}] [expr {$ox + $bx2}] [expr {$oy + [lindex $pcb 0 3] + 6}]
    }
    return $pct
}

# A generated device's frame for place_mos and place_chain, set in the caller: its box (fx1 fy1 fx2
# fy2), its diffusion stripes by x (stripes), its gate contacts joined (pct, pcy1, pcy2)
proc device_frame {g ox oy} {
    upvar fx1 fx1 fy1 fy1 fx2 fx2 fy2 fy2 stripes stripes pct pct pcy1 pcy1 pcy2 pcy2
    lassign [dict get $g FB] fx1 fy1 fx2 fy2
    set dc [expr {[dict exists $g ndiffc] ? [dict get $g ndiffc] : [dict get $g pdiffc]}]
    set fin [expr {[dict exists $g nmos] ? [dict get $g nmos] : [dict get $g pmos]}]
    set stripes [lsort -integer -index 0 [lmap r $dc {list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [lindex $r 1] [lindex $r 3]}]]
    set pct [join_gates $g $fin $ox $oy]
    set pcy1 [lindex $pct 0 1]; set pcy2 [lindex $pct 0 3]
}

proc place_mos {it ox oy} {
    set g [geo [dict get $it cell]]
    lassign [dict get $it nets] nd ng ns nb
    set below [dict get $it below]
    device_frame $g $ox $oy
    set gx1 [expr {[lindex $pct 0 0] - 12}]; set gx2 [expr {[lindex $pct end 2] + 12}]
    set gy1 [expr {$pcy1 - 6}]
    R metal1 [expr {$ox + $gx1}] [expr {$oy + $gy1}] [expr {$ox + $gx2}] [expr {$oy + $pcy2 + 6}]
    # the gate pin at the top contact nearest the middle
    set best ""
    foreach r $pct {
        set c [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        if {$best eq "" || abs($c) < abs($best)} { set best $c }
    }
    set xg $best
    via1pad [expr {$ox + $xg}] [expr {$oy + $gy1}]
    # the body pin on the guard ring's top met1
    set xb [expr {$xg + 90}]
    if {$xb + 26 > $fx2 - 40} { set xb [expr {$xg - 90}] }
    via1pad [expr {$ox + $xb}] [expr {$oy + $fy2 - 23}]
    # drains: even stripes, a met2 bar across their upper ends, out to the left
    set xd [expr {$fx1 - 100}]
    set xs [expr {$fx2 + 100}]
    set i 0
    set amax 0; set bmin 100000
    foreach s $stripes {
        lassign $s xc ylo yhi
        set top [expr {$yhi + 12}]; set bot [expr {$ylo - 12}]
        if {$i % 2 == 0} {
            via1pad [expr {$ox + $xc}] [expr {$oy + $top - 64}]
            set amax $xc; set ytopd [expr {$top - 64}]
        } else {
            if {$below} {
                set yb [expr {$fy1 - 110}]
                R metal1 [expr {$ox + $xc - 23}] [expr {$oy + $yb}] [expr {$ox + $xc + 23}] [expr {$oy + $bot}]
                via1pad [expr {$ox + $xc}] [expr {$oy + $yb}]
                set ybs $yb
            } else {
                via1pad [expr {$ox + $xc}] [expr {$oy + $bot}]
                set ybs $bot
            }
            set bmin [expr {min($bmin, $xc)}]
        }
        incr i
    }
    R metal2 [expr {$ox + $xd - 28}] [expr {$oy + $ytopd}] [expr {$ox + $amax + 26}] [expr {$oy + $ytopd + 64}]
    R metal2 [expr {$ox + $bmin - 26}] [expr {$oy + $ybs}] [expr {$ox + $xs + 28}] [expr {$oy + $ybs + 64}]
    return [list \
        [list $nd [expr {$ox + $xd}] [expr {$oy + $ytopd}] m2] \
        [list $ns [expr {$ox + $xs}] [expr {$oy + $ybs}] m2] \
        [list $ng [expr {$ox + $xg}] [expr {$oy + $gy1}] m2] \
        [list $nb [expr {$ox + $xb}] [expr {$oy + $fy2 - 23}] m2]]
}

# four devices in series in one diffusion (a replica unit's switches or loads): the generator's
# fingers share their stripes, so only the stripes are wired, each to its own net. pat is the
# instance name with %d for the position in the series, 1 to 4.
proc chain_item {base pat} {
    global SCH
    set stripes {}
    for {set k 1} {$k <= 4} {incr k} {
        lassign $SCH([format $base$pat $k]) model nets p
        lassign $nets d g s b
        if {$k == 1} { lappend stripes $s }
        lappend stripes $d
    }
    set w [dict get $p w]; set l [dict get $p l]
    set args [list w $w l $l nf 4 m 1 guard 1 viagt 100]
    if {$l >= 0.5} { lappend args topc 1 botc 0 }
    set cell [gen sky130::$model {*}$args]
    return [dict create kind chain cell $cell nets [concat $g $b $stripes]]
}

proc place_chain {it ox oy} {
    global ONCE
    set g [geo [dict get $it cell]]
    set nets [dict get $it nets]
    lassign $nets ng nb
    device_frame $g $ox $oy
    # gate: the top contacts joined on met1 and led out to the left
    set gy1 [expr {$pcy1 - 6}]
    set xg [expr {$fx1 - 100}]
    R metal1 [expr {$ox + $xg - 26}] [expr {$oy + $gy1}] [expr {$ox + [lindex $pct end 2] + 12}] [expr {$oy + $pcy2 + 6}]
    via1pad [expr {$ox + $xg}] [expr {$oy + $gy1}]
    # body: the guard ring's top met1 led out to the right
    set xb [expr {$fx2 + 100}]
    R metal1 [expr {$ox + $fx2 - 60}] [expr {$oy + $fy2 - 23}] [expr {$ox + $xb + 26}] [expr {$oy + $fy2 + 23}]
    via1pad [expr {$ox + $xb}] [expr {$oy + $fy2 - 23}]
    set pins [list [list $ng [expr {$ox + $xg}] [expr {$oy + $gy1}] m2] [list $nb [expr {$ox + $xb}] [expr {$oy + $fy2 - 23}] m2]]
    # stripes: a via at the upper end of each, except where the net is this diffusion's alone
    foreach s $stripes n [lrange $nets 2 end] {
        if {[dict get $ONCE $n] < 2} continue
        lassign $s xc ylo yhi
        set y [expr {$yhi + 12 - 64}]
        via1pad [expr {$ox + $xc}] [expr {$oy + $y}]
        lappend pins [list $n [expr {$ox + $xc}] [expr {$oy + $y}] m2]
    }
    return $pins
}

# two devices interdigitated in one diffusion, ABBAABBA with the sources shared: an input pair's gates
# A joined over the top contacts and B under the bottom ones, each on met2; a mirror's one gate joined
# as in a single device
proc pair_item {na nb} {
    global SCH
    lassign $SCH($na) model netsa p
    lassign $SCH($nb) model netsb
    set w [dict get $p w]; set l [dict get $p l]
    set nf [nf_for $w 1]
    set wf [format %.3f [expr {$w / double($nf)}]]
    set cell [gen sky130::$model w $wf l $l nf [expr {2 * $nf}] m 1 guard 1 viagt 100]
    lassign $netsa da ga s b
    lassign $netsb db gb
    return [dict create kind pair cell $cell nets [list $da $db $s $ga $gb $b] margin 260]
}

# two devices on one drain net in one diffusion: one finger each, the drain the middle stripe that
# both share (a steering pair on o1: half the drain diffusion of two devices). The generator's nf 2
# device with its two gates left apart: A's gate from its bottom contact, B's from its top one; the
# sources at the stripes' tops, A's out to the left, B's to the right; the drain from the middle
# stripe's foot to its pin at the far left (fx1 - 2.4 um), where a ring node's exit rises clear of A's
# source stub.
proc dual_item {na nb} {
    global SCH
    lassign $SCH($na) model netsa p
    lassign $SCH($nb) modelb netsb pb
    lassign $netsa d ga sa b
    lassign $netsb db gb sb
    if {$d ne $db || $model ne $modelb || [dict get $p w] != [dict get $pb w] || [dict get $p l] != [dict get $pb l]} {
        error "dual $na $nb: not one drain, model and size"
    }
    set cell [gen sky130::$model w [dict get $p w] l [dict get $p l] nf 2 m 1 guard 1 viagt 100]
    return [dict create kind dual cell $cell nets [list $sa $sb $d $ga $gb $b] margin 260]
}

proc place_dual {it ox oy} {
    set g [geo [dict get $it cell]]
    lassign [dict get $it nets] nsa nsb nd nga ngb nb
    lassign [dict get $g FB] fx1 fy1 fx2 fy2
    set dc [expr {[dict exists $g ndiffc] ? [dict get $g ndiffc] : [dict get $g pdiffc]}]
    set fin [expr {[dict exists $g nmos] ? [dict get $g nmos] : [dict get $g pmos]}]
    set stripes [lsort -integer -index 0 [lmap r $dc {list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [lindex $r 1] [lindex $r 3]}]]
    set fin [lsort -integer -index 0 $fin]
    if {[llength $stripes] != 3 || [llength $fin] != 2} { error "dual: not a two-finger device" }
    set top [expr {[lindex $stripes 0 2] + 12}]; set bot [expr {[lindex $stripes 0 1] - 12}]
    set ytop [expr {$top - 64}]
    lassign [lmap s $stripes {lindex $s 0}] x0 x1 x2
    # sources: A at the left stripe, B at the right, each a pad at the top and a met2 bar outward
    via1pad [expr {$ox + $x0}] [expr {$oy + $ytop}]
    via1pad [expr {$ox + $x2}] [expr {$oy + $ytop}]
    R metal2 [expr {$ox + $fx1 - 128}] [expr {$oy + $ytop}] [expr {$ox + $x0 + 26}] [expr {$oy + $ytop + 64}]
    R metal2 [expr {$ox + $x2 - 26}] [expr {$oy + $ytop}] [expr {$ox + $fx2 + 128}] [expr {$oy + $ytop + 64}]
    # drain: the middle stripe's foot, out to the far left
    via1pad [expr {$ox + $x1}] [expr {$oy + $bot}]
    R metal2 [expr {$ox + $fx1 - 268}] [expr {$oy + $bot}] [expr {$ox + $x1 + 26}] [expr {$oy + $bot + 64}]
    # gates: each finger's contact by its x; A below, B above
    set pc [dict get $g polycont]
    set ca ""; set cb ""
    foreach r $pc {
        set c [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        if {$c > [lindex $fin 0 0] && $c < [lindex $fin 0 2] && [lindex $r 1] < 0} { set ca $r }
        if {$c > [lindex $fin 1 0] && $c < [lindex $fin 1 2] && [lindex $r 1] > 0} { set cb $r }
    }
    if {$ca eq "" || $cb eq ""} { error "dual: no bottom contact on finger 0 or top contact on finger 1" }
    set xa [expr {([lindex $ca 0] + [lindex $ca 2]) / 2}]
    set gby [expr {[lindex $ca 3] + 6}]
    via1pad [expr {$ox + $xa}] [expr {$oy + $gby - 64}]
    R metal2 [expr {$ox + $xa - 26}] [expr {$oy + $gby - 64}] [expr {$ox + $fx2 + 228}] [expr {$oy + $gby}]
    set xgb [expr {([lindex $cb 0] + [lindex $cb 2]) / 2}]
    set gy [expr {[lindex $cb 1] - 6}]
    via1pad [expr {$ox + $xgb}] [expr {$oy + $gy}]
    # body on the guard ring's top met1
    set xb [expr {$xgb + 90}]
    if {$xb + 26 > $fx2 - 40} { set xb [expr {$xgb - 90}] }
    via1pad [expr {$ox + $xb}] [expr {$oy + $fy2 - 23}]
    return [list \
        [list $nsa [expr {$ox + $fx1 - 100}] [expr {$oy + $ytop}] m2] \
        [list $nsb [expr {$ox + $fx2 + 100}] [expr {$oy + $ytop}] m2] \
        [list $nd [expr {$ox + $fx1 - 240}] [expr {$oy + $bot}] m2] \
        [list $nga [expr {$ox + $fx2 + 200}] [expr {$oy + $gby - 64}] m2] \
        [list $ngb [expr {$ox + $xgb}] [expr {$oy + $gy}] m2] \
        [list $nb [expr {$ox + $xb}] [expr {$oy + $fy2 - 23}] m2]]
}

proc place_pair {it ox oy} {
    set g [geo [dict get $it cell]]
    lassign [dict get $it nets] nda ndb ns nga ngb nb
    lassign [dict get $g FB] fx1 fy1 fx2 fy2
    set dc [expr {[dict exists $g ndiffc] ? [dict get $g ndiffc] : [dict get $g pdiffc]}]
    set stripes [lsort -integer -index 0 [lmap r $dc {list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [lindex $r 1] [lindex $r 3]}]]
    set pct [lsort -integer -index 0 [lmap r [dict get $g polycont] {if {[lindex $r 1] > 0} {set r} else continue}]]
    set pcb [lsort -integer -index 0 [lmap r [dict get $g polycont] {if {[lindex $r 1] < 0} {set r} else continue}]]
    set top [expr {[lindex $stripes 0 2] + 12}]; set bot [expr {[lindex $stripes 0 1] - 12}]
    set yda [expr {$top - 64}]; set ydb [expr {$top - 156}]; set ys $bot
    set i 0
    foreach st $stripes {
        set xc [lindex $st 0]
        if {$i % 2} {
            via1pad [expr {$ox + $xc}] [expr {$oy + $ys}]
        } elseif {$i % 4 == 0} {
            via1pad [expr {$ox + $xc}] [expr {$oy + $yda}]
        } else {
            via1pad [expr {$ox + $xc}] [expr {$oy + $ydb}]
        }
        incr i
    }
    set x0 [lindex $stripes 0 0]; set x8 [lindex $stripes end 0]
    R metal2 [expr {$ox + $fx1 - 128}] [expr {$oy + $yda}] [expr {$ox + $x8 + 26}] [expr {$oy + $yda + 64}]
    R metal2 [expr {$ox + [lindex $stripes 2 0] - 26}] [expr {$oy + $ydb}] [expr {$ox + $fx2 + 128}] [expr {$oy + $ydb + 64}]
    R metal2 [expr {$ox + $fx1 - 228}] [expr {$oy + $ys}] [expr {$ox + [lindex $stripes end-1 0] + 26}] [expr {$oy + $ys + 64}]
    if {$nga eq $ngb} {
        # a mirror: one gate, every finger joined as in a single device
        set fin [expr {[dict exists $g nmos] ? [dict get $g nmos] : [dict get $g pmos]}]
        set fxs [concat {*}[lmap r $fin {list [lindex $r 0] [lindex $r 2]}]]
        set dtop [maxl [lmap r $fin {lindex $r 3}]]
        R poly [expr {$ox + [minl $fxs]}] [expr {$oy + $dtop + 20}] [expr {$ox + [maxl $fxs]}] [expr {$oy + [lindex $pct 0 3] + 16}]
        set gy [expr {[lindex $pct 0 1] - 6}]
        R metal1 [expr {$ox + [lindex $pct 0 0] - 12}] [expr {$oy + $gy}] [expr {$ox + [lindex $pct end 2] + 12}] [expr {$oy + [lindex $pct 0 3] + 6}]
        R metal1 [expr {$ox + [lindex $pcb 0 0] - 12}] [expr {$oy + [lindex $pcb 0 1] - 6}] [expr {$ox + [lindex $pcb end 2] + 12}] [expr {$oy + [lindex $pcb 0 3] + 6}]
        set xga [expr {([lindex $pct 1 0] + [lindex $pct 1 2]) / 2}]
        via1pad [expr {$ox + $xga}] [expr {$oy + $gy}]
        set xb [expr {$xga + 90}]
        via1pad [expr {$ox + $xb}] [expr {$oy + $fy2 - 23}]
        return [list \
            [list $nda [expr {$ox + $fx1 - 100}] [expr {$oy + $yda}] m2] \
            [list $ndb [expr {$ox + $fx2 + 100}] [expr {$oy + $ydb}] m2] \
            [list $ns [expr {$ox + $fx1 - 200}] [expr {$oy + $ys}] m2] \
            [list $nga [expr {$ox + $xga}] [expr {$oy + $gy}] m2] \
            [list $nb [expr {$ox + $xb}] [expr {$oy + $fy2 - 23}] m2]]
    }
    # two gates: fingers 0 3 4 7 are A (top contacts), 1 2 5 6 are B (bottom contacts)
    set gy [expr {[lindex $pct 0 1] - 6}]
    set gby [expr {[lindex $pcb 0 3] + 6}]
    set ax {}; set bx {}
    for {set k 0} {$k < [llength $pct]} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} {
            set c [expr {([lindex $pct $k 0] + [lindex $pct $k 2]) / 2}]
            via1pad [expr {$ox + $c}] [expr {$oy + $gy}]
            lappend ax $c
        } else {
            set c [expr {([lindex $pcb $k 0] + [lindex $pcb $k 2]) / 2}]
            via1pad [expr {$ox + $c}] [expr {$oy + $gby - 64}]
            lappend bx $c
        }
    }
    R metal2 [expr {$ox + [minl $ax] - 26}] [expr {$oy + $gy}] [expr {$ox + [maxl $ax] + 26}] [expr {$oy + $gy + 64}]
    R metal2 [expr {$ox + [minl $bx] - 26}] [expr {$oy + $gby - 64}] [expr {$ox + $fx2 + 228}] [expr {$oy + $gby}]
    set xga [lindex $ax 1]
    set xb [expr {$xga + 90}]
    via1pad [expr {$ox + $xb}] [expr {$oy + $fy2 - 23}]
    return [list \
        [list $nda [expr {$ox + $fx1 - 100}] [expr {$oy + $yda}] m2] \
        [list $ndb [expr {$ox + $fx2 + 100}] [expr {$oy + $ydb}] m2] \
        [list $ns [expr {$ox + $fx1 - 200}] [expr {$oy + $ys}] m2] \
        [list $nga [expr {$ox + $xga}] [expr {$oy + $gy + 64}] m2] \
        [list $ngb [expr {$ox + $fx2 + 200}] [expr {$oy + $gby - 64}] m2] \
        [list $nb [expr {$ox + $xb}] [expr {$oy + $fy2 - 23}] m2]]
}

# resistor segments, x-sorted: {xc top_lo top_hi bot_lo bot_hi}
proc res_segs {g} {
    set top {}; set bot {}
    foreach r [dict get $g xpolycontact] {
        set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        if {[lindex $r 1] > 0} { lappend top [list $xc [lindex $r 1] [lindex $r 3]] } else { lappend bot [list $xc [lindex $r 1] [lindex $r 3]] }
    }
    set top [lsort -integer -index 0 $top]; set bot [lsort -integer -index 0 $bot]
    set segs {}
    foreach t $top b $bot {
        lappend segs [list [lindex $t 0] [expr {[lindex $t 1] + 6}] [expr {[lindex $t 2] - 6}] [expr {[lindex $b 1] + 6}] [expr {[lindex $b 2] - 6}]]
    }
    return $segs
}

# met1 jumper between two segment ends (top or bottom)
proc res_jump {ox oy s1 s2 side} {
    if {$side eq "top"} { set y1 [lindex $s1 1]; set y2 [lindex $s1 2] } else { set y1 [lindex $s1 3]; set y2 [lindex $s1 4] }
    R metal1 [expr {$ox + [lindex $s1 0] - 25}] [expr {$oy + $y1}] [expr {$ox + [lindex $s2 0] + 25}] [expr {$oy + $y2}]
}

proc place_res {it ox oy} {
    set g [geo [dict get $it cell]]
    lassign [dict get $g FB] fx1 fy1 fx2 fy2
    lassign [dict get $it nets] na nb
    set segs [res_segs $g]
    set nx [llength $segs]
    for {set k 0} {$k < $nx - 1} {incr k} {
        res_jump $ox $oy [lindex $segs $k] [lindex $segs [expr {$k + 1}]] [expr {$k % 2 == 0 ? "bot" : "top"}]
    }
    set s0 [lindex $segs 0]
    set yt [expr {[lindex $s0 2] - 64}]
    via1pad [expr {$ox + [lindex $s0 0]}] [expr {$oy + $yt}]
    set pins [list [list $na [expr {$ox + [lindex $s0 0]}] [expr {$oy + $yt}] m2]]
    set sl [lindex $segs end]
    if {$nx % 2 == 0} {
        via1pad [expr {$ox + [lindex $sl 0]}] [expr {$oy + $yt}]
        lappend pins [list $nb [expr {$ox + [lindex $sl 0]}] [expr {$oy + $yt}] m2]
    } else {
        set xb [expr {$fx2 + 100}]
        set yb [lindex $sl 3]
        R metal1 [expr {$ox + [lindex $sl 0] - 25}] [expr {$oy + $yb}] [expr {$ox + $xb + 26}] [expr {$oy + $yb + 64}]
        via1pad [expr {$ox + $xb}] [expr {$oy + $yb}]
        lappend pins [list $nb [expr {$ox + $xb}] [expr {$oy + $yb}] m2]
    }
    return $pins
}

proc place_div {it ox oy} {
    set g [geo [dict get $it cell]]
    set segs [res_segs $g]
    # units 1 to 18 are xswdiv1 to xswdiv18; unit k runs from node k-1 to node k, node 0 vdd, node 18 vss
    for {set k 1} {$k < 18} {incr k} {
        res_jump $ox $oy [lindex $segs $k] [lindex $segs [expr {$k + 1}]] [expr {$k % 2 == 1 ? "bot" : "top"}]
    }
    res_jump $ox $oy [lindex $segs 18] [lindex $segs 19] top
    # the dummies at both ends: shorted on met1 and tied to vss
    foreach k {0 19} {
        set s [lindex $segs $k]
        R metal1 [expr {$ox + [lindex $s 0] - 25}] [expr {$oy + [lindex $s 3]}] [expr {$ox + [lindex $s 0] + 25}] [expr {$oy + [lindex $s 2]}]
    }
    set yt [expr {[lindex $segs 0 2] - 64}]
    set yb [lindex $segs 0 3]
    set pins {}
    foreach {k net} {0 vss 1 vdd 18 vss} {
        set x [expr {$ox + [lindex $segs $k 0]}]
        via1pad $x [expr {$oy + $yt}]
        lappend pins [list $net $x [expr {$oy + $yt}] m2]
    }
    # refv between units 3 and 4 (bottom), vswref between units 6 and 7 (top)
    foreach {k net y} [list 3 refv $yb 6 vswref $yt] {
        set x [expr {$ox + ([lindex $segs $k 0] + [lindex $segs [expr {$k + 1}] 0]) / 2}]
        via1pad $x [expr {$oy + $y}]
        lappend pins [list $net $x [expr {$oy + $y}] m2]
    }
    return $pins
}

proc place_cap {it ox oy} {
    set g [geo [dict get $it cell]]
    lassign [dict get $it nets] nt nbt
    set pl [lindex [dict get $g mimcapcontact] 0]
    set strip [lindex [lsort -integer -index 0 [dict get $g metal4]] end]
    set xt [expr {[lindex $pl 0] + 120}]
    set xs [expr {([lindex $strip 0] + [lindex $strip 2]) / 2}]
    return [list [list $nt [expr {$ox + $xt}] [expr {$oy + [lindex $pl 3] - 120}] m4] \
                 [list $nbt [expr {$ox + $xs}] [expr {$oy + [lindex $strip 3] - 120}] m4]]
}

# ---------------------------------------------------------------- the rows (bottom to top)
proc dum {name} { return [list dum $name] }
set ROWS {}
# code drivers: each inverter's NMOS beside its PMOS, bit 5 at the left, then the enable's inverter
lappend ROWS [concat {*}[lmap b {5 4 3 2 1 0} {list xcoden${b}a xcodep${b}a xcoden${b}b xcodep${b}b xcoden${b}c xcodep${b}c}] xenn xenp]
# bias mirror, load reference sinks, and two amplifiers, each with its input pair interdigitated
# (ABBAABBA) between two dummy copies of one side, then its sink mirror and its two PMOS mirrors, each
# interdigitated too, as the load reference's two sinks
lappend ROWS {xbias xireftail xloadtail xswingtail xibm {pair xrefsink xrepsink}
    {dum xirefinp} {pair xirefinp xirefinn} {dum xirefinn} {pair xireffd xireffo} {pair xirefpd xirefpo} {pair xirefnd xirefnm}
    {dum xloadinp} {pair xloadinp xloadinn} {dum xloadinn} {pair xloadfd xloadfo} {pair xloadpd xloadpo} {pair xloadnd xloadnm} xloadpc}
# the third amplifier, the load reference's replica (its switch beside it), the swing replica's pair and
# tail (the injection and quiet branches: the row under the top row)
lappend ROWS {{dum xswinginp} {pair xswinginp xswinginn} {dum xswinginn} {pair xswingfd xswingfo} {pair xswingpd xswingpo} {pair xswingnd xswingnm}
    xrepsw xrep xreppair xreptail}
# swing replica: the bank copy as 64 units in the stage bank's pattern (F fixed share, 5..0 bank bits:
# F on the checkerboard, bits 5 to 3 point-symmetric, bits 2 to 0 near the middle). A unit is its
# four switches in series in one diffusion beside its four loads in series in another.
set BANK {
    F5F4F5F3F2F5F4F5
    5F4F5F3F1F5F4F5F
    F5F4F5F0F3F5F4F5
    5F4F5F2F3F5F4F5F
}
foreach r $BANK {
    set row {}
    foreach c [split $r {}] { lappend row [list unit [expr {$c eq "F" ? "f" : "b$c"}]] }
    lappend ROWS $row
}
# the injection and quiet branches under their coupling caps (top row): each pair's gates between
# their bias feeds, each feed's gate end beside its gate (flip: that end at the left), so that a gate
# net is the cap's bottom plate, a stub down to this row's channel and a few um of track (GATEDOWN);
# the quiet pair under the quiet caps, the injection pair under the injection caps, then the tails,
# all risen to the row's top (RISE). The feeds in 8 segments of 12.5 um to fit the free band under
# the top row. Then the resistors: the divider array, the load reference, the replica's fixed part,
# the injection bias, the ramps, the dump load.
array set RESNX {xqresp 8 xqresn 8 xinjresp 8 xinjresn 8}
lappend ROWS {xqresp xquieta xquietb {flip xqresn} xinjresp xinja xinjb {flip xinjresn}
    xquiettail xinjtail RISE
    DIV xref xrepfix1 xrepfix2 xrepfix3 xrepfix4 xbiastop xbiasbot xrampatop xrampafeed xrampbtop xrampbfeed xdumpload}
# the ring's taps in the top row, each leaving straight up from its device (no track to the trunks):
# the quiet pair's coupling caps (o4) with the injection's beside them, then the steering drains (o1,
# o1n's two devices on one drain stripe, then o1p's; the gaps hold each exit where it was), the dump
# switches and the other capacitors
lappend ROWS {xqcapp xqcapn xinjcapp xinjcapn {gap 40} {dual xsteerip xsteerqp} {gap 640} {dual xsteerqn xsteerin}
    xdumpip xdumpin xdumpqp xdumpqn xirefcap xvbpcap xvtailcap xbiascap xrampacap xrampbcap}

# ---------------------------------------------------------------- build the items
load octant_ring_ctl
set ITEMS {}
foreach row $ROWS {
    set its {}
    foreach e $row {
        if {[lindex $e 0] eq "pair"} {
            lappend its [pair_item [lindex $e 1] [lindex $e 2]]
        } elseif {[lindex $e 0] eq "dual"} {
            lappend its [dual_item [lindex $e 1] [lindex $e 2]]
        } elseif {[lindex $e 0] eq "unit"} {
            lappend its [chain_item xrepsw %d_[lindex $e 1]] [chain_item xrep %d_[lindex $e 1]]
        } elseif {[lindex $e 0] eq "flip"} {
            lappend its [res_item [lindex $e 1] 1]
        } elseif {$e eq "RISE"} {
            lappend its [dict create kind rise nets {}]
        } elseif {[lindex $e 0] eq "gap"} {
            lappend its [dict create kind gap nets {} w [lindex $e 1]]
        } elseif {[llength $e] == 2} {
            lappend its [mos_item [lindex $e 1] 1]
        } elseif {$e eq "DIV"} {
            lappend its [div_item]
        } else {
            set model [lindex $SCH($e) 0]
            switch -glob $model {
                *res_high_po* { lappend its [res_item $e] }
                *cap_mim* { lappend its [cap_item $e] }
                default { lappend its [mos_item $e] }
            }
        }
    }
    lappend ITEMS $its
}

# how many replica diffusions hold each net: a net in one only stays inside it
set ONCE [dict create]
foreach its $ITEMS {
    foreach it $its {
        if {[dict get $it kind] eq "chain"} {
            foreach n [lrange [dict get $it nets] 2 end] { dict incr ONCE $n }
        }
    }
}

# ---------------------------------------------------------------- trunks
# a net in two rows' channels, or leaving at the top, gets a met2 trunk in the left column
set OUTS3 {bankgate0 bankgate1 bankgate2 bankgate3 bankgate4 bankgate5 vbp vtail ib}
# the ring's nodes leave the top row straight up from a device terminal (EXITS), not by a trunk
set OUTS2 {}
set EXITS {o1n o1p o4n o4p}
# the AC-coupled gate nets: no trunk; the coupling cap's bottom plate (top row) drops to its track in
# the channel under the top row, where the pair and its feed are (their slots in the top channel stay
# empty, so that the top channel's other tracks and the pins on them keep their place)
set GATEDOWN {injgp injgn quietgp quietgn}
set SLOTS {o1n o1p}
set INS {injp injn inj_en rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 ib}
proc item_nets {it} {
    global ONCE
    switch [dict get $it kind] {
        div { return {vdd vss refv vswref} }
        chain {
            set n [lrange [dict get $it nets] 0 1]
            foreach s [lrange [dict get $it nets] 2 end] { if {[dict get $ONCE $s] > 1} { lappend n $s } }
            return $n
        }
        default { return [dict get $it nets] }
    }
}
set rowsof [dict create]
set ci 0
foreach its $ITEMS {
    foreach it $its {
        foreach n [item_nets $it] {
            if {![dict exists $rowsof $n] || [lindex [dict get $rowsof $n] end] != $ci} { dict lappend rowsof $n $ci }
        }
    }
    incr ci
}
# trunks whose rows do not overlap share a column; the outputs' trunks run to the top, at the left
set TRUNK [dict create vdd [list 300 700] vss [list 800 1200]]
set want {}
foreach n [dict keys $rowsof] {
    if {$n in {vdd vss} || $n in $GATEDOWN} continue
    set rs [dict get $rowsof $n]
    set isout [expr {$n in $OUTS3 || $n in $OUTS2}]
    if {[llength $rs] > 1 || $isout} {
        lappend want [list $n [expr {$isout ? -1 : [minl $rs]}] [expr {$isout ? 1000 : [maxl $rs]}]]
    }
}
set cols {}
foreach t [lsort -integer -index 1 [lsort -index 0 $want]] {
    lassign $t n lo hi
    set ti -1
    for {set k 0} {$k < [llength $cols]} {incr k} {
        if {[lindex $cols $k] < $lo} { set ti $k; break }
    }
    if {$ti < 0} { set ti [llength $cols]; lappend cols $hi } else { lset cols $ti $hi }
    dict set TRUNK $n $ti
}
# the outputs' columns carry met3 to the top edge (pitch 0.7 um), the others met2 only (0.45 um)
set nout [llength [concat $OUTS3 $OUTS2]]
proc trunk_x {k} {
    global TX0 nout
    return [expr {$TX0 + min($k, $nout) * 140 + max($k - $nout, 0) * 90}]
}
dict for {n ti} $TRUNK {
    if {$n in {vdd vss}} continue
    set tx [trunk_x $ti]
    dict set TRUNK $n [list [expr {$tx - 28}] [expr {$tx + 28}]]
}
# the outline, the rows' left end and the rows that hold pins keep their place in the cell drawn before
# the injection and quiet branches went under their caps (237.74 x 287.77 um), so that every pin, the
# top row's exits and layout/octant_ring.tcl stay as they were: W, XSTART, and the base y of row 2 (ib)
# and row 9, the top row (injp, injn, the exits)
set HOLD_W 47548
set XSTART 7500
set HOLD_Y [dict create 2 5982 9 49284]
if {[trunk_x [llength $cols]] + 400 > $XSTART} { error "trunk columns past the rows' left end" }
puts "TRUNKS [llength $want] nets in [llength $cols] columns"

# ---------------------------------------------------------------- place the rows, collect the pins
set ISPAN 160      ;# an item's box reaches 0.8 um past the generator's box: its stubs and guard
set IGAP 100
set y [expr {$RAIL + 300}]
set CH {}          ;# per row: {pins row_top}
set W 0
foreach its $ITEMS {
    set x $XSTART
    set pins {}
    set top $y
    # RISE: the items before it go up together until their tallest meets the row's tallest (their
    # pins as near the channel as in a row of their own)
    set lift 0
    set hs {}
    foreach it $its {
        if {[dict get $it kind] eq "rise"} { set lift [llength $hs] }
        if {[dict get $it kind] in {gap rise}} continue
        set g [geo [dict get $it cell]]
        lassign [dict get $g BB] bx1 by1 bx2 by2
        lassign [dict get $g FB] fx1 fy1 fx2 fy2
        lappend hs [expr {max($by2, $fy2 + 60) - min($by1, $fy1 - 150)}]
    }
    if {$lift} { set lift [expr {[maxl $hs] - [maxl [lrange $hs 0 $lift-1]]}] }
    foreach it $its {
        if {[dict get $it kind] eq "rise"} { set lift 0; continue }
        if {[dict get $it kind] eq "gap"} { incr x [dict get $it w]; continue }
        set g [geo [dict get $it cell]]
        lassign [dict get $g BB] bx1 by1 bx2 by2
        lassign [dict get $g FB] fx1 fy1 fx2 fy2
        set mg [expr {[dict exists $it margin] ? [dict get $it margin] : $ISPAN}]
        set sx1 [expr {min($bx1, $fx1 - $mg)}]
        set sx2 [expr {max($bx2, $fx2 + $mg)}]
        set sy1 [expr {min($by1, $fy1 - 150)}]
        set ox [expr {$x - $sx1}]
        set oy [expr {$y - $sy1 + $lift}]
        box values $ox $oy $ox $oy
        getcell [dict get $it cell] child 0 0 parent $ox $oy
        switch [dict get $it kind] {
            mos { set p [place_mos $it $ox $oy] }
            chain { set p [place_chain $it $ox $oy] }
            pair { set p [place_pair $it $ox $oy] }
            dual { set p [place_dual $it $ox $oy] }
            res { set p [place_res $it $ox $oy] }
            div { set p [place_div $it $ox $oy] }
            cap { set p [place_cap $it $ox $oy] }
        }
        set pins [concat $pins $p]
        set top [expr {max($top, $oy + $by2, $oy + $fy2 + 60)}]
        set x [expr {$ox + $sx2 + $IGAP}]
    }
    set W [expr {max($W, $x)}]
    # the channel above the row: one track per net, in order of first pin from the left
    set nets {}
    foreach p [lsort -integer -index 1 $pins] {
        if {[lindex $p 0] ni $nets} { lappend nets [lindex $p 0] }
    }
    # a ring node with one terminal in the row leaves by its exit alone (EXITS), with no track
    # (o1n, o1p: their slot in the top channel stays, empty, as when two drains took it)
    foreach n $EXITS {
        if {[llength [lsearch -all -index 0 $pins $n]] == 1 && $n ni $SLOTS} {
            set nets [lsearch -all -inline -not -exact $nets $n]
        }
    }
    set cb [expr {$top + 200}]
    lappend CH [list $pins $nets $cb]
    puts "ROW [llength $CH]: x [expr {$x / 200.0}] um, devices [expr {($top - $y) / 200.0}] um, [llength $nets] tracks"
    set y [expr {$cb + [llength $nets] * $TPITCH + 300}]
    # a held row: its channel below may end 0.85 um under it (met3 tracks, met2 stubs clear the row)
    set next [expr {[llength $CH] + 1}]
    if {[dict exists $HOLD_Y $next]} {
        set hy [dict get $HOLD_Y $next]
        if {$y - 130 > $hy} { error "row $next cannot keep its place: channel below ends at [expr {$y - 300}]" }
        set y $hy
    }
}
set W [expr {$W + 1400}]
if {$W > $HOLD_W} { error "rows wider than the held outline: [expr {$W / 200.0}] um" }
set W $HOLD_W
# a second pair of supply trunks at the right edge
set RTRUNK [dict create vss [list [expr {$W - 900}] [expr {$W - 500}]] vdd [list [expr {$W - 400}] $W]]
set ytop $y
set yexit [expr {$ytop + 100}]
set H [expr {$yexit + 250 + $RAIL}]

# the gate nets' cap terminals in the top row go to the channel below it (m4d: met4 stub downward)
lassign [lindex $CH end] tpins tnets tcb
lassign [lindex $CH end-1] bpins bnets bcb
foreach p $tpins {
    if {[lindex $p 0] in $GATEDOWN} {
        if {[lindex $p 0] ni $bnets} { error "gate net [lindex $p 0]: not in the channel under the top row" }
        lappend bpins [lreplace $p 3 3 m4d]
    }
}
set tpins [lmap p $tpins {expr {[lindex $p 0] in $GATEDOWN ? [continue] : $p}}]
lset CH end [list $tpins $tnets $tcb]
lset CH end-1 [list $bpins $bnets $bcb]

# ---------------------------------------------------------------- stubs, tracks, trunk vias
set TY [dict create]     ;# net -> list of track y
set chi 0
foreach ch $CH {
    lassign $ch pins nets cb
    incr chi
    set xs [dict create]
    foreach p $pins {
        lassign $p n px py lay
        if {$n ni $nets} continue
        if {$chi == [llength $CH] && $n in $SLOTS} continue
        set ty [expr {$cb + 34 + [lsearch $nets $n] * $TPITCH}]
        if {$lay eq "m2"} {
            R metal2 [expr {$px - 28}] $py [expr {$px + 28}] [expr {$ty + 73}]
            R via2 [expr {$px - 28}] [expr {$ty - 28}] [expr {$px + 28}] [expr {$ty + 28}]
        } elseif {$lay eq "m4d"} {
            R metal4 [expr {$px - 60}] [expr {$ty - 40}] [expr {$px + 60}] $py
            R via3 [expr {$px - 32}] [expr {$ty - 32}] [expr {$px + 32}] [expr {$ty + 32}]
        } else {
            R metal4 [expr {$px - 60}] $py [expr {$px + 60}] [expr {$ty + 40}]
            R via3 [expr {$px - 32}] [expr {$ty - 32}] [expr {$px + 32}] [expr {$ty + 32}]
        }
        dict lappend xs $n $px
    }
    foreach n $nets {
        # an empty slot (a gate net that went down) keeps its place
        if {![dict exists $xs $n]} continue
        set ty [expr {$cb + 34 + [lsearch $nets $n] * $TPITCH}]
        set l [dict get $xs $n]
        if {[dict exists $TRUNK $n]} {
            lassign [dict get $TRUNK $n] t1 t2
            set tc [expr {($t1 + $t2) / 2}]
            lappend l $tc
            R via2 [expr {$tc - 28}] [expr {$ty - 28}] [expr {$tc + 28}] [expr {$ty + 28}]
        }
        if {[dict exists $RTRUNK $n]} {
            lassign [dict get $RTRUNK $n] t1 t2
            set tc [expr {($t1 + $t2) / 2}]
            lappend l $tc
            R via2 [expr {$tc - 28}] [expr {$ty - 28}] [expr {$tc + 28}] [expr {$ty + 28}]
        }
        set x1 [expr {[minl $l] - 45}]
        if {$n in $INS && ![dict exists $TY $n]} { set x1 60 }
        R metal3 $x1 [expr {$ty - 34}] [expr {[maxl $l] + 45}] [expr {$ty + 34}]
        dict lappend TY $n $ty
    }
}
# the ring's nodes: from the leftmost terminal of each in the top row straight up to the top edge,
# on its stub's metal (met2 over a drain, met4 over a MIM top plate)
set EXITX [dict create]
lassign [lindex $CH end] pins
foreach n $EXITS {
    set best ""
    foreach p $pins {
        if {[lindex $p 0] eq $n && ($best eq "" || [lindex $p 1] < [lindex $best 1])} { set best $p }
    }
    if {$best eq ""} { error "exit $n: no terminal in the top row" }
    lassign $best n px py lay
    if {$lay eq "m2"} { R metal2 [expr {$px - 28}] $py [expr {$px + 28}] $H } else { R metal4 [expr {$px - 60}] $py [expr {$px + 60}] $H }
    dict set EXITX $n [list $px $lay]
}
dict for {n tr} $RTRUNK {
    set tys [dict get $TY $n]
    lassign $tr t1 t2
    if {$n eq "vss"} { R metal2 $t1 0 $t2 [expr {[maxl $tys] + 73}] }
    if {$n eq "vdd"} { R metal2 $t1 [expr {[minl $tys] - 73}] $t2 $H }
}
dict for {n tr} $TRUNK {
    lassign $tr t1 t2
    set tys [dict get $TY $n]
    set lo [expr {[minl $tys] - 73}]
    set hi [expr {[maxl $tys] + 73}]
    if {$n eq "vss"} { set lo 0 }
    if {$n eq "vdd"} { set hi $H }
    if {$n in $OUTS3 || $n in $OUTS2} {
        set hi [expr {$yexit + 73}]
        set tc [expr {($t1 + $t2) / 2}]
        R via2 [expr {$tc - 28}] [expr {$yexit - 28}] [expr {$tc + 28}] [expr {$yexit + 28}]
        R metal3 [expr {$tc - 33}] [expr {$yexit - 33}] [expr {$tc + 33}] $H
    }
    R metal2 $t1 $lo $t2 $hi
}

# ---------------------------------------------------------------- rails with taps
proc rail {y1 y2 W} {
    R metal1 0 $y1 $W $y2
    R metal2 0 $y1 $W $y2
    R via1 200 [expr {$y1 + 60}] [expr {$W - 200}] [expr {$y2 - 60}]
}
rail 0 $RAIL $W
R psd 100 100 [expr {$W - 100}] 300
R psc 160 160 [expr {$W - 160}] 240
R locali 140 140 [expr {$W - 140}] 260
R mcon 160 160 [expr {$W - 160}] 240
R nwell 0 [expr {$H - $RAIL - 60}] $W $H
R nsd 100 [expr {$H - 300}] [expr {$W - 100}] [expr {$H - 100}]
R nsc 160 [expr {$H - 240}] [expr {$W - 160}] [expr {$H - 160}]
R locali 140 [expr {$H - 260}] [expr {$W - 140}] [expr {$H - 140}]
R mcon 160 [expr {$H - 240}] [expr {$W - 160}] [expr {$H - 160}]
rail [expr {$H - $RAIL}] $H $W

# ---------------------------------------------------------------- pins
proc pin {name layer x1 y1 x2 y2} {
    puts [format "PIN %-10s %-6s x %7.3f .. %7.3f  y %7.3f .. %7.3f um" $name $layer \
              [expr {$x1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y1 / 200.0}] [expr {$y2 / 200.0}]]
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin vss metal2 0 0 $W $RAIL
# the met2 exits pass the vdd strap through gaps in it
dict for {n e} $EXITX {
    lassign $e px lay
    if {$lay ne "m2"} continue
    box values [expr {$px - 200}] [expr {$H - $RAIL}] [expr {$px + 200}] $H
    erase via1
    erase metal2
    R metal1 [expr {$px - 200}] [expr {$H - $RAIL}] [expr {$px + 200}] $H
    R metal2 [expr {$px - 28}] [expr {$H - $RAIL - 100}] [expr {$px + 28}] $H
    R metal2 [expr {$px - 45}] [expr {$H - 250}] [expr {$px + 45}] $H
}
# the met2 outputs pass the vdd strap through gaps in it
foreach n $OUTS2 {
    lassign [dict get $TRUNK $n] t1 t2
    box values [expr {$t1 - 172}] [expr {$H - $RAIL}] [expr {$t2 + 172}] $H
    erase via1
    erase metal2
    R metal1 [expr {$t1 - 172}] [expr {$H - $RAIL}] [expr {$t2 + 172}] $H
}
foreach n [concat $OUTS3 $OUTS2] {
    lassign [dict get $TRUNK $n] t1 t2
    set tc [expr {($t1 + $t2) / 2}]
    if {$n in $OUTS2} {
        R via2 [expr {$tc - 28}] [expr {$H - 150}] [expr {$tc + 28}] [expr {$H - 94}]
        R metal2 [expr {$tc - 45}] [expr {$H - 250}] [expr {$tc + 45}] $H
        pin $n metal2 [expr {$tc - 45}] [expr {$H - 250}] [expr {$tc + 45}] $H
    } else {
        pin $n metal3 [expr {$tc - 33}] [expr {$H - 100}] [expr {$tc + 33}] $H
    }
}
dict for {n e} $EXITX {
    lassign $e px lay
    if {$lay eq "m2"} {
        pin $n metal2 [expr {$px - 45}] [expr {$H - 250}] [expr {$px + 45}] $H
    } else {
        pin $n metal4 [expr {$px - 60}] [expr {$H - 250}] [expr {$px + 60}] $H
    }
}
pin vdd metal2 [expr {$W - 1000}] [expr {$H - $RAIL}] $W $H
# vdd also on the left edge, from its trunk just under the top rail
R metal2 0 [expr {$H - $RAIL - 500}] 700 [expr {$H - $RAIL - 300}]
pin vdd metal2 0 [expr {$H - $RAIL - 500}] 700 [expr {$H - $RAIL - 300}]
foreach n $INS {
    set ty [lindex [dict get $TY $n] 0]
    R via2 102 [expr {$ty - 28}] 158 [expr {$ty + 28}]
    R metal2 0 [expr {$ty - 37}] 203 [expr {$ty + 37}]
    pin $n metal2 0 [expr {$ty - 37}] 203 [expr {$ty + 37}]
}

# ---------------------------------------------------------------- write
select top cell
puts "SIZE [expr {$W / 200.0}] x [expr {$H / 200.0}] um"
save $out/octant_ring_ctl
gds write $out/octant_ring_ctl.gds
# layout/octant_ring.tcl sources this file with ctl_library_only set and goes on
if {![info exists ::ctl_library_only]} { quit -noprompt }
