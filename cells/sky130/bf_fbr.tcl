# bf_fbr: the passive full-bridge rectifier of the front end.
#
# Two n+ to substrate diodes from VSS (VSS to VP, VSS to VN) sit in one p+ tap ring on VSS. The
# two upper diodes (VP to VREC, VN to VREC) are n+ diodes in an isolated p-well, each over a deep
# n-well of its own whose n-well ring is tied, with the p-well, to the diode's anode. Met1
# columns carry every net up to one met2 strap per net across the top of the cell.

if {![info exists ::env(BF_PARAMS)]} {
    puts stderr "bf_fbr.tcl: BF_PARAMS is not set"
    quit -noprompt
}
source $::env(BF_PARAMS)

# rules (um)
set TAPW    0.50   ;# tap ring width
set DGAP    1.00   ;# diode to its tap ring
set WGAP    1.00   ;# p-well tap ring to the n-well ring
set NWW     2.00   ;# n-well ring width, 0.40 of it outside the deep n-well
set NWOUT   0.40   ;# n-well beyond the deep n-well edge
set NTAPIN  0.35   ;# n-tap ring's outer edge inside the deep n-well edge
set DNWSP   6.50   ;# deep n-well to deep n-well (dnwell.3 asks 6.3)
set LOGAP   4.00   ;# lower diodes' ring to the first n-well ring
set COLW    1.00   ;# met1 column width
set STRAPW  1.50   ;# met2 strap width
set STRAPSP 1.00   ;# met2 strap spacing
set STRAPUP 2.00   ;# highest ring to the first strap
set RAILH   1.00   ;# VSS met1 rail height under the lower ring

proc snapum {v} { return [expr {round($v / 0.005) * 0.005}] }
proc fmt {v} { return [format "%.3fum" [snapum $v]] }
proc R {layer x0 y0 x1 y1} {
    box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
    paint $layer
}

# ring: a closed ring of one layer, outer box x0 y0 x1 y1, width w
proc ring {layer x0 y0 x1 y1 w} {
    R $layer $x0 $y0 $x1 [expr {$y0 + $w}]
    R $layer $x0 [expr {$y1 - $w}] $x1 $y1
    R $layer $x0 $y0 [expr {$x0 + $w}] $y1
    R $layer [expr {$x1 - $w}] $y0 $x1 $y1
}

# tap_ring: tap diffusion with local interconnect over it and a contact strip along each side
proc tap_ring {tap contact x0 y0 x1 y1 w} {
    ring $tap $x0 $y0 $x1 $y1 $w
    ring li $x0 $y0 $x1 $y1 $w
    set c0 [expr {($w - 0.17) / 2.0}]
    set c1 [expr {$c0 + 0.17}]
    R $contact [expr {$x0 + $w}] [expr {$y0 + $c0}] [expr {$x1 - $w}] [expr {$y0 + $c1}]
    R $contact [expr {$x0 + $w}] [expr {$y1 - $c1}] [expr {$x1 - $w}] [expr {$y1 - $c0}]
    R $contact [expr {$x0 + $c0}] [expr {$y0 + $w}] [expr {$x0 + $c1}] [expr {$y1 - $w}]
    R $contact [expr {$x1 - $c1}] [expr {$y0 + $w}] [expr {$x1 - $c0}] [expr {$y1 - $w}]
}

# diode: an n+ square of side s centred on (cx, cy), contacted over its whole area up to met1
proc diode {cx cy s} {
    set h [expr {$s / 2.0}]
    R ndiode [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    R li [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    R ndiodec [expr {$cx - $h + 0.12}] [expr {$cy - $h + 0.12}] [expr {$cx + $h - 0.12}] [expr {$cy + $h - 0.12}]
    R mcon [expr {$cx - $h + 0.12}] [expr {$cy - $h + 0.12}] [expr {$cx + $h - 0.12}] [expr {$cy + $h - 0.12}]
    R m1 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
}

set SLO $rectifier_lower_diode_side_um
set SUP $rectifier_upper_diode_side_um

# plan
# Lower diodes side by side in one VSS ring; each upper diode in a square block whose half
# side runs from the diode through its p-well ring and gap to the n-well ring's outer edge.
set up_half [expr {$SUP / 2.0 + $DGAP + $TAPW + $WGAP + $NWW}]
set lo_height [expr {$SLO + 2 * $DGAP + 2 * $TAPW}]
set lo_ring_x0 0.0
set lo_ring_y0 [expr {max($RAILH, $up_half - $lo_height / 2.0)}]
set lo_pitch [expr {$SLO + 2 * $DGAP + $TAPW}]
set lo_ring_x1 [expr {$lo_ring_x0 + 2 * $lo_pitch + $TAPW}]
set lo_ring_y1 [expr {$lo_ring_y0 + $lo_height}]
set lo_cy [expr {($lo_ring_y0 + $lo_ring_y1) / 2.0}]
set lo_cx [list [expr {$lo_ring_x0 + $TAPW + $DGAP + $SLO / 2.0}] \
                [expr {$lo_ring_x0 + $TAPW + $lo_pitch + $DGAP + $SLO / 2.0}]]

set dnw_half [expr {$up_half - $NWOUT}]
set up_cy $lo_cy
set up_x0 [expr {$lo_ring_x1 + $LOGAP}]
set up_cx [list [expr {$up_x0 + $up_half}] \
                [expr {$up_x0 + 3 * $up_half - 2 * $NWOUT + $DNWSP}]]
set top [expr {max($lo_ring_y1, $up_cy + $up_half)}]
set bottom [expr {min($lo_ring_y0 - $RAILH, $up_cy - $up_half)}]
set right [expr {[lindex $up_cx 1] + $up_half}]

set strap_nets {VP VN VREC}
set strapy [dict create]
set y [expr {$top + $STRAPUP}]
foreach net $strap_nets {
    dict set strapy $net [list $y [expr {$y + $STRAPW}]]
    set y [expr {$y + $STRAPW + $STRAPSP}]
}
set cell_top [expr {$y - $STRAPSP}]

# draw
drc off
cellname rename (UNNAMED) bf_fbr
load bf_fbr

# column: a met1 column from y0 up to net's strap, with via1 under the strap
proc column {net x y0} {
    global COLW strapy
    lassign [dict get $strapy $net] s0 s1
    set a [expr {$x - $COLW / 2.0}]
    set b [expr {$x + $COLW / 2.0}]
    R m1 $a $y0 $b $s1
    R via1 [expr {$a + 0.1}] [expr {$s0 + 0.1}] [expr {$b - 0.1}] [expr {$s1 - 0.1}]
}

# lower diodes: cathodes on VP and VN, anode the substrate (VSS ring)
tap_ring psubdiff psubdiffcont $lo_ring_x0 $lo_ring_y0 $lo_ring_x1 $lo_ring_y1 $TAPW
set c0 [expr {($TAPW - 0.17) / 2.0}]
R mcon [expr {$lo_ring_x0 + $TAPW}] [expr {$lo_ring_y0 + $c0}] \
       [expr {$lo_ring_x1 - $TAPW}] [expr {$lo_ring_y0 + $c0 + 0.17}]
R m1 $lo_ring_x0 [expr {$lo_ring_y0 - $RAILH}] $lo_ring_x1 [expr {$lo_ring_y0 + $TAPW}]
foreach cx $lo_cx net {VP VN} {
    diode $cx $lo_cy $SLO
    column $net $cx [expr {$lo_cy + $SLO / 2.0 - 0.5}]
}

# upper diodes: anode the isolated p-well and its deep n-well, cathode VREC
foreach cx $up_cx net {VP VN} {
    set cy $up_cy
    set h $up_half
    set e $dnw_half
    R dnwell [expr {$cx - $e}] [expr {$cy - $e}] [expr {$cx + $e}] [expr {$cy + $e}]
    ring nwell [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}] $NWW
    set p [expr {$h - $NWW}]
    R pwell [expr {$cx - $p}] [expr {$cy - $p}] [expr {$cx + $p}] [expr {$cy + $p}]

    # n-tap ring in the n-well ring, p-tap ring in the p-well
    set n [expr {$e - $NTAPIN}]
    tap_ring nsubdiff nsubdiffcont [expr {$cx - $n}] [expr {$cy - $n}] [expr {$cx + $n}] [expr {$cy + $n}] $TAPW
    set q [expr {$SUP / 2.0 + $DGAP + $TAPW}]
    tap_ring psubdiff psubdiffcont [expr {$cx - $q}] [expr {$cy - $q}] [expr {$cx + $q}] [expr {$cy + $q}] $TAPW

    diode $cx $cy $SUP
    column VREC $cx [expr {$cy + $SUP / 2.0 - 0.5}]

    # Both rings are tied to the anode on the left half of their top sides only, so that the
    # cathode's met1 column passes over the rings' local interconnect untouched.
    set tie_x0 [expr {$cx - $q + $TAPW}]
    set tie_x1 [expr {$cx - $COLW / 2.0 - 1.0}]
    set m0 [expr {$tie_x0 + 0.06}]
    set m1 [expr {$tie_x1 - 0.06}]
    R mcon $m0 [expr {$cy + $q - $TAPW + $c0}] $m1 [expr {$cy + $q - $c0}]
    R mcon $m0 [expr {$cy + $n - $TAPW + $c0}] $m1 [expr {$cy + $n - $c0}]
    R m1 $tie_x0 [expr {$cy + $q - $TAPW}] $tie_x1 [expr {$cy + $n}]
    column $net [expr {$tie_x0 + $COLW / 2.0}] [expr {$cy + $n - 0.5}]
}

# straps
foreach net $strap_nets {
    lassign [dict get $strapy $net] s0 s1
    R m2 0 $s0 $right $s1
}

# ports
proc pin {name order layer x0 y0 x1 y1 use} {
    R $layer $x0 $y0 $x1 $y1
    box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
    label $name c $layer
    port make $order
    port use $use
    port class inout
}
set order 1
foreach net $strap_nets {
    lassign [dict get $strapy $net] s0 s1
    pin $net $order metal2 0 $s0 0.6 $s1 signal
    incr order
}
pin VSS $order metal1 $lo_ring_x0 [expr {$lo_ring_y0 - $RAILH}] [expr {$lo_ring_x0 + 0.6}] $lo_ring_y0 ground

puts [format "bf_fbr: %.3f x %.3f um = %.1f um2" $right [expr {$cell_top - $bottom}] \
          [expr {$right * ($cell_top - $bottom)}]]
gds write bf_fbr
quit -noprompt
