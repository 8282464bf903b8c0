# octant_ring_stage: one CML stage of the drawn ring, as stage 2's lines of blocks/octant_ring.spice
# (xpair2a ... xo2n_b0 and the c2c dummy on o2). One proc, three
# cells: octant_ring_stage with the dummy c2c input stage, octant_ring_stage4 without it, and
# octant_ring_stage1 with stage 1's sizes (pair 7 + 7, tail 14) and the c2c
# dummy; same footprint and ports. Stage 1 takes the ring's crossover in its pair: its inn is the gate
# of xpair1a (o4n), its inp that of xpair1b (o4p), so that the ring's links run straight and o4n and
# o4p load the same input tracks as every other node pair (inp's track carries 3 to 3.6 fF more).
#
# Build and check: make ring-stage (layout/ring_stage.sh): Magic draws and saves build/layout/*.mag
# (magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc THIS_FILE);
# a second Magic session (ORS_CHECK=1) extracts, writes the GDS, then counts DRC errors (drc(full));
# klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc (FEOL, BEOL, off-grid) on
# the GDS; netgen -batch lvs against the stage's lines (o1 -> in, o2 -> out; stage 4's lines for
# octant_ring_stage4). Sourced with ors_library_only set, this file only defines ors::draw.
# Units: um here, painted on Magic's internal grid (snap internal, 0.005 um); origin lower left.
# Size: 117.0 um x 72.1 um, all three cells.
# Last run (make ring-stage at the commit that last changed this file): Magic DRC 0, 0 and 0,
# KLayout DRC 0, 0 and 0, netgen "Circuits match uniquely" with no property errors for all three
# cells against the source-switched bank's lines (a middle net a segment); Magic DRC 0 on three
# cells abutted (stage1, stage, stage4). Wiring, fF: the sum of every capacitor on the net in a
# fresh session's extraction of the saved cell (extract all; ext2spice lvs; ext2spice cthresh 0;
# ext2spice hierarchy off). Outputs (outp/outn): stage1 35.0/41.8, stage 43.4/50.4, stage4
# 39.4/48.2; input tracks (inp/inn) 14.6/11.3, 18.8/14.4, 17.7/13.2; bank gate tracks, edge to edge
# between their vdd shields, 39.5, 42.3, 55.0, 70.1, 70.0 and 70.8 (bits 0 to 5). Middle nets, each
# side, every cell: bit 5's four segments (4 units) 4.04 to 4.12, bit 4's (2 units) 2.15 to 2.29, the
# one-unit segments 0.86 to 1.05; the fixed share's one net (32 units, its track along each row)
# 44.6: 0.9 to 1.1 fF a unit on every switched bit.
#
# Plan, bottom up: vss rail (met1, met2, met3, 2 um; substrate taps); the NMOS source/drain tracks;
# the NMOS row (c2c tail, node capacitor, tail half, pair, tail half, node capacitor, c2c pair);
# its gate tracks, vtail and ib under their met3 tracks; the res_high_po loads on their side;
# the PMOS bank, four rows a side in two pairs: a unit is its switch over its load in one column,
# the lower row of a pair upside down, so that both rows' load drains meet on one output track in
# the channel between them; between a row's loads and switches the vbp track, the segments' middle
# level and the fixed share's middle track; switch sources by vias on the strip to a met3 rail over
# each switch row; switch gate tracks outside each pair; n-well taps under, between and over
# the pairs; vdd rail (met1, met2, met3; n-well taps). outn's loads on the left half, outp's on the
# right, mirrored about x = W/2: a side's output is one met1 strap from its fixed load's output end
# up through the array's middle gap, joining its two channel tracks. Each other device terminal
# reaches a horizontal met2 track by a vertical met1 stub and a via; met1 straps beside each array
# join a gate net's tracks and rise to its met3 track (vss's, for the fixed share's switch gates,
# falls to the vss rail 2 um from the cell's edge, clear of the c2c devices). The bank gate nets are
# kept apart, since a carry swings neighbouring bits in opposite directions: a vdd strap between
# two gate straps, a vdd shield under each gate's met3 track, switch gate tracks 0.8 um apart with
# the fixed share's between bits 4 and 3.
# Dummies (pair, tail, c2c, the bank's end units) have every terminal on vss or vdd.
# Ports: inp/outp on met2 at the left/right edge, at the same y, and inn/outn likewise, so stages
# abut; the global nets on met3 from edge to edge; every port labelled on its metal.

namespace eval ors {
    # pair: D dummy, A = xpair2a (drain outn, gate inp), B = xpair2b; ABBA five times puts both
    # centroids on the centre line (ABAB would leave them a finger apart). Stage 1 (7 + 7) takes
    # the first 14 letters: its centroids lie 1/7 finger apart, the least an odd count allows.
    # Finger pitch, um.
    variable pair_abba ABBAABBAABBAABBAABBA
    variable pair_pitch 1.05
    # bank, one side: rows 0 to 3 (top down) of 8 unit pairs from the outer end to the centre, a
    # dummy unit at each end; F = fixed share (switch gate on vss), 5..0 = bank bits (switch gate
    # on bankgate), every load gate on vbp. A row holds its own segment of bits 5 (4 units), 4 (2)
    # and 3 (1), each run side by side, and one unit of bit 2, 1 or 0. Rows 0 and 2 take one pattern,
    # rows 1 and 3 its mirror about the array's middle (a checkerboard): bits 5, 4, 3, 2 and the fixed
    # share have their centroid on the array's centre; bits 1 and 0 (one unit each) sit beside it, in
    # the middle rows, half a unit and half a row off. The two loads of a pair share their drain strip (bit 0's l 1
    # shares with nothing).
    variable bank_rows {
        FF55553244FFFFFF
        FFFFFF44135555FF
        FF55553044FFFFFF
        FFFFFF44235555FF
    }
    # interface (um): port track centres, cell size; draw checks that the drawing keeps them.
    # bankgate1 to 4 lie gate_pitch apart between bankgate0 and bankgate5; vdd and vss are the 2 um
    # rails along the top and bottom edges.
    variable ports {inn 10.3 inp 11.3 vtail 13.3 ib 14.6 vbp 59.5 bankgate0 61.4 bankgate5 69.4
        width 117.0 height 72.1}
    # a 0.6 um gate track, a 0.34 um vdd shield and two 0.33 um spaces; a shield under every gate
    # track, the lowest between bankgate0 and vbp
    variable gate_pitch 1.6
    variable geo
    array set geo {}
    variable trk
    array set trk {}
    variable ext
    array set ext {}
    variable vx
    array set vx {}
}

proc ors::u {x} { return [expr {int(round($x * 200.0))}] }

proc ors::rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# via1 with its met1 (0.03 over in y) and met2 (0.03 over in x) overlaps
proc ors::via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc ors::via2 {x y} {
    rect m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# A track: horizontal met2 of one net in one channel; its extent grows with each via on it.
proc ors::track {key y} {
    variable trk
    set trk($key) $y
}

proc ors::reach {key x} {
    variable ext
    if {![info exists ext($key)]} {
        set ext($key) [list $x $x]
    } else {
        lassign $ext($key) a b
        set ext($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    }
}

# A via onto track key at x; a second stub within 0.4 um of a via (two rows' strips of unequal
# devices meeting on one channel track) joins it on met1 instead of a via of its own.
proc ors::land {key x} {
    variable trk
    variable vx
    if {[info exists vx($key)]} {
        foreach x0 $vx($key) {
            if {abs($x0 - $x) < 0.4} {
                if {abs($x0 - $x) > 1e-6} {
                    rect m1 [expr {min($x0,$x)-0.13}] [expr {$trk($key)-0.16}] [expr {max($x0,$x)+0.13}] [expr {$trk($key)+0.16}]
                }
                return
            }
        }
    }
    lappend vx($key) $x
    via1 $x $trk($key)
    reach $key $x
}

proc ors::paint_tracks {} {
    variable trk
    variable ext
    foreach key [array names ext] {
        lassign $ext($key) a b
        set y $trk($key)
        rect m2 [expr {$a-0.2}] [expr {$y-0.15}] [expr {$b+0.2}] [expr {$y+0.15}]
    }
}

# A kit device (magic::gencell_makecell), measured: strip and gate x offsets and the y of the
# lowest strip end and of the gate contacts, all from the generator's own contacts.
proc ors::mkdev {key dev params} {
    variable geo
    set c [magic::gencell_makecell sky130::$dev {*}$params]
    set nf [dict get $params nf]
    load $c
    set dc [expr {[string match *pfet* $dev] ? "pdc" : "ndc"}]
    box values -40000 -40000 40000 40000
    select clear
    select area $dc
    lassign [select bbox] cx1 cy1 cx2 cy2
    box values -40000 -40000 40000 40000
    select clear
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    set s 0.005
    set x1 [expr {$cx1*$s + 0.085}]
    set x2 [expr {$cx2*$s - 0.085}]
    set pitch [expr {($x2 - $x1) / $nf}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} { lappend strips [expr {$x1 + $j*$pitch}] }
    set gates {}
    for {set j 0} {$j < $nf} {incr j} { lappend gates [expr {$x1 + ($j+0.5)*$pitch}] }
    set geo($key) [dict create cell $c strips $strips gates $gates \
        sbot [expr {$cy1*$s}] stop [expr {$cy2*$s}] gbot [expr {$py1*$s}] gtop [expr {$py2*$s + 0.03}] \
        hx [expr {$x2 + 0.145}] ]
}

# Place device KEY with its origin at (x, y); gnets: one net a finger, snets: one net a strip.
# A net is a track key, or "vss_rail" (a stub down onto the vss rail's met1), or "m3" (vias up
# from the strip's middle to a met3 rail over the row), or "-" (none).
# flip: upside down (gate contacts below, strips reach up to tracks above).
proc ors::dev {key x y gnets snets {flip 0}} {
    variable geo
    variable rail_top
    set g $geo($key)
    if {$flip} {
        getcell [dict get $g cell] v child 0 0 parent [u $x] [u $y]
    } else {
        getcell [dict get $g cell] child 0 0 parent [u $x] [u $y]
    }
    foreach gx [dict get $g gates] n $gnets {
        if {$n eq "-"} continue
        set xx [expr {$x + $gx}]
        variable trk
        set yt $trk($n)
        if {$flip} {
            rect m1 [expr {$xx-0.115}] [expr {$yt-0.16}] [expr {$xx+0.115}] [expr {$y - [dict get $g gbot]}]
        } else {
            rect m1 [expr {$xx-0.115}] [expr {$y + [dict get $g gbot]}] [expr {$xx+0.115}] [expr {$yt+0.16}]
        }
        land $n $xx
    }
    foreach sx [dict get $g strips] n $snets {
        if {$n eq "-"} continue
        set xx [expr {$x + $sx}]
        if {$n eq "m3"} {
            set ym [expr {([dict get $g sbot] + [dict get $g stop]) / 2.0}]
            set ym [expr {$flip ? $y - $ym : $y + $ym}]
            via1 $xx $ym
            via2 $xx $ym
            continue
        }
        if {$flip} {
            variable trk
            set yt $trk($n)
            rect m1 [expr {$xx-0.115}] [expr {$y - [dict get $g sbot] - 0.1}] [expr {$xx+0.115}] [expr {$yt+0.16}]
            land $n $xx
            continue
        }
        set ytop [expr {$y + [dict get $g sbot] + 0.1}]
        if {$n eq "vss_rail"} {
            rect m1 [expr {$xx-0.115}] [expr {$rail_top - 0.1}] [expr {$xx+0.115}] $ytop
        } else {
            variable trk
            set yt $trk($n)
            rect m1 [expr {$xx-0.115}] [expr {$yt-0.16}] [expr {$xx+0.115}] $ytop
            land $n $xx
        }
    }
}

# Vertical met1 strap at x from y1 to y2, with a via onto each listed track.
proc ors::strap {x y1 y2 keys} {
    rect m1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
    foreach k $keys { land $k $x }
}

# A res_high_po cell turned on its side, centred at (x, y); its end at side (1 right, -1 left),
# off um from the centre, goes down to track key, the other end up to the vdd track rv_vdd.
proc ors::res {cell off x y side key {via {}}} {
    variable trk
    getcell $cell 90 child 0 0 parent [u $x] [u $y]
    set xd [expr {$x + $side * $off}]
    rect m1 [expr {$xd-0.13}] [expr {$trk($key)-0.16}] [expr {$xd+0.13}] [expr {$y+0.3}]
    land $key $xd
    foreach k $via { land $k $xd }
    set xu [expr {$x - $side * $off}]
    rect m1 [expr {$xu-0.13}] [expr {$y-0.3}] [expr {$xu+0.13}] [expr {$trk(rv_vdd)+0.16}]
    land rv_vdd $xu
}

# a unit's strip offset from its centre (half the distance between its strips)
proc ors::sx_of {k} {
    variable geo
    return [lindex [dict get $geo($k) strips] end]
}

proc ors::label_port {name layer x1 y1 x2 y2 idx} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $idx
}

# with_c2c: draw the dummy c2c input stage. npair: fingers of each pair device; ntail: the tail's
# fingers (two halves about the pair; an odd half ends on its drain and takes a separate dummy, as
# the c2c tail does); wcap: the node capacitor's w, 0 for none (its place kept empty, 7.6 um wide, so
# the c2c devices and the tracks stay where they were). Stages 2 to 4: 10, 20, 0; stage 1: 7, 14, 0.
# The extracted wiring (118 fF a node) took the node capacitors' place as the node's reserve.
# cross: the A fingers' gates on the inn track and the B fingers' on inp (stage 1, the crossover).
proc ors::draw {name with_c2c {npair 10} {ntail 20} {wcap 0} {cross 0}} {
    variable geo
    variable trk
    variable ext
    variable vx
    variable bank_rows
    variable pair_pitch
    variable rail_top
    array unset trk
    array unset ext
    array unset vx
    array unset geo

    snap internal
    cellname create ${name}_h
    load ${name}_h
    box values 0 0 0 0

    # --- devices (sizes as in blocks/octant_ring.spice) ---
    set nf1 {guard 0 topc 1 botc 0 nf 1}
    mkdev pair sky130_fd_pr__nfet_01v8 [concat $nf1 {w 2 l 0.15}]   ;# one finger of xpair2a/b
    set th [expr {$ntail / 2}]
    set todd [expr {$th % 2}]
    # half of xtail2 (10) and 2 dummies; an odd half (stage 1: 7) has one dummy in its diffusion
    mkdev tail sky130_fd_pr__nfet_01v8 [list guard 0 topc 1 botc 0 nf [expr {$th + 2 - $todd}] w 2 l 1]
    # the node capacitor in two; at wcap 0 none is placed and the x plan keeps w 7.6's place
    set wplace [expr {$wcap > 0 ? $wcap : 7.6}]
    mkdev ncap sky130_fd_pr__nfet_01v8 [list guard 0 topc 1 botc 0 nf 2 w [expr {$wplace / 2.0}] l 1.3]
    mkdev ctail sky130_fd_pr__nfet_01v8 {guard 0 topc 1 botc 0 nf 8 w 2 l 1} ;# xc2ctail2 (7) and a dummy
    mkdev tdum sky130_fd_pr__nfet_01v8 [concat $nf1 {w 2 l 1}]   ;# the c2c tail's drain-end dummy
    mkdev cpair sky130_fd_pr__nfet_01v8 {guard 0 topc 1 botc 0 nf 4 w 4 l 0.5} ;# xc2cp2/xc2cn2, w 8 each in two, ABBA
    mkdev cdum sky130_fd_pr__nfet_01v8 [concat $nf1 {w 4 l 0.5}] ;# the c2c pair's dummies
    mkdev sw sky130_fd_pr__pfet_01v8 [concat $nf1 {w 1 l 0.15}]   ;# unit switch, xo2psw_* and xo2pswf (32); the dummies
    mkdev sw0 sky130_fd_pr__pfet_01v8 [concat $nf1 {w 0.5 l 0.15}] ;# bit 0's switch, xo2psw_b0
    mkdev ld sky130_fd_pr__pfet_01v8 [concat $nf1 {w 0.42 l 0.6}]  ;# unit load at vbp, xo2pf (32), xo2p_b5r0 ... b1; the dummies
    mkdev ld0 sky130_fd_pr__pfet_01v8 [concat $nf1 {w 0.42 l 1}] ;# bit 0's load, xo2p_b0
    set rfix [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 10.6 guard 0] ;# xo2pfix/nfix
    set roff 6.325       ;# rfix: its end contacts' centres from its centre (l / 2 + 1.025)
    set rc2c [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 11 guard 0] ;# c2c loads
    load ${name}_h

    # --- x plan ---
    variable ports
    variable gate_pitch
    set W [dict get $ports width]
    set H [dict get $ports height]
    set xc [expr {$W / 2.0}]

    # --- y plan, bottom up ---
    set rail_top 2.0
    # NMOS source/drain tracks, the tail's between the two drains'
    set nsd {ln lp ct outp tail outn}
    set y 2.5
    foreach n $nsd { track nd_$n $y; set y [expr {$y + 0.5}] }
    set y_nsd0 [expr {$y - 0.5}]
    set sbot 0; set gtop 0
    foreach k {pair tail ncap ctail cpair cdum} {
        set sbot [expr {min($sbot, [dict get $geo($k) sbot])}]
        set gtop [expr {max($gtop, [dict get $geo($k) gtop])}]
    }
    set yn [expr {$y_nsd0 + 0.45 - $sbot + 0.06}]
    set s0 [expr {$yn + $gtop + 0.45}]
    # the ports' y are fixed (ors::ports): the gate tracks start there, never lower
    if {$s0 > [dict get $ports inn] + 1e-6} { error "inn track wanted at $s0, above its port" }
    set s0 [dict get $ports inn]
    # gate tracks: vss between the input/output pairs of tracks, so that no input runs beside an
    # output (no Miller coupling) and outp never beside outn
    track ng_inn $s0;  track ng_outnr $s0
    track ng_vss [expr {$s0 + 0.5}]
    track ng_inp [expr {$s0 + 1.0}]; track ng_outp [expr {$s0 + 1.0}]
    track ng_vss2 [expr {$s0 + 1.5}]
    track ng_outnl [expr {$s0 + 2.0}]
    track ng_vtail [expr {$s0 + 3.0}]
    track ng_ib [expr {$s0 + 4.3}]
    set Y_INN $s0
    set Y_INP [expr {$s0 + 1.0}]
    # res_high_po loads lie on their side in two rows over the NMOS gate tracks
    set yra [expr {$s0 + 5.7}]
    set yrb [expr {$yra + 3.0}]
    # vdd track over the resistors, below the bank
    track rv_vdd [expr {$yrb + 1.5}]

    # --- rails, taps, well ---
    rect m1 0 0 $W 2.0
    rect m2 0 0 $W 2.0
    rect m3 0 0 $W 2.0
    rect m1 0 [expr {$H-2.0}] $W $H
    rect m2 0 [expr {$H-2.0}] $W $H
    rect m3 0 [expr {$H-2.0}] $W $H
    for {set x 0.6} {$x < $W - 0.5} {set x [expr {$x + 0.6}]} {
        foreach yv {0.5 1.5} {
            rect via1 [expr {$x-0.13}] [expr {$yv-0.13}] [expr {$x+0.13}] [expr {$yv+0.13}]
            rect via2 [expr {$x-0.14}] [expr {$yv-0.14}] [expr {$x+0.14}] [expr {$yv+0.14}]
            set yt [expr {$H - 2.0 + $yv}]
            rect via1 [expr {$x-0.13}] [expr {$yt-0.13}] [expr {$x+0.13}] [expr {$yt+0.13}]
            rect via2 [expr {$x-0.14}] [expr {$yt-0.14}] [expr {$x+0.14}] [expr {$yt+0.14}]
        }
    }
    # substrate taps under vss, n-well taps under vdd: a continuous strip, a contact every 0.6 um
    rect psd 0.3 0.8 [expr {$W-0.3}] 1.2
    rect li 0.3 0.8 [expr {$W-0.3}] 1.2
    rect nsd 0.3 [expr {$H-1.2}] [expr {$W-0.3}] [expr {$H-0.8}]
    rect li 0.3 [expr {$H-1.2}] [expr {$W-0.3}] [expr {$H-0.8}]
    for {set x 0.8} {$x < $W - 0.7} {set x [expr {$x + 0.6}]} {
        rect psc [expr {$x-0.085}] 0.915 [expr {$x+0.085}] 1.085
        rect viali [expr {$x-0.085}] 0.915 [expr {$x+0.085}] 1.085
        set yt [expr {$H - 1.0}]
        rect nsc [expr {$x-0.085}] [expr {$yt-0.085}] [expr {$x+0.085}] [expr {$yt+0.085}]
        rect viali [expr {$x-0.085}] [expr {$yt-0.085}] [expr {$x+0.085}] [expr {$yt+0.085}]
    }
    # --- NMOS row ---
    variable pair_abba
    set pat D[string range $pair_abba 0 [expr {2 * $npair - 1}]]D
    set np [string length $pat]
    set xp0 [expr {$xc - ($np - 1) * $pair_pitch / 2.0}]
    for {set i 0} {$i < $np} {incr i} {
        set x [expr {$xp0 + $i * $pair_pitch}]
        switch -- [string index $pat $i] {
            D { dev pair $x $yn {ng_vss} {vss_rail vss_rail} }
            A { dev pair $x $yn [expr {$cross ? "ng_inn" : "ng_inp"}] {nd_tail nd_outn} }
            B { dev pair $x $yn [expr {$cross ? "ng_inp" : "ng_inn"}] {nd_tail nd_outp} }
        }
    }
    set xpl [expr {$xp0 - $pair_pitch / 2.0}]
    set xpr [expr {$xp0 + ($np - 0.5) * $pair_pitch}]
    # straps beside the pair: outn drains up to outn's gate-side track, vss down to the rail;
    # outp drains up to outp, outn's left track over to its right one
    strap [expr {$xpl - 0.5}] [expr {$trk(nd_outn) - 0.16}] [expr {$trk(ng_outnl) + 0.16}] {nd_outn ng_outnl}
    strap [expr {$xpl - 1.2}] 1.9 [expr {$trk(ng_vss2) + 0.16}] {ng_vss ng_vss2}
    strap [expr {$xpr + 0.5}] [expr {$trk(nd_outp) - 0.16}] [expr {$trk(ng_outp) + 0.16}] {nd_outp ng_outp}
    strap [expr {$xpr + 1.2}] [expr {$trk(ng_outnr) - 0.16}] [expr {$trk(ng_outnl) + 0.16}] {ng_outnr ng_outnl}
    # tail halves: dummy, 10 fingers, dummy; sources on the vss rail
    set tp [lindex [dict get $geo(tail) strips] end]
    set tnf [expr {$th + 2 - $todd}]
    set tgn [concat ng_vss [lrepeat $th ng_vtail] [expr {$todd ? "" : "ng_vss"}]]
    set tsn {}
    for {set j 0} {$j <= $tnf} {incr j} {
        lappend tsn [expr {($j % 2 == 1 || $j == 0 || ($j == $tnf && !$todd)) ? "vss_rail" : "nd_tail"}]
    }
    set xtl [expr {$xpl - 1.9 - $tp}]
    set xtr [expr {$xpr + 1.9 + $tp}]
    # the left half mirrors the right one (its drain end outward, where an odd half's dummy sits)
    dev tail $xtl $yn [lreverse $tgn] [lreverse $tsn]
    dev tail $xtr $yn $tgn $tsn
    set tx 0
    if {$todd} {
        set tds [lindex [dict get $geo(tdum) strips] end]
        set tx [expr {2 * $tds + 0.6}]
        dev tdum [expr {$xtl - $tp - 0.6 - $tds}] $yn {ng_vss} {vss_rail vss_rail}
        dev tdum [expr {$xtr + $tp + 0.6 + $tds}] $yn {ng_vss} {vss_rail vss_rail}
    }
    # node capacitors beside the tail halves: gate on the output, channel ends on vss
    set cp [lindex [dict get $geo(ncap) strips] end]
    set xnl [expr {$xtl - $tp - $tx - 1.0 - $cp}]
    set xnr [expr {$xtr + $tp + $tx + 1.0 + $cp}]
    if {$wcap > 0} {
        dev ncap $xnl $yn {ng_outnl ng_outnl} {vss_rail vss_rail vss_rail}
        dev ncap $xnr $yn {ng_outp ng_outp} {vss_rail vss_rail vss_rail}
    }
    # fixed loads (res_high_po l 10.6) in row B, mirrored: the output end over a source strip of
    # each tail half, the first whose load leaves the two loads' vdd ends 2.1 um apart about the
    # centre, where no gate stub rises; the bank's output strap rises from that end
    set ts [dict get $geo(tail) strips]
    for {set k 1} {$k < [llength $ts]} {incr k 2} {
        set xs1 [expr {$xtr - $tp + [lindex $ts $k] - [lindex $ts 0]}]
        if {$xs1 - $xc >= 2 * $roff + 2.1} break
    }
    if {$with_c2c} {
        # c2c tail left of the left node capacitor: a dummy finger, 7 fingers at ib, and a
        # dummy of its own on the drain end (every dummy wholly on vss)
        set ctp [lindex [dict get $geo(ctail) strips] end]
        set tds [lindex [dict get $geo(tdum) strips] end]
        set xtd [expr {$xnl - $cp - 1.0 - $tds}]
        set xct [expr {$xtd - $tds - 0.6 - $ctp}]
        set cgn [concat ng_vss [lrepeat 7 ng_ib]]
        set csn {vss_rail vss_rail nd_ct vss_rail nd_ct vss_rail nd_ct vss_rail nd_ct}
        dev ctail $xct $yn $cgn $csn
        dev tdum $xtd $yn {ng_vss} {vss_rail vss_rail}
        # c2c pair right of the right node capacitor: ABBA on one diffusion, separate dummies
        set cpp [lindex [dict get $geo(cpair) strips] end]
        set cdh [dict get $geo(cdum) hx]
        # (its p load, in row A, begins 7 um clear of the fixed load's end: stage 1's narrower
        # pair would otherwise bring them together)
        set xlp [expr {max($xnr + $cp + 2.0, $xs1 + 13.0 + 7.0)}]
        set xd1 [expr {$xlp + 1.0 + $cdh}]
        set xcp [expr {$xd1 + $cdh + 0.5 + $cpp}]
        set xd2 [expr {$xcp + $cpp + 0.5 + $cdh}]
        set xln [expr {$xd2 + $cdh + 1.0}]
        dev cdum $xd1 $yn {ng_vss} {vss_rail vss_rail}
        dev cpair $xcp $yn {ng_outp ng_outnr ng_outnr ng_outp} {nd_lp nd_ct nd_ln nd_ct nd_lp}
        dev cdum $xd2 $yn {ng_vss} {vss_rail vss_rail}
        # c2c loads: row A for p, row B for n, each ending over its stub column
        res $rc2c 6.5 [expr {$xlp - 6.5}] $yra 1 nd_lp
        res $rc2c 6.5 [expr {$xln - 6.5}] $yrb 1 nd_ln
    }
    res $rfix $roff [expr {$xs1 - $roff}] $yrb 1 ng_outp
    res $rfix $roff [expr {$W - $xs1 + $roff}] $yrb -1 ng_outnl

    # --- PMOS bank ---
    # Each side: 4 rows of 8 unit pairs and a dummy unit at each end. A unit is its switch (source on
    # a met3 vdd rail by vias on the strip) over its load (drain on the side's output), one column:
    # the middle net is a met1 jog between the two, under the switch. Rows 3 and 1 upside down, so
    # that rows 3 and 2 share one output track in the channel between them and rows 1 and 0 another:
    # two output tracks a side, nothing else in the channels. Between load and switch: the vbp track,
    # the segments' middle level (a segment of several units joins its jogs by one met2 strap over its
    # own units) and the fixed share's middle track (always on, quiet). The pair columns leave a gap
    # in the middle, over the fixed load's output end (x = xs1 on the right), where one met1 strap
    # takes the output from the load's stub up through both channels: no other output wiring.
    set kind {F {sw ld vss} 5 {sw ld bg5} 4 {sw ld bg4} 3 {sw ld bg3} 2 {sw ld bg2} 1 {sw ld bg1} 0 {sw0 ld0 bg0}}
    set rows $bank_rows
    set npair [expr {[string length [lindex $rows 0]] / 2}]
    # per row and pair: the two units' switch and load centres relative to the pair centre; a pair
    # of like loads shares its middle strip (the output); switches never (their gate contacts, 0.44
    # apart, would break poly and li spacing), nor unlike units: 0.33 apart in diffusion
    set rel {}
    set eL {}; set eR {}
    for {set p 0} {$p < $npair} {incr p} { lappend eL 0; lappend eR 0 }
    foreach row $rows {
        set rr {}
        for {set p 0} {$p < $npair} {incr p} {
            set ca [string index $row [expr {2*$p}]]
            set cb [string index $row [expr {2*$p+1}]]
            lassign [dict get $kind $ca] sa la
            lassign [dict get $kind $cb] sb lb
            set u {}
            foreach {ka kb} [list $sa $sb $la $lb] {
                if {$ka eq $kb && ![string match sw* $ka]} {
                    set xa [expr {-[sx_of $ka]}]; set xb [sx_of $kb]
                } else {
                    set xa [expr {-0.165 - [dict get $geo($ka) hx]}]; set xb [expr {0.165 + [dict get $geo($kb) hx]}]
                }
                lappend u $xa $xb
                lset eL $p [expr {max([lindex $eL $p], -$xa + [dict get $geo($ka) hx])}]
                lset eR $p [expr {max([lindex $eR $p], $xb + [dict get $geo($kb) hx])}]
            }
            lappend rr $u
        }
        lappend rel $rr
    }
    set dx {0.0}
    for {set p 1} {$p < $npair} {incr p} {
        set sp [expr {[lindex $eR [expr {$p-1}]] + [lindex $eL $p] + 0.33}]
        if {$p == $npair / 2} { set sp [expr {$sp + 1.0}] }
        lappend dx [expr {[lindex $dx end] + $sp}]
    }
    set xg [expr {$W - $xs1}]   ;# the left strap
    # the strap in the middle of the free gap between the two middle pairs' diffusions
    set pm [expr {$npair/2 - 1}]
    set sh [expr {$xg - ([lindex $dx $pm] + [lindex $eR $pm] + [lindex $dx [expr {$pm+1}]] - [lindex $eL [expr {$pm+1}]]) / 2.0}]
    set hd [dict get $geo(ld) hx]
    set xd0 [expr {[lindex $dx 0] + $sh - [lindex $eL 0] - 0.33 - $hd}]
    set xd1 [expr {[lindex $dx end] + $sh + [lindex $eR end] + 0.33 + $hd}]
    set xin [expr {$xd1 + $hd}]
    if {$xin > $xc - 1.0} { error "bank's inner end at $xin, over the centre" }
    # y plan, bottom up: tap; row 3 (upside down): its gate tracks, switches, middle levels, vbp,
    # loads; channel A (out); row 2 the same mirrored; tap; rows 1 and 0 about channel B; tap
    set swb 0; set swt 0; set ldb 0; set ldt 0
    foreach k {sw sw0} {
        set swb [expr {min($swb, [dict get $geo($k) sbot])}]
        set swt [expr {max($swt, [dict get $geo($k) gtop])}]
    }
    foreach k {ld ld0} {
        set ldb [expr {min($ldb, [dict get $geo($k) sbot])}]
        set ldt [expr {max($ldt, [dict get $geo($k) gtop])}]
    }
    set y [expr {$yrb + 2.1}]
    set ywell [expr {$y - 0.45}]
    set taps [list [expr {$y + 0.2}]]
    set y [expr {$y + 0.9}]
    set rowy {}
    set rails {}
    set ymid [expr {([dict get $geo(sw) sbot] + [dict get $geo(sw) stop]) / 2.0}]
    # the gate nets of a row's switches, bits 5 and 4 nearest the switches, then the fixed share's
    # (vss), which keeps bit 4's track away from bit 3's
    proc gn_row {row kind} {
        set out {}
        foreach c {5 4 F 3 2 1 0} {
            if {[string first $c $row] >= 0} { lappend out [lindex [dict get $kind $c] 2] }
        }
        return $out
    }
    # switch gate tracks 0.8 um apart: in a carry, neighbouring bits' tracks swing in opposite
    # directions
    set gate_track_pitch 0.8
    foreach {rf ru ch} {3 2 A 1 0 B} {
        foreach n [lreverse [gn_row [lindex $rows $rf] $kind]] {
            foreach side {L R} { track g${rf}${side}_$n $y }
            set y [expr {$y + $gate_track_pitch}]
        }
        set ysw [expr {$y - $gate_track_pitch + 0.45 + $swt}]
        set yF [expr {$ysw - $swb + 0.4}]
        set yS [expr {$yF + 0.5}]
        set yV [expr {$yS + 0.5}]
        set yld [expr {$yV + 0.45 + $ldt}]
        set yo [expr {$yld - $ldb + 0.51}]
        foreach side {L R} {
            track f${rf}${side} $yF; track v${rf}${side} $yV; track s${ch}${side}_out $yo
        }
        lappend rowy $rf 1 $ch $ysw $yld $yF $yS $yV
        lappend rails [expr {$ysw - $ymid}]
        set yld [expr {$yo + 0.51 - $ldb}]
        set yV [expr {$yld + $ldt + 0.45}]
        set yS [expr {$yV + 0.5}]
        set yF [expr {$yS + 0.5}]
        set ysw [expr {$yF + 0.4 - $swb}]
        foreach side {L R} { track f${ru}${side} $yF; track v${ru}${side} $yV }
        lappend rowy $ru 0 $ch $ysw $yld $yF $yS $yV
        lappend rails [expr {$ysw + $ymid}]
        set y [expr {$ysw + $swt + 0.45}]
        foreach n [gn_row [lindex $rows $ru] $kind] {
            foreach side {L R} { track g${ru}${side}_$n $y }
            set y [expr {$y + $gate_track_pitch}]
        }
        set y [expr {$y - $gate_track_pitch + 0.5}]
        lappend taps [expr {$y + 0.3}]
        set y [expr {$y + 1.0}]
    }
    if {[lindex $taps end] > [dict get $ports vbp] - 1.5} { error "bank reaches the global tracks: [lindex $taps end]" }
    rect nwell 0 $ywell $W [expr {$H - 0.2}]
    set segkeys {}
    foreach {r flip ch ysw yld yF yS yV} $rowy {
        set row [lindex $rows $r]
        foreach side {L R} {
            set mir [expr {$side eq "R"}]
            # dummy columns: switch and load with strips, gates and the space between on one met1
            # block, one switch strip by vias to the met3 rail: every terminal on vdd
            foreach xd [list $xd0 $xd1] {
                set x [expr {$mir ? $W - $xd : $xd}]
                dev sw $x $ysw {-} {m3 -} $flip
                dev ld $x $yld {-} {- -} $flip
                set hw [expr {[sx_of ld] + 0.115}]
                if {$flip} {
                    set y1 [expr {$ysw - [dict get $geo(sw) gtop]}]
                    set y2 [expr {$yld - [dict get $geo(ld) sbot]}]
                } else {
                    set y1 [expr {$yld + [dict get $geo(ld) sbot]}]
                    set y2 [expr {$ysw + [dict get $geo(sw) gtop]}]
                }
                rect m1 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
            }
            for {set p 0} {$p < $npair} {incr p} {
                set d [expr {[lindex $dx $p] + $sh}]
                lassign [lindex $rel [lsearch -exact {0 1 2 3} $r] $p] swa swb2 lda ldb2
                set codes [list [string index $row [expr {2*$p}]] [string index $row [expr {2*$p+1}]]]
                foreach u {0 1} code $codes xs0 [list $swa $swb2] xl0 [list $lda $ldb2] {
                    lassign [dict get $kind $code] ks kl gnet
                    # this unit's middle strips: the outer one of a pair's first unit, the inner of its second
                    set sg [expr {$u == 0 ? -1 : 1}]
                    set xs [expr {$d + $xs0}]
                    set xl [expr {$d + $xl0}]
                    set xsm [expr {$xs + $sg * [sx_of $ks]}]
                    set xlm [expr {$xl + $sg * [sx_of $kl]}]
                    if {$mir} {
                        foreach v {xs xl xsm xlm} { set $v [expr {$W - [set $v]}] }
                        set sg [expr {-$sg}]
                    }
                    # strips listed left to right: the middle strip is the outer one (sg side)
                    set ssn [expr {$sg < 0 ? {- m3} : {m3 -}}]
                    set lsn [expr {$sg < 0 ? [list - s${ch}${side}_out] : [list s${ch}${side}_out -]}]
                    dev $ks $xs $ysw [list g${r}${side}_$gnet] $ssn $flip
                    dev $kl $xl $yld [list v${r}${side}] $lsn $flip
                    # the middle net: switch stub to its level, a jog, the load's stub (off the
                    # strip's centre, outward: 0.14 clear of the load's gate contact)
                    set yl [expr {$code eq "F" ? $yF : $yS}]
                    if {$flip} {
                        rect m1 [expr {$xsm-0.115}] [expr {$ysw - [dict get $geo($ks) sbot] - 0.1}] [expr {$xsm+0.115}] [expr {$yl+0.16}]
                        rect m1 [expr {$xlm - ($sg < 0 ? 0.2 : 0.02)}] [expr {$yl-0.16}] [expr {$xlm + ($sg < 0 ? 0.02 : 0.2)}] [expr {$yld - [dict get $geo($kl) stop] + 0.1}]
                    } else {
                        rect m1 [expr {$xsm-0.115}] [expr {$yl-0.16}] [expr {$xsm+0.115}] [expr {$ysw + [dict get $geo($ks) sbot] + 0.1}]
                        rect m1 [expr {$xlm - ($sg < 0 ? 0.2 : 0.02)}] [expr {$yld + [dict get $geo($kl) stop] - 0.1}] [expr {$xlm + ($sg < 0 ? 0.02 : 0.2)}] [expr {$yl+0.16}]
                    }
                    rect m1 [expr {min($xsm,$xlm)-0.13}] [expr {$yl-0.16}] [expr {max($xsm,$xlm)+0.13}] [expr {$yl+0.16}]
                    set xj [expr {($xsm + $xlm) / 2.0}]
                    if {$code eq "F"} {
                        land f${r}${side} $xj
                    } else {
                        # a segment: this row's run of the bit's units; one unit needs no strap
                        set seg m${r}${side}_$code
                        set nseg [regexp -all $code $row]
                        if {$nseg > 1} {
                            track $seg $yS
                            land $seg $xj
                        }
                    }
                }
            }
        }
    }
    # the output straps, from the fixed load's output end up through both channels
    foreach side {L R} x [list $xg $xs1] {
        strap $x $yrb [expr {$trk(sB${side}_out) + 0.16}] [list sA${side}_out sB${side}_out]
    }
    # strap zone beyond each array's outer end: vdd nearest (rv_vdd, the source rails, the taps, the
    # top rail), the fixed share's middle net, vbp and the bank gates, each up to its met3 track; vss
    # (the fixed share's switch gates) down to the vss rail at the cell's edge
    set xz [expr {$xd0 - $hd - 0.8}]
    set gy [dict create vbp [dict get $ports vbp]]
    foreach b {0 1 2 3 4 5} { dict set gy bg$b [expr {[dict get $ports bankgate0] + $b * $gate_pitch}] }
    if {abs([dict get $gy bg5] - [dict get $ports bankgate5]) > 1e-6} { error "bankgate tracks not $gate_pitch um apart" }
    foreach side {L R} {
        set k 0
        foreach n {vdd fmid vbp vss bg5 shield bg4 shield bg3 shield bg2 shield bg1 shield bg0} {
            set x [expr {$xz - $k * 0.6}]
            # a vdd strap between two bank gate straps, from below every gate track to the top rail
            if {$n eq "shield"} {
                if {$side eq "R"} { set x [expr {$W - $x}] }
                set ylow [tcl::mathfunc::min {*}[lmap key [array names trk g*${side}_*] {set trk($key)}]]
                strap $x [expr {$ylow - 0.16}] [expr {$H - 1.9}] {}
                incr k
                continue
            }
            # vss runs down to the rail 2 um from the cell's edge, clear of the c2c tail and loads
            if {$n eq "vss"} { set x 2.0; incr k -1 }
            if {$side eq "R"} { set x [expr {$W - $x}] }
            switch -- $n {
                fmid { set pat "^f\[0-3\]${side}\$" }
                vbp { set pat "^v\[0-3\]${side}\$" }
                default { set pat "^g\[0-3\]${side}_$n\$" }
            }
            set keys {}
            foreach key [array names trk] {
                if {[regexp $pat $key]} { lappend keys $key }
            }
            set ys {}
            foreach kk $keys { lappend ys $trk($kk) }
            if {$n eq "vdd"} {
                strap $x [expr {$trk(rv_vdd) - 0.16}] [expr {$H - 1.9}] rv_vdd
                foreach yr $rails { via1 $x $yr; via2 $x $yr }
                set xv($side) $x
            } elseif {$n eq "fmid"} {
                strap $x [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}] $keys
            } elseif {$n eq "vss"} {
                strap $x 1.9 [expr {[tcl::mathfunc::max {*}$ys] + 0.16}] $keys
            } else {
                set yg [dict get $gy $n]
                strap $x [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {$yg + 0.16}] $keys
                via1 $x $yg
                via2 $x $yg
            }
            incr k
        }
    }
    # n-well taps across both arrays (LU.3: every p-diff within 15 um), on li, tied to the vdd straps
    foreach yt $taps {
        set x1 [expr {$xv(L) - 0.2}]
        set x2 [expr {$xv(R) + 0.2}]
        rect nsd $x1 [expr {$yt-0.2}] $x2 [expr {$yt+0.2}]
        rect li $x1 [expr {$yt-0.2}] $x2 [expr {$yt+0.2}]
        for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.6}]} {
            rect nsc [expr {$x-0.085}] [expr {$yt-0.085}] [expr {$x+0.085}] [expr {$yt+0.085}]
        }
        foreach x [list $xv(L) $xv(R)] {
            rect viali [expr {$x-0.085}] [expr {$yt-0.085}] [expr {$x+0.085}] [expr {$yt+0.085}]
        }
    }
    # the sources' met3 rails, one over each row, from one vdd strap to the other
    foreach yr $rails {
        rect m3 [expr {$xv(L) - 0.2}] [expr {$yr - 0.4}] [expr {$xv(R) + 0.2}] [expr {$yr + 0.4}]
    }
    # vbp and the bank gates on met3 from edge to edge
    dict for {n yg} $gy {
        set hw [expr {$n eq "vbp" ? 0.6 : 0.3}]
        rect m3 0 [expr {$yg-$hw}] $W [expr {$yg+$hw}]
    }
    # vdd shields under every bank gate track, on met3 from edge to edge, tied to both vdd straps:
    # a carry drives neighbouring gate lines in opposite directions, which doubled their coupling
    foreach b {0 1 2 3 4 5} {
        set ys [expr {[dict get $gy bg$b] - $gate_pitch / 2.0}]
        rect m3 0 [expr {$ys-0.17}] $W [expr {$ys+0.17}]
        foreach side {L R} { via1 $xv($side) $ys; via2 $xv($side) $ys }
    }
    # vtail and ib: met3 from edge to edge over their tracks
    foreach n {vtail ib} hw {0.6 0.3} {
        set y $trk(ng_$n)
        rect m3 0 [expr {$y-$hw}] $W [expr {$y+$hw}]
        if {[info exists ext(ng_$n)]} {
            lassign $ext(ng_$n) a b
            foreach x [list [expr {$a + 0.3}] [expr {($a+$b)/2.0}] [expr {$b - 0.3}]] { via2 $x $y }
        }
    }
    # ports on met2 run to the edges
    reach ng_inn 0.2
    reach ng_inp 0.2
    reach ng_outnr [expr {$W - 0.2}]
    reach ng_outp [expr {$W - 0.2}]
    # vss between outn's crossing track (ng_outnl) and inp, along all of it: no Miller coupling
    lassign $ext(ng_outnl) a b
    reach ng_vss2 [expr {$a - 0.5}]
    reach ng_vss2 [expr {$b + 0.5}]
    paint_tracks

    # --- flatten, label the ports ---
    flatten $name
    load $name
    set i 1
    label_port inp metal2 0 [expr {$Y_INP-0.15}] 0.3 [expr {$Y_INP+0.15}] $i; incr i
    label_port inn metal2 0 [expr {$Y_INN-0.15}] 0.3 [expr {$Y_INN+0.15}] $i; incr i
    label_port outp metal2 [expr {$W-0.3}] [expr {$Y_INP-0.15}] $W [expr {$Y_INP+0.15}] $i; incr i
    label_port outn metal2 [expr {$W-0.3}] [expr {$Y_INN-0.15}] $W [expr {$Y_INN+0.15}] $i; incr i
    foreach n {bg0 bg1 bg2 bg3 bg4 bg5 vbp} {
        set y [dict get $gy $n]
        set pn [string map {bg bankgate} $n]
        label_port $pn metal3 0 [expr {$y-0.3}] 0.6 [expr {$y+0.3}] $i; incr i
    }
    foreach n {vtail ib} {
        set y $trk(ng_$n)
        label_port $n metal3 0 [expr {$y-0.3}] 0.6 [expr {$y+0.3}] $i; incr i
    }
    label_port vdd metal2 0 [expr {$H-2.0}] 1.0 $H $i; incr i
    label_port vss metal2 0 0 1.0 2.0 $i; incr i
    # the interface the top cell relies on
    set got [dict create inn $Y_INN inp $Y_INP vtail $trk(ng_vtail) ib $trk(ng_ib) \
        vbp [dict get $gy vbp] bankgate0 [dict get $gy bg0] bankgate5 [dict get $gy bg5] width $W height $H]
    dict for {k v} $got {
        if {abs($v - [dict get $ports $k]) > 1e-6} { error "$k at $v, not at [dict get $ports $k]" }
    }
    puts [format "CELL %s %.2f x %.2f um" $name $W $H]
    return [list $W $H]
}

# Build both variants into build/layout/ (or $ORS_OUT) as .mag, unless a parent script sets
# ors_library_only to use ors::draw alone. With ORS_CHECK set, a second Magic session reads the
# saved cells back, counts their DRC errors, extracts them and then writes the GDS: Magic
# extracts no res_high_po device in the session that ran the generators, nor after "gds write".
if {![info exists ::ors_library_only]} {
    set out [expr {[info exists ::env(ORS_OUT)] ? $::env(ORS_OUT) : "build/layout"}]
    file mkdir $out
    set here [pwd]
    cd $out
    foreach {name c2c sizes} {octant_ring_stage1 0 {7 14 0.86 1} octant_ring_stage 1 {10 20 2.8} octant_ring_stage4 0 {10 20 2.55}} {
        if {![info exists ::env(ORS_CHECK)]} {
            lassign [ors::draw $name $c2c {*}$sizes] W H
            save $name.mag
            set f [open $name.size w]
            puts $f [format "%.2f %.2f" $W $H]
            close $f
        } else {
            load $name
            extract all
            ext2spice lvs
            ext2spice
            gds write $name.gds
        }
    }
    # the DRC after every extraction and GDS write: once it has loaded its CIF style, gds write
    # leaves out the res_high_po implant (86/20)
    foreach name {octant_ring_stage1 octant_ring_stage octant_ring_stage4} {
        if {[info exists ::env(ORS_CHECK)]} {
            load $name
            select top cell
            drc style drc(full)
            drc check
            drc catchup
            set n [drc list count total]
            puts "MAGIC_DRC $name $n"
            if {$n > 0} { puts [drc listall why] }
        }
    }
    if {[info exists ::env(ORS_CHECK)]} {
        # three cells abutted as in the ring (stage1, stage, stage4): DRC across the joins
        set w [ors::u [dict get $ors::ports width]]
        cellname create octant_ring_stage_abut
        load octant_ring_stage_abut
        box values 0 0 0 0
        getcell octant_ring_stage1 child 0 0 parent 0 0
        getcell octant_ring_stage child 0 0 parent $w 0
        getcell octant_ring_stage4 child 0 0 parent [expr {2 * $w}] 0
        select top cell
        drc check
        drc catchup
        puts "MAGIC_DRC_ABUT [drc list count total]"
    }
    cd $here
    quit -noprompt
}
