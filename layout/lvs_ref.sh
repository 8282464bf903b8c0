#!/bin/sh
# The control cell's netlists for netgen, into build/layout:
#   octant_ring_ctl_ref.spice: the cell's lines of blocks/octant_ring.spice (all sections but the stages
#     and the c2c dummies) as a .subckt with the cell's pins; res_high_po takes the class that Magic
#     extracts for its width (res_high_po w=0.35 becomes res_high_po_0p35, whose width is the class).
#   octant_ring_ctl_lay.spice: Magic's flat extraction with the same pins, less the dummies whose
#     terminals are all one net (the sign-off LVS drops such shorted dummies too).
set -e
pins="injp injn inj_en rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 ib vdd vss bankgate0 bankgate1 bankgate2 bankgate3 bankgate4 bankgate5 vbp vtail o1p o1n o4p o4n"
d=build/layout
{
    echo ".subckt octant_ring_ctl $pins"
    awk '/^\* [^a-z]+$/ { keep = ($0 !~ /^\* STAGE|^\* DUMMY BUFFER/) }
         /^\.subckt|^\.ends|^\+/ { next }
         keep && /^x/' blocks/octant_ring.spice |
        sed -e 's/ *\$.*//' -e 's/sky130_fd_pr__res_high_po w=\([0-9]\)\.\([0-9][0-9]\)/sky130_fd_pr__res_high_po_\1p\2/'
    echo ".ends"
} > $d/octant_ring_ctl_ref.spice
{
    echo ".subckt octant_ring_ctl $pins"
    awk '/^X/ { n = 0
                for (i = 2; i <= NF && $i !~ /^sky130_/; i++) a[n++] = $i
                for (j = 1; j < n; j++) if (a[j] != a[0]) { print; next }
                dropped++ }
         END { print "* shorted dummies dropped: " dropped + 0 }' $d/octant_ring_ctl.ext.spice
    echo ".ends"
} > $d/octant_ring_ctl_lay.spice
grep -h "shorted dummies" $d/octant_ring_ctl_lay.spice
