# bf_cutoff: the cut-off comparator of one transducer terminal, with its bias made inside.
#
# Substrate NMOS devices sit in a row at the bottom over the VSS rail, and the PMOS devices and
# the NMOS devices of the two isolated p-wells sit in a row at the top under the supply rails.
# Every signal net has one met2 track in the channel between the rows, reached by met1 stubs.
# The bias resistor runs as series segments under the bottom row, and the MiM capacitor sits on
# met3 and met4 over the channel. Device sizes are typed as bf_cutoff.spice gives them.

# rules (um)
set SD      0.60   ;# source/drain diffusion length (each side of a gate)
set ENDC    0.20   ;# poly end cap beyond diffusion, far side
set GOFF    0.30   ;# diffusion edge to poly strap
set GH      0.40   ;# poly strap height
set RW      0.50   ;# tap ring width
set GAPX    0.60   ;# diffusion to ring, left/right
set GAPF    0.60   ;# diffusion to ring, supply (far) side
set GAPG    1.20   ;# diffusion to ring, gate (channel) side
set M1W     0.29   ;# met1 stub width
set TW      0.40   ;# met2 track width
set TSP     0.40   ;# met2 track spacing
set CHM     0.50   ;# channel margin to the rows
set RAILX   0.60   ;# supply rail extension beyond the ring's far side
set NWENC   0.40   ;# n-well enclosure of the n-tap ring
set NWSP    2.60   ;# n-well to n-well (VDD_LV to VDD_HV) spacing
set PINL    0.60   ;# length of a pin label rectangle at the cell edge

# isolated p-wells: p-tap ring, gap, n-tap ring inside the deep n-well edge, n-well ring over it
set WGAP    1.00   ;# p-tap ring to the n-well ring's inner edge
set NTIN    0.40   ;# n-well beyond the n-tap ring's inner edge
set NTAPIN  0.35   ;# n-tap ring's outer edge inside the deep n-well edge
set NWOUT   0.40   ;# n-well beyond the deep n-well edge
set HVISO   4.60   ;# VDD_HV n-well to an isolated group's n-well (nwell.7 asks 4.5 to the deep n-well)
set ISOSP   5.70   ;# isolated group to isolated group, n-well to n-well (dnwell.3 asks 6.3)

# replica diode block
set DSIDE   5.00   ;# n+ square side: area 25 um2, perimeter 20 um
set DGAP    1.00   ;# diode to its p-tap ring
set NWW     2.00   ;# n-well ring width, 0.40 of it outside the deep n-well
set DIOSP   4.00   ;# bottom row's last ring to the diode block's n-well

# bias resistor
set RTOTAL  15000.0 ;# total length of sky130_fd_pr__res_xhigh_po_0p35
set RSEGS   75      ;# segments in series, an odd count so that the ends sit on opposite sides
set RWIDTH  0.35    ;# the 0p35 device's width
set RPITCH  0.83    ;# 0.48 um between segments, as the kit's generator draws them
set XPCL    2.16    ;# resistor contact length (licon.1c + li.5)
set RDELTA  0.16    ;# Magic extracts l as the drawn body plus this
set RGAP    1.50    ;# resistor to the lowest part of the bottom row
set RIMP    0.50    ;# resistor implants that Magic writes beyond the poly, kept inside the cell

# MiM capacitor
set MSIDE   20.0   ;# w = l = 20
set MPE     0.50   ;# met3 bottom plate beyond the dielectric
set MSTRIP  2.00   ;# bottom plate's via2 strip, right of the dielectric
set MISO    1.60   ;# dielectric to the top plate's met3 landing (capm.11 asks 1.34)
set MLAND   1.20   ;# width of that landing
set MRIGHT  2.50   ;# dielectric's right edge inside the cell's right edge

# helpers
proc snapum {v} { return [expr {round($v / 0.005) * 0.005}] }
proc fmt {v} { return [format "%.3fum" [snapum $v]] }

# The plan is made in its own coordinates; OX, OY move it so that the cell's
# lower left corner lands on (0, 0).
set OX 0.0
set OY 0.0
proc setbox {x0 y0 x1 y1} {
    global OX OY
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box values [fmt [expr {$x0 + $OX}]] [fmt [expr {$y0 + $OY}]] \
               [fmt [expr {$x1 + $OX}]] [fmt [expr {$y1 + $OY}]]
}
proc R {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}
proc ring {layer x0 y0 x1 y1 w} {
    R $layer $x0 $y0 $x1 [expr {$y0 + $w}]
    R $layer $x0 [expr {$y1 - $w}] $x1 $y1
    R $layer $x0 $y0 [expr {$x0 + $w}] $y1
    R $layer [expr {$x1 - $w}] $y0 $x1 $y1
}

# tap ring
# draw_ring: one closed tap ring (outer box x0 y0 x1 y1, width w).
#   tap, contact : the tap diffusion and its contact type
#   tside        : "bot" or "top", the side tied up to the supply rail by mcon, or "none"
proc draw_ring {tap contact x0 y0 x1 y1 w tside} {
    ring $tap $x0 $y0 $x1 $y1 $w
    ring li $x0 $y0 $x1 $y1 $w
    set c0 [expr {($w - 0.17) / 2.0}]
    set c1 [expr {$c0 + 0.17}]
    R $contact [expr {$x0 + $w}] [expr {$y0 + $c0}] [expr {$x1 - $w}] [expr {$y0 + $c1}]
    R $contact [expr {$x0 + $w}] [expr {$y1 - $c1}] [expr {$x1 - $w}] [expr {$y1 - $c0}]
    R $contact [expr {$x0 + $c0}] [expr {$y0 + $w}] [expr {$x0 + $c1}] [expr {$y1 - $w}]
    R $contact [expr {$x1 - $c1}] [expr {$y0 + $w}] [expr {$x1 - $c0}] [expr {$y1 - $w}]
    if {$tside eq "bot"} {
        R mcon [expr {$x0 + $w}] [expr {$y0 + $c0}] [expr {$x1 - $w}] [expr {$y0 + $c1}]
    } elseif {$tside eq "top"} {
        R mcon [expr {$x0 + $w}] [expr {$y1 - $c1}] [expr {$x1 - $w}] [expr {$y1 - $c0}]
    }
}

# transistor
# draw_fet: one (multi-finger) thick-oxide MOS, gates vertical.
#   kind n|p, diffusion from x0, bottom yd0, finger width W, length Lg, nf fingers,
#   gside top|bot: side of the poly strap and gate contact.
# Returns a dict: sdx (S/D centre x list), gx (gate contact x), gy (gate pad
# y span {lo hi}), dy (diffusion y span {lo hi}), xr (right end of diffusion).
proc draw_fet {kind x0 yd0 W Lg nf gside} {
    global SD ENDC GOFF GH
    if {$kind eq "n"} { set diff mvndiff; set dc mvndiffc } \
    else              { set diff mvpdiff; set dc mvpdiffc }
    set len [expr {$SD + $nf * ($Lg + $SD)}]
    set x1  [expr {$x0 + $len}]
    set yd1 [expr {$yd0 + $W}]
    R $diff $x0 $yd0 $x1 $yd1
    set gx0 [expr {$x0 + $SD}]
    set gxn [expr {$x0 + $SD + ($nf - 1) * ($Lg + $SD) + $Lg}]
    if {$gside eq "top"} {
        set s0 [expr {$yd1 + $GOFF}]; set s1 [expr {$s0 + $GH}]
        set pend [expr {$yd0 - $ENDC}]
    } else {
        set s1 [expr {$yd0 - $GOFF}]; set s0 [expr {$s1 - $GH}]
        set pend [expr {$yd1 + $ENDC}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gl [expr {$x0 + $SD + $i * ($Lg + $SD)}]
        R poly $gl $pend [expr {$gl + $Lg}] [expr {$gside eq "top" ? $s1 : $s0}]
    }
    R poly $gx0 $s0 $gxn $s1
    set gx [expr {$gx0 + $Lg / 2.0}]
    set sm [expr {($s0 + $s1) / 2.0}]
    R li [expr {$gx - 0.20}] [expr {$sm - 0.14}] [expr {$gx + 0.20}] [expr {$sm + 0.14}]
    R pc [expr {$gx - 0.085}] [expr {$sm - 0.085}] [expr {$gx + 0.085}] [expr {$sm + 0.085}]
    R mcon [expr {$gx - 0.085}] [expr {$sm - 0.085}] [expr {$gx + 0.085}] [expr {$sm + 0.085}]
    R m1 [expr {$gx - 0.145}] [expr {$sm - 0.145}] [expr {$gx + 0.145}] [expr {$sm + 0.145}]
    set sdx {}
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x0 + $SD / 2.0 + $j * ($Lg + $SD)}]
        lappend sdx $sx
        R li [expr {$sx - 0.085}] [expr {$yd0 + 0.02}] [expr {$sx + 0.085}] [expr {$yd1 - 0.02}]
        R $dc [expr {$sx - 0.085}] [expr {$yd0 + 0.10}] [expr {$sx + 0.085}] [expr {$yd1 - 0.10}]
        R mcon [expr {$sx - 0.085}] [expr {$yd0 + 0.10}] [expr {$sx + 0.085}] [expr {$yd1 - 0.10}]
        R m1 [expr {$sx - 0.145}] [expr {$yd0 + 0.04}] [expr {$sx + 0.145}] [expr {$yd1 - 0.04}]
    }
    return [dict create sdx $sdx gx $gx gy [list [expr {$sm - 0.145}] [expr {$sm + 0.145}]] \
                dy [list $yd0 $yd1] xr $x1]
}

# devices
# name, finger width, length, fingers, gate net, S/D nets left to right. A supply net is
# tied straight to the rail; the others go to the channel. Fingers of one device are
# parallel devices of the finger width, which LVS merges back into the schematic's width.
# XMN2 and XMN4 are split over rings of at most three fingers, so that no point of their
# diffusion lies farther than the kit's 5 um tie distance from a ring.
proc sdnets {a b nf} {
    set r {}
    for {set j 0} {$j <= $nf} {incr j} { lappend r [expr {$j % 2 ? $b : $a}] }
    return $r
}

set nrow [list \
    [list XMN7 0.42 4   1 O2 {VSS CUT}] \
    [list XMN6 1    1.5 1 NG {VSS O2}] \
    [list XMN5 6    1.5 2 NG [sdnets VSS CS 2]] \
    [list XMN1 10   1.5 1 NG {VSS NG}] \
    [list XMN2 10   1.5 2 NG [sdnets RS PG 2]] \
    [list XMN2 10   1.5 2 NG [sdnets RS PG 2]] \
    [list XMS1 0.42 4   1 PG {PG S1}] \
    [list XMS2 0.42 4   1 S1 {S1 S2}] \
    [list XMS3 0.42 4   1 S2 {S2 S3}] \
    [list XMS4 0.42 4   1 S3 {S3 S4}] \
    [list XMS5 0.42 4   1 S4 {S4 S5}] \
    [list XMS6 0.42 4   1 S5 {S5 NG}] ]

# top row groups: kind, rail net, body net, devices
set groups [list \
    [list lv VDD_LV VDD_LV [list \
        [list XMP7 0.42 4   1 O2 {VDD_LV CUT}] ]] \
    [list hv VDD_HV VDD_HV [list \
        [list XMP6  1 1   1 D2 {VDD_HV O2}] \
        [list XMP5  4 16  1 D1 {VDD_HV D2}] \
        [list XMP4  4 16  1 D1 {VDD_HV D1}] \
        [list XMP1  2 20  1 PG {VDD_HV PG}] \
        [list XMP2  2 20  1 PG {VDD_HV NG}] \
        [list XMP3  2 20  1 PG {VDD_HV RC}] \
        [list XMP3C 5 0.5 2 PG {RB RC RB}] ]] \
    [list iso VDD_HV CS [list \
        [list XMNK  4  1.5 1 RR {VDD_HV CS}] \
        [list XMN4C 2  1   1 RB {D2 X2}] \
        [list XMN4  10 1.5 3 RR [sdnets CS X2 3]] \
        [list XMN4  10 1.5 3 RR [sdnets CS X2 3]] \
        [list XMN4  10 1.5 3 RR [sdnets CS X2 3]] \
        [list XMN3  10 1.5 1 T  {CS D1}] ]] \
    [list iso VDD_HV RR [list \
        [list XMNB  2  1   1 RB {RR RB}] ]] ]

set SUPPLIES {VSS VDD_HV VDD_LV}

proc wmax {rows} {
    set m 0.0
    foreach d $rows { set m [expr {max($m, [lindex $d 1])}] }
    return $m
}
proc tile_w {d} {
    global SD GAPX RW
    lassign $d name W Lg nf
    return [expr {2 * ($RW + $GAPX) + $SD + $nf * ($Lg + $SD)}]
}
proc ring_h {W} {
    global RW GAPF GAPG
    return [expr {2 * $RW + $GAPF + $W + $GAPG}]
}

set ISOEDGE [expr {$WGAP + $NTIN + $RW}]        ;# p-tap ring outer edge to n-tap ring outer edge
set ISOOUT  [expr {$NTAPIN + $NWOUT}]           ;# n-tap ring outer edge to n-well outer edge

set WN [wmax $nrow]
set HN [ring_h $WN]
set WP 0.0
set WI 0.0
foreach g $groups {
    lassign $g kind sup body devs
    if {$kind eq "iso"} { set WI [expr {max($WI, [wmax $devs])}] } \
    else                { set WP [expr {max($WP, [wmax $devs])}] }
}
set HP [ring_h $WP]
set HI [ring_h $WI]
set TOPDEPTH [expr {max($HP + $NWENC, $HI + 2 * $ISOEDGE + $ISOOUT)}]

# resistor plan
# Segment k runs left to right for even k; its ends are joined to the next segment's on the
# right for even k and on the left for odd k. RS is the first segment's left end, VSS the
# last one's right end.
set RSEGL [expr {$RTOTAL / $RSEGS}]
set RBODY [expr {$RSEGL - $RDELTA}]
set RX0 $RIMP
set RX1 [expr {$RX0 + $RBODY + 2 * $XPCL}]
set RSX [expr {$RX0 + $XPCL / 2.0}]              ;# RS column
set RVX [expr {$RX1 - $XPCL / 2.0}]              ;# VSS column

# planning
# Stub list for the channel: {row net x}. NMOS stubs go up from the bottom row, top row
# stubs go down (x given before the top row shift).
set stubs {}
proc add_stubs {row d xd} {
    global stubs SUPPLIES SD
    lassign $d name W Lg nf gnet nets
    lappend stubs [list $row $gnet [expr {$xd + $SD + $Lg / 2.0}]]
    for {set j 0} {$j <= $nf} {incr j} {
        set n [lindex $nets $j]
        if {$n ni $SUPPLIES} { lappend stubs [list $row $n [expr {$xd + $SD / 2.0 + $j * ($Lg + $SD)}]] }
    }
}

# bottom row: the RS column, the devices, the replica diode block
lappend stubs [list N RS $RSX]
set x [expr {$RSX + 1.4}]
set BX0 $x
set ntiles {}
foreach d $nrow {
    add_stubs N $d [expr {$x + $RW + $GAPX}]
    lappend ntiles [list $x $d]
    set x [expr {$x + [tile_w $d] - $RW}]
}
set NX1 [expr {$x + $RW}]

set DQ  [expr {$DSIDE / 2.0 + $DGAP + $RW}]      ;# p-tap ring outer half side
set DNI [expr {$DQ + $WGAP}]                      ;# n-well ring inner half side
set DH  [expr {$DNI + $NWW}]                      ;# n-well ring outer half side
set DE  [expr {$DH - $NWOUT}]                     ;# deep n-well half side
set DN  [expr {$DE - $NTAPIN}]                    ;# n-tap ring outer half side
set DCX [expr {$NX1 + $DIOSP + $DH}]
set DTIEX [expr {$DCX - $DSIDE / 2.0}]            ;# RR tie column
set DVX   [expr {$DCX + 1.0}]                     ;# VREC column
lappend stubs [list N RR $DTIEX]
lappend stubs [list N VREC $DVX]

# top row: groups left to right, each ring area framed by its wells
set ptiles {}
set wells {}
set x 0.0
set prev ""
foreach g $groups {
    lassign $g kind sup body devs
    if {$prev ne ""} {
        if {$kind eq "iso"} { set x [expr {$x + ($prev eq "iso" ? $ISOSP : $HVISO)}] } \
        else                { set x [expr {$x + $NWSP}] }
    }
    set edge [expr {$kind eq "iso" ? $ISOEDGE + $ISOOUT : $NWENC}]
    set x [expr {$x + $edge}]
    set gx0 $x
    if {$kind eq "iso"} { lappend stubs [list P $body [expr {$x + $RW / 2.0}]] }
    foreach d $devs {
        add_stubs P $d [expr {$x + $RW + $GAPX}]
        lappend ptiles [list $x $d $kind $sup $body]
        set x [expr {$x + [tile_w $d] - $RW}]
    }
    set x [expr {$x + $RW}]
    lappend wells [list $kind $gx0 $x $sup $body]
    set x [expr {$x + $edge}]
    set prev $kind
}
set PX1 $x

set CHNETS {}
foreach s $stubs {
    set n [lindex $s 1]
    if {$n ni $CHNETS} { lappend CHNETS $n }
}

# Track order: an NMOS stub of net a that shares x with a top row stub of net b
# (a != b) needs a's track below b's. Shift the top row until the order
# exists, then sort the nets topologically.
set MINSEP [expr {$M1W + 0.14 + 0.02}]
proc try_order {dx} {
    global stubs CHNETS MINSEP
    set below [dict create]
    foreach n $CHNETS { dict set below $n {} }
    foreach a $stubs {
        lassign $a ra na xa
        if {$ra ne "N"} continue
        foreach b $stubs {
            lassign $b rb nb xb
            if {$rb ne "P" || $na eq $nb} continue
            if {abs($xa - ($xb + $dx)) < $MINSEP} {
                if {$nb ni [dict get $below $na]} { dict lappend below $na $nb }
            }
        }
    }
    set indeg [dict create]
    foreach n $CHNETS { dict set indeg $n 0 }
    dict for {a bs} $below { foreach b $bs { dict incr indeg $b } }
    set order {}
    set left $CHNETS
    while {[llength $left]} {
        set pick ""
        foreach n $left { if {[dict get $indeg $n] == 0} { set pick $n; break } }
        if {$pick eq ""} { return "" }
        lappend order $pick
        set left [lsearch -all -inline -not -exact $left $pick]
        foreach b [dict get $below $pick] { dict incr indeg $b -1 }
    }
    return $order
}
set DX ""
for {set k 0} {$k <= 400} {incr k} {
    set dx [expr {$k * 0.05}]
    set order [try_order $dx]
    if {$order ne ""} { set DX $dx; break }
}
if {$DX eq ""} {
    puts stderr "bf_cutoff.tcl: no channel order found"
    quit -noprompt
}

# y plan
set YN0 0.0                                  ;# bottom row ring bottom
set YN1 [expr {$YN0 + $HN}]                  ;# bottom row ring top
set DCY [expr {$YN1 - $DH}]                  ;# diode block centre
set CB  [expr {$YN1 + $CHM}]                 ;# first track bottom
set tracky [dict create]
set y $CB
foreach n $order {
    dict set tracky $n [list $y [expr {$y + $TW}]]
    set y [expr {$y + $TW + $TSP}]
}
set CT  [expr {$y - $TSP}]                   ;# last track top
set YP1 [expr {$CT + $CHM + $TOPDEPTH}]      ;# top row ring top (n-tap rings)
set YP0 [expr {$YP1 - $HP}]                  ;# PMOS ring bottom
set YI1 [expr {$YP1 - $ISOEDGE}]             ;# isolated p-tap ring top
set YI0 [expr {$YI1 - $HI}]                  ;# isolated p-tap ring bottom

set RY1 [expr {min($YN0 - $RAILX, $DCY - $DH) - $RGAP}]
set RY0 [expr {$RY1 - ($RSEGS - 1) * $RPITCH - $RWIDTH}]

# cell extent
set XMIN 0.0
set XMAX [expr {max($RX1 + $RIMP, max($PX1 + $DX, $DCX + $DH))}]
set YMIN [expr {$RY0 - $RIMP}]
set YMAX [expr {$YP1 + max($RAILX, $ISOOUT)}]
set OX [expr {-$XMIN}]
set OY [expr {-$YMIN}]

# draw
drc off
cellname rename (UNNAMED) bf_cutoff
load bf_cutoff

set rails [dict create]   ;# net -> list of {x0 x1} ranges of the supply side
set chstubs {}            ;# {row net x ybeg}

# bottom row: diffusion at the bottom of the ring, gate strap on top
foreach t $ntiles {
    lassign $t x d
    lassign $d name W Lg nf gnet nets
    set x1 [expr {$x + [tile_w $d]}]
    draw_ring mvpsubdiff mvpsubdiffcont $x $YN0 $x1 $YN1 $RW bot
    set f [draw_fet n [expr {$x + $RW + $GAPX}] [expr {$YN0 + $RW + $GAPF}] $W $Lg $nf top]
    lassign [dict get $f dy] dlo dhi
    lappend chstubs [list N $gnet [dict get $f gx] [lindex [dict get $f gy] 0]]
    set j 0
    foreach sx [dict get $f sdx] {
        set n [lindex $nets $j]
        if {$n in $SUPPLIES} {
            R li [expr {$sx - 0.085}] $YN0 [expr {$sx + 0.085}] [expr {$dhi - 0.02}]
            R m1 [expr {$sx - 0.145}] [expr {$YN0 - $RAILX}] [expr {$sx + 0.145}] [expr {$dhi - 0.04}]
        } else {
            lappend chstubs [list N $n $sx [expr {$dlo + 0.04}]]
        }
        incr j
    }
}

# replica diode: n+ on VREC in a p-well on RR, whose deep n-well is tied to RR as well so that
# no vertical PNP to the substrate can turn on while the junction conducts
set cx $DCX
set cy $DCY
R dnwell [expr {$cx - $DE}] [expr {$cy - $DE}] [expr {$cx + $DE}] [expr {$cy + $DE}]
ring nwell [expr {$cx - $DH}] [expr {$cy - $DH}] [expr {$cx + $DH}] [expr {$cy + $DH}] $NWW
R pwell [expr {$cx - $DNI}] [expr {$cy - $DNI}] [expr {$cx + $DNI}] [expr {$cy + $DNI}]
draw_ring nsubdiff nsubdiffcont [expr {$cx - $DN}] [expr {$cy - $DN}] [expr {$cx + $DN}] [expr {$cy + $DN}] $RW none
draw_ring psubdiff psubdiffcont [expr {$cx - $DQ}] [expr {$cy - $DQ}] [expr {$cx + $DQ}] [expr {$cy + $DQ}] $RW none
set h [expr {$DSIDE / 2.0}]
R ndiode [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
R li [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
R ndiodec [expr {$cx - $h + 0.12}] [expr {$cy - $h + 0.12}] [expr {$cx + $h - 0.12}] [expr {$cy + $h - 0.12}]
R mcon [expr {$cx - $h + 0.12}] [expr {$cy - $h + 0.12}] [expr {$cx + $h - 0.12}] [expr {$cy + $h - 0.12}]
R m1 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
lappend chstubs [list N VREC $DVX [expr {$cy + $h - 0.3}]]

# Both rings are tied on the left half of their top sides only, so that the cathode's
# column passes over the rings' local interconnect untouched.
set c0 [expr {($RW - 0.17) / 2.0}]
set tie0 [expr {$cx - $DQ + $RW}]
set tie1 [expr {$DVX - 1.0}]
R mcon [expr {$tie0 + 0.06}] [expr {$cy + $DQ - $RW + $c0}] [expr {$tie1 - 0.06}] [expr {$cy + $DQ - $c0}]
R mcon [expr {$tie0 + 0.06}] [expr {$cy + $DN - $RW + $c0}] [expr {$tie1 - 0.06}] [expr {$cy + $DN - $c0}]
R m1 $tie0 [expr {$cy + $DQ - $RW}] $tie1 [expr {$cy + $DN}]
lappend chstubs [list N RR $DTIEX [expr {$cy + $DN - 0.3}]]

# top row: diffusion at the top of the ring, gate strap below
foreach t $ptiles {
    lassign $t x d kind sup body
    lassign $d name W Lg nf gnet nets
    set x [expr {$x + $DX}]
    set x1 [expr {$x + [tile_w $d]}]
    if {$kind eq "iso"} {
        draw_ring mvpsubdiff mvpsubdiffcont $x $YI0 $x1 $YI1 $RW none
        set f [draw_fet n [expr {$x + $RW + $GAPX}] [expr {$YI1 - $RW - $GAPF - $W}] $W $Lg $nf bot]
    } else {
        draw_ring mvnsubdiff mvnsubdiffcont $x $YP0 $x1 $YP1 $RW top
        set f [draw_fet p [expr {$x + $RW + $GAPX}] [expr {$YP1 - $RW - $GAPF - $W}] $W $Lg $nf bot]
        dict lappend rails $sup [list $x $x1]
    }
    lassign [dict get $f dy] dlo dhi
    lappend chstubs [list P $gnet [dict get $f gx] [lindex [dict get $f gy] 1]]
    set j 0
    foreach sx [dict get $f sdx] {
        set n [lindex $nets $j]
        if {$n in $SUPPLIES} {
            # The isolated rings are on the body net: only met1 crosses them to the rail.
            if {$kind ne "iso"} {
                R li [expr {$sx - 0.085}] [expr {$dlo + 0.02}] [expr {$sx + 0.085}] $YP1
            }
            R m1 [expr {$sx - 0.145}] [expr {$dlo + 0.04}] [expr {$sx + 0.145}] [expr {$YP1 + $RAILX}]
        } else {
            lappend chstubs [list P $n $sx [expr {$dhi - 0.04}]]
        }
        incr j
    }
}

# wells
foreach w $wells {
    lassign $w kind a b sup body
    set a [expr {$a + $DX}]
    set b [expr {$b + $DX}]
    if {$kind ne "iso"} {
        R nwell [expr {$a - $NWENC}] [expr {$YP0 - $NWENC}] [expr {$b + $NWENC}] [expr {$YP1 + $NWENC}]
        continue
    }
    # Isolated p-well: the deep n-well goes to VDD_HV through an n-tap ring under the rail, which
    # holds it above the body net at all times. The body is tied at the ring's lower left corner.
    set na [expr {$a - $ISOEDGE}]
    set nb [expr {$b + $ISOEDGE}]
    set n0 [expr {$YI0 - $ISOEDGE}]
    draw_ring mvnsubdiff mvnsubdiffcont $na $n0 $nb $YP1 $RW top
    R dnwell [expr {$na - $NTAPIN}] [expr {$n0 - $NTAPIN}] [expr {$nb + $NTAPIN}] [expr {$YP1 + $NTAPIN}]
    set o [expr {$NTAPIN + $NWOUT}]
    set i [expr {$RW + $NTIN}]
    ring nwell [expr {$na - $o}] [expr {$n0 - $o}] [expr {$nb + $o}] [expr {$YP1 + $o}] [expr {$o + $i}]
    R pwell [expr {$na + $i}] [expr {$n0 + $i}] [expr {$nb - $i}] [expr {$YP1 - $i}]
    set tx [expr {$a + $RW / 2.0}]
    set ty [expr {$YI0 + $RW / 2.0}]
    R mcon [expr {$tx - 0.085}] [expr {$ty - 0.085}] [expr {$tx + 0.085}] [expr {$ty + 0.085}]
    R m1 [expr {$tx - 0.145}] [expr {$ty - 0.145}] [expr {$tx + 0.145}] [expr {$ty + 0.145}]
    lappend chstubs [list P $body $tx [expr {$ty + 0.145}]]
    dict lappend rails VDD_HV [list $na $nb]
}

# bias resistor: series segments of xhigh_po, joined by local interconnect at their ends
for {set k 0} {$k < $RSEGS} {incr k} {
    set y0 [expr {$RY1 - $k * $RPITCH - $RWIDTH}]
    set y1 [expr {$y0 + $RWIDTH}]
    R xpc $RX0 $y0 [expr {$RX0 + $XPCL}] $y1
    R xpres [expr {$RX0 + $XPCL}] $y0 [expr {$RX1 - $XPCL}] $y1
    R xpc [expr {$RX1 - $XPCL}] $y0 $RX1 $y1
    if {$k < $RSEGS - 1} {
        if {$k % 2 == 0} {
            R li [expr {$RX1 - $XPCL}] [expr {$y0 - $RPITCH}] $RX1 $y1
        } else {
            R li $RX0 [expr {$y0 - $RPITCH}] [expr {$RX0 + $XPCL}] $y1
        }
    }
}
proc res_end {x0 yc} {
    global XPCL
    R mcon [expr {$x0 + 0.085}] [expr {$yc - 0.095}] [expr {$x0 + $XPCL - 0.085}] [expr {$yc + 0.095}]
    R m1 $x0 [expr {$yc - 0.145}] [expr {$x0 + $XPCL}] [expr {$yc + 0.145}]
}
set yc [expr {$RY1 - $RWIDTH / 2.0}]
res_end $RX0 $yc
lappend chstubs [list N RS $RSX [expr {$yc - 0.145}]]
set yc [expr {$RY1 - ($RSEGS - 1) * $RPITCH - $RWIDTH / 2.0}]
res_end [expr {$RX1 - $XPCL}] $yc
R m1 [expr {$RVX - 0.145}] [expr {$yc - 0.145}] [expr {$RVX + 0.145}] [expr {$YN0 - $RAILX}]

# channel: met1 stubs to the tracks, via1, met2 tracks
set trackx [dict create]
foreach s $chstubs {
    lassign $s row n sx yb
    lassign [dict get $tracky $n] t0 t1
    set a [expr {$sx - $M1W / 2.0}]
    set b [expr {$sx + $M1W / 2.0}]
    if {$row eq "N"} { R m1 $a $yb $b $t1 } else { R m1 $a $t0 $b $yb }
    R via1 $a $t0 $b $t1
    dict lappend trackx $n $a $b
}
# same-net stubs that nearly touch across rows: fill the notch on the track
foreach s $chstubs {
    lassign $s ra na xa
    foreach u $chstubs {
        lassign $u rb nb xb
        if {$ra ne "N" || $rb ne "P" || $na ne $nb} continue
        set dd [expr {abs($xa - $xb)}]
        if {$dd > 0 && $dd < $MINSEP} {
            lassign [dict get $tracky $na] t0 t1
            R m1 [expr {min($xa, $xb) - $M1W / 2.0}] $t0 [expr {max($xa, $xb) + $M1W / 2.0}] $t1
        }
    }
}

# MiM capacitor over the channel
# RR takes the met4 top plate, so that the stiff VREC bottom plate on met3 shields the
# high-impedance replica node from the tracks underneath.
set MX1 [expr {$XMAX - $MRIGHT}]
set MX0 [expr {$MX1 - $MSIDE}]
set MY0 [expr {($CB + $CT - $MSIDE) / 2.0}]
set MY1 [expr {$MY0 + $MSIDE}]
R mimcap $MX0 $MY0 $MX1 $MY1
R m4 $MX0 $MY0 $MX1 $MY1
R mimcapc [expr {$MX0 + 1.0}] [expr {$MY0 + 1.0}] [expr {$MX1 - 1.0}] [expr {$MY1 - 1.0}]
set ptop [expr {max($MY1 + $MPE, $CT + 0.5)}]
set pbot [expr {min($MY0 - $MPE, $CB - 0.5)}]
R m3 [expr {$MX0 - $MPE}] $pbot [expr {$MX1 + $MSTRIP}] $ptop

# bottom plate: via2 onto the VREC track right of the dielectric
set vx [expr {$MX1 + $MSTRIP / 2.0 + 0.2}]
lassign [dict get $tracky VREC] t0 t1
R via2 [expr {$vx - 0.2}] $t0 [expr {$vx + 0.2}] $t1
dict lappend trackx VREC [expr {$vx - 0.2}] [expr {$vx + 0.2}]

# top plate: met4 out to a met3 landing left of the bottom plate, via2 onto the RR track
set lx1 [expr {$MX0 - $MISO}]
set lx0 [expr {$lx1 - $MLAND}]
set lc  [expr {($lx0 + $lx1) / 2.0}]
R m3 $lx0 $pbot $lx1 $ptop
set my [expr {($MY0 + $MY1) / 2.0}]
R m4 $lx0 [expr {$my - 1.0}] [expr {$MX0 + 1.0}] [expr {$my + 1.0}]
R via3 [expr {$lc - 0.3}] [expr {$my - 0.3}] [expr {$lc + 0.3}] [expr {$my + 0.3}]
lassign [dict get $tracky RR] t0 t1
R via2 [expr {$lc - 0.2}] $t0 [expr {$lc + 0.2}] $t1
dict lappend trackx RR [expr {$lc - 0.2}] [expr {$lc + 0.2}]

# pins reach the cell edge: CUT on the left, T and VREC on the right
dict lappend trackx CUT $XMIN
dict lappend trackx T $XMAX
dict lappend trackx VREC $XMAX
foreach n $order {
    set xs [lsort -real [dict get $trackx $n]]
    lassign [dict get $tracky $n] t0 t1
    R m2 [lindex $xs 0] $t0 [lindex $xs end] $t1
}

# supply rails: met1 over the ring far sides, met2 on top, via1 between
proc rail {x0 x1 y0 y1} {
    R m1 $x0 $y0 $x1 $y1
    R m2 $x0 $y0 $x1 $y1
    R via1 [expr {$x0 + 0.2}] [expr {$y0 + 0.1}] [expr {$x1 - 0.2}] [expr {$y1 - 0.1}]
}
# The VSS rail starts right of the RS column, which passes it on met1.
rail $BX0 $XMAX [expr {$YN0 - $RAILX}] [expr {$YN0 + $RW}]
set lv [lsort -real [join [dict get $rails VDD_LV]]]
set hv [lsort -real [join [dict get $rails VDD_HV]]]
rail $XMIN [lindex $lv end] [expr {$YP1 - $RW}] [expr {$YP1 + $RAILX}]
rail [lindex $hv 0] $XMAX [expr {$YP1 - $RW}] [expr {$YP1 + $RAILX}]

# ports
proc pin {name idx x0 y0 x1 y1 use} {
    setbox $x0 $y0 $x1 $y1
    label $name c metal2
    port make $idx
    port use $use
    port class inout
}
lassign [dict get $tracky T] t0 t1
pin T 1 [expr {$XMAX - $PINL}] $t0 $XMAX $t1 signal
lassign [dict get $tracky VREC] t0 t1
pin VREC 2 [expr {$XMAX - $PINL}] $t0 $XMAX $t1 signal
lassign [dict get $tracky CUT] t0 t1
pin CUT 3 $XMIN $t0 [expr {$XMIN + $PINL}] $t1 signal
pin VDD_HV 4 [expr {$XMAX - $PINL}] [expr {$YP1 - $RW}] $XMAX [expr {$YP1 + $RAILX}] power
pin VDD_LV 5 $XMIN [expr {$YP1 - $RW}] [expr {$XMIN + $PINL}] [expr {$YP1 + $RAILX}] power
pin VSS 6 [expr {$XMAX - $PINL}] [expr {$YN0 - $RAILX}] $XMAX [expr {$YN0 + $RW}] ground

# boundary, output
# FIXED_BBOX (written as the prBoundary 235/4) is read back in Magic's internal
# units; set it, read it back and rescale so that it lands on the cell's extent.
box values 0um 0um 1um 1um
set ipu [lindex [box values] 2]
set bw [expr {round(($XMAX - $XMIN) * $ipu)}]
set bh [expr {round(($YMAX - $YMIN) * $ipu)}]
property FIXED_BBOX "0 0 $bw $bh"
set k [expr {double([lindex [property FIXED_BBOX] 2]) / $bw}]
if {abs($k - 1.0) > 1e-6} {
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($bw / $k)}] [expr {round($bh / $k)}]]
}
select top cell
puts [format "bf_cutoff: %.3f x %.3f um = %.1f um2, top row shift %.2f um, tracks %s" \
          [expr {$XMAX - $XMIN}] [expr {$YMAX - $YMIN}] \
          [expr {($XMAX - $XMIN) * ($YMAX - $YMIN)}] $DX $order]
gds write bf_cutoff
quit -noprompt
