# bf_switch: the pass gate between A and B with its level-shifted, complementary gate drive.
#
# The NMOS devices sit in a row at the bottom and the PMOS devices in a row at the top, each in
# its own closed tap ring, with one met2 track per signal net in the channel between the rows.
# Every device size comes from the parameter file named by BF_PARAMS; the numbers typed below
# are layout rule spacings.

if {![info exists ::env(BF_PARAMS)]} {
    puts stderr "bf_switch.tcl: BF_PARAMS is not set"
    quit -noprompt
}
source $::env(BF_PARAMS)

# rules (um)
set SD      0.60   ;# source/drain diffusion length (each side of a gate)
set ENDC    0.20   ;# poly end cap beyond diffusion, far side
set GOFF    0.30   ;# diffusion edge to poly strap
set GH      0.40   ;# poly strap height
set GAPX    0.60   ;# diffusion to ring, left/right
set GAPF    0.60   ;# diffusion to ring, supply (far) side
set GAPG    1.20   ;# diffusion to ring, gate (channel) side
set M1W     0.29   ;# met1 stub width
set TW      0.40   ;# met2 track width, control nets
set TWAB    0.80   ;# met2 track width, A and B (switch current)
set TSP     0.40   ;# met2 track spacing
set CHM     0.50   ;# channel margin to the rows
set RAILX   0.60   ;# supply rail extension beyond the ring's far side
set NWENC   0.40   ;# n-well enclosure of the n-tap ring
set NWSP    2.60   ;# n-well to n-well (VDD_LV to VDD_HV) spacing
set PINL    0.60   ;# length of a pin label rectangle at the cell edge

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

# tap ring
# draw_ring: one closed tap ring (outer box x0 y0 x1 y1, width w).
#   kind n : p+ substrate tap (mvpsubdiff) around NMOS
#   kind p : n+ tap (mvnsubdiff) in the n-well around PMOS
#   tside  : "bot" or "top", the side tied up to the supply rail by mcon
proc draw_ring {kind x0 y0 x1 y1 w tside} {
    if {$kind eq "n"} { set tap mvpsubdiff; set tc mvpsubdiffcont } \
    else              { set tap mvnsubdiff; set tc mvnsubdiffcont }
    # tap diffusion, closed ring
    R $tap $x0 $y0 $x1 [expr {$y0 + $w}]
    R $tap $x0 [expr {$y1 - $w}] $x1 $y1
    R $tap $x0 $y0 [expr {$x0 + $w}] $y1
    R $tap [expr {$x1 - $w}] $y0 $x1 $y1
    # local interconnect over the whole ring
    R li $x0 $y0 $x1 [expr {$y0 + $w}]
    R li $x0 [expr {$y1 - $w}] $x1 $y1
    R li $x0 $y0 [expr {$x0 + $w}] $y1
    R li [expr {$x1 - $w}] $y0 $x1 $y1
    # tap contacts, a 0.17 um strip centred in each side
    set c0 [expr {($w - 0.17) / 2.0}]
    set c1 [expr {$c0 + 0.17}]
    R $tc [expr {$x0 + $w}] [expr {$y0 + $c0}] [expr {$x1 - $w}] [expr {$y0 + $c1}]
    R $tc [expr {$x0 + $w}] [expr {$y1 - $c1}] [expr {$x1 - $w}] [expr {$y1 - $c0}]
    R $tc [expr {$x0 + $c0}] [expr {$y0 + $w}] [expr {$x0 + $c1}] [expr {$y1 - $w}]
    R $tc [expr {$x1 - $c1}] [expr {$y0 + $w}] [expr {$x1 - $c0}] [expr {$y1 - $w}]
    # tie to the supply rail (met1 rail is drawn with the rails)
    if {$tside eq "bot"} {
        R mcon [expr {$x0 + $w}] [expr {$y0 + $c0}] [expr {$x1 - $w}] [expr {$y0 + $c1}]
    } else {
        R mcon [expr {$x0 + $w}] [expr {$y1 - $c1}] [expr {$x1 - $w}] [expr {$y1 - $c0}]
    }
}

# transistor
# draw_fet: one (multi-finger) thick-oxide MOS, gates vertical.
#   kind n|p, diffusion from x0, bottom yd0, width W, length Lg, nf fingers,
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
    # gates (poly over diffusion becomes mvnfet/mvpfet) and the strap
    for {set i 0} {$i < $nf} {incr i} {
        set gl [expr {$x0 + $SD + $i * ($Lg + $SD)}]
        R poly $gl $pend [expr {$gl + $Lg}] [expr {$gside eq "top" ? $s1 : $s0}]
    }
    R poly $gx0 $s0 $gxn $s1
    # gate contact on the first gate: poly contact, li pad, mcon, met1 pad
    set gx [expr {$gx0 + $Lg / 2.0}]
    set sm [expr {($s0 + $s1) / 2.0}]
    R li [expr {$gx - 0.20}] [expr {$sm - 0.14}] [expr {$gx + 0.20}] [expr {$sm + 0.14}]
    R pc [expr {$gx - 0.085}] [expr {$sm - 0.085}] [expr {$gx + 0.085}] [expr {$sm + 0.085}]
    R mcon [expr {$gx - 0.085}] [expr {$sm - 0.085}] [expr {$gx + 0.085}] [expr {$sm + 0.085}]
    R m1 [expr {$gx - 0.145}] [expr {$sm - 0.145}] [expr {$gx + 0.145}] [expr {$sm + 0.145}]
    # source/drain contacts: li column, licon, mcon, met1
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
# name W L nf gate-net S/D-nets (S/D regions left to right; a supply net is tied
# straight to the ring's rail, the others go to the routing channel)
set L  $switch_length_um
set Ls $switch_shift_pmos_length_um
set RW $switch_ring_width_um

proc sdnets {a b nf} {
    set r {}
    for {set j 0} {$j <= $nf} {incr j} { lappend r [expr {$j % 2 ? $b : $a}] }
    return $r
}

set nrow [list \
    [list XMI1 $switch_input_nmos_width_um $L 1 PHI  {VSS PHIB}] \
    [list XMS1 $switch_shift_nmos_width_um $L 1 PHI  {VSS QB}] \
    [list XMS2 $switch_shift_nmos_width_um $L 1 PHIB {VSS Q}] \
    [list XMD1 $switch_drive_nmos_width_um $L 1 QB   {VSS GN}] \
    [list XMD3 $switch_drive_nmos_width_um $L 1 Q    {VSS GP}] \
    [list XMP1 $switch_pass_nmos_width_um  $L $switch_pass_nmos_fingers GN \
         [sdnets A B $switch_pass_nmos_fingers]] ]
set prow_lv [list \
    [list XMI2 $switch_input_pmos_width_um $L 1 PHI  {VDD_LV PHIB}] ]
set prow_hv [list \
    [list XMS3 $switch_shift_pmos_width_um $Ls 1 Q    {VDD_HV QB}] \
    [list XMS4 $switch_shift_pmos_width_um $Ls 1 QB   {VDD_HV Q}] \
    [list XMD2 $switch_drive_pmos_width_um $L  1 QB   {VDD_HV GN}] \
    [list XMD4 $switch_drive_pmos_width_um $L  1 Q    {VDD_HV GP}] \
    [list XMP2 $switch_pass_pmos_width_um  $L $switch_pass_pmos_fingers GP \
         [sdnets A B $switch_pass_pmos_fingers]] ]

set SUPPLIES {VSS VDD_HV VDD_LV}
set CHNETS   {PHI PHIB QB Q GN GP A B}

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

set WN [wmax $nrow]
set WP [wmax [concat $prow_lv $prow_hv]]
set HN [expr {2 * $RW + $GAPF + $WN + $GAPG}]   ;# NMOS ring outer height
set HP [expr {2 * $RW + $GAPF + $WP + $GAPG}]   ;# PMOS ring outer height

# planning
# Stub list for the channel: {row net x}.  NMOS stubs go up from the NMOS row,
# PMOS stubs go down from the PMOS row (x given before the PMOS row shift).
set stubs {}
set x 0.0
set ntiles {}
foreach d $nrow {
    lassign $d name W Lg nf gnet nets
    set xd [expr {$x + $RW + $GAPX}]
    lappend stubs [list N $gnet [expr {$xd + $SD + $Lg / 2.0}]]
    for {set j 0} {$j <= $nf} {incr j} {
        set n [lindex $nets $j]
        if {$n ni $SUPPLIES} { lappend stubs [list N $n [expr {$xd + $SD / 2.0 + $j * ($Lg + $SD)}]] }
    }
    lappend ntiles [list $x $d]
    set x [expr {$x + [tile_w $d] - $RW}]
}
set NX1 [expr {$x + $RW}]

set ptiles {}
set x 0.0
foreach grp [list $prow_lv $prow_hv] sup {VDD_LV VDD_HV} {
    set gx0 $x
    foreach d $grp {
        lassign $d name W Lg nf gnet nets
        set xd [expr {$x + $RW + $GAPX}]
        lappend stubs [list P $gnet [expr {$xd + $SD + $Lg / 2.0}]]
        for {set j 0} {$j <= $nf} {incr j} {
            set n [lindex $nets $j]
            if {$n ni $SUPPLIES} { lappend stubs [list P $n [expr {$xd + $SD / 2.0 + $j * ($Lg + $SD)}]] }
        }
        lappend ptiles [list $x $d $sup]
        set x [expr {$x + [tile_w $d] - $RW}]
    }
    set x [expr {$x + $RW}]
    lappend wells [list $gx0 $x]
    set x [expr {$x + 2 * $NWENC + $NWSP}]
}

# Track order: an NMOS stub of net a that shares x with a PMOS stub of net b
# (a != b) needs a's track below b's.  Shift the PMOS row until the order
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
    # Kahn: nets with no predecessor first, in CHNETS order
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
    puts stderr "bf_switch.tcl: no channel order found"
    quit -noprompt
}

# y plan
set YN0 0.0                                  ;# NMOS ring bottom
set YN1 [expr {$YN0 + $HN}]                  ;# NMOS ring top
set CB  [expr {$YN1 + $CHM}]                 ;# first track bottom
set tracky [dict create]
set y $CB
foreach n $order {
    set w [expr {$n in {A B} ? $TWAB : $TW}]
    dict set tracky $n [list $y [expr {$y + $w}]]
    set y [expr {$y + $w + $TSP}]
}
set CT  [expr {$y - $TSP}]                   ;# last track top
set YP0 [expr {$CT + $CHM + $NWENC}]         ;# PMOS ring bottom
set YP1 [expr {$YP0 + $HP}]                  ;# PMOS ring top

# cell extent: NMOS row, n-wells, supply rails
set XMIN 0.0
set XMAX $NX1
foreach w $wells {
    lassign $w a b
    set XMIN [expr {min($XMIN, $a + $DX - $NWENC)}]
    set XMAX [expr {max($XMAX, $b + $DX + $NWENC)}]
}
set YMIN [expr {$YN0 - $RAILX}]
set YMAX [expr {$YP1 + max($RAILX, $NWENC)}]
set OX [expr {-$XMIN}]
set OY [expr {-$YMIN}]

# tie distance: farthest diffusion point from its ring (inner edges)
proc tie_dist {W Lg nf wring} {
    global SD GAPX GAPF GAPG RW
    set len [expr {$SD + $nf * ($Lg + $SD)}]
    set fx [expr {$GAPX + $len / 2.0}]
    set fy [expr {min($GAPF + $W, ($GAPF + $wring + $GAPG) / 2.0)}]
    return [expr {min($fx, $fy)}]
}
set TIEMAX 0.0
foreach d $nrow { set TIEMAX [expr {max($TIEMAX, [tie_dist [lindex $d 1] [lindex $d 2] [lindex $d 3] $WN])}] }
foreach d [concat $prow_lv $prow_hv] { set TIEMAX [expr {max($TIEMAX, [tie_dist [lindex $d 1] [lindex $d 2] [lindex $d 3] $WP])}] }
if {[info exists ties_distance_um] && $TIEMAX > $ties_distance_um} {
    puts stderr [format "bf_switch.tcl: warning: diffusion %.2f um from its tap ring (limit %.2f um)" \
                     $TIEMAX $ties_distance_um]
}

# draw
load bf_switch -silent
box values -1000um -1000um 1000um 1000um
select area
delete
erase *

set rails [dict create]   ;# net -> list of {x0 x1} ranges of the supply side
set RINGS {}              ;# one closed tap ring per device, drawn below
set chstubs {}            ;# {row net x ybeg}

# NMOS row: diffusion at the bottom of the ring, gate strap on top
foreach t $ntiles {
    lassign $t x d
    lassign $d name W Lg nf gnet nets
    set x1 [expr {$x + [tile_w $d]}]
    lappend RINGS [list n $x $YN0 $x1 $YN1 $RW bot]
    set yd0 [expr {$YN0 + $RW + $GAPF}]
    set f [draw_fet n [expr {$x + $RW + $GAPX}] $yd0 $W $Lg $nf top]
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
    dict lappend rails VSS [list $x $x1]
}

# PMOS row: diffusion at the top of the ring, gate strap below
foreach t $ptiles {
    lassign $t x d sup
    lassign $d name W Lg nf gnet nets
    set x [expr {$x + $DX}]
    set x1 [expr {$x + [tile_w $d]}]
    lappend RINGS [list p $x $YP0 $x1 $YP1 $RW top]
    set yd1 [expr {$YP1 - $RW - $GAPF}]
    set f [draw_fet p [expr {$x + $RW + $GAPX}] [expr {$yd1 - $W}] $W $Lg $nf bot]
    lassign [dict get $f dy] dlo dhi
    lappend chstubs [list P $gnet [dict get $f gx] [lindex [dict get $f gy] 1]]
    set j 0
    foreach sx [dict get $f sdx] {
        set n [lindex $nets $j]
        if {$n in $SUPPLIES} {
            R li [expr {$sx - 0.085}] [expr {$dlo + 0.02}] [expr {$sx + 0.085}] $YP1
            R m1 [expr {$sx - 0.145}] [expr {$dlo + 0.04}] [expr {$sx + 0.145}] [expr {$YP1 + $RAILX}]
        } else {
            lappend chstubs [list P $n $sx [expr {$dhi - 0.04}]]
        }
        incr j
    }
    dict lappend rails $sup [list $x $x1]
}

# tap rings
foreach r $RINGS { draw_ring {*}$r }

# n-wells: one per supply group
foreach w $wells {
    lassign $w a b
    set a [expr {$a + $DX - $NWENC}]
    set b [expr {$b + $DX + $NWENC}]
    R nwell $a [expr {$YP0 - $NWENC}] $b [expr {$YP1 + $NWENC}]
}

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
# pins reach the cell edge: A and PHI on the left, B on the right
dict lappend trackx A $XMIN
dict lappend trackx PHI $XMIN
dict lappend trackx B $XMAX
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
rail $XMIN $XMAX [expr {$YN0 - $RAILX}] [expr {$YN0 + $RW}]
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
lassign [dict get $tracky A] t0 t1
pin A 1 $XMIN $t0 [expr {$XMIN + $PINL}] $t1 signal
lassign [dict get $tracky B] t0 t1
pin B 2 [expr {$XMAX - $PINL}] $t0 $XMAX $t1 signal
lassign [dict get $tracky PHI] t0 t1
pin PHI 3 $XMIN $t0 [expr {$XMIN + $PINL}] $t1 signal
pin VDD_HV 4 [expr {$XMAX - $PINL}] [expr {$YP1 - $RW}] $XMAX [expr {$YP1 + $RAILX}] power
pin VDD_LV 5 $XMIN [expr {$YP1 - $RW}] [expr {$XMIN + $PINL}] [expr {$YP1 + $RAILX}] power
pin VSS 6 $XMIN [expr {$YN0 - $RAILX}] [expr {$XMIN + $PINL}] [expr {$YN0 + $RW}] ground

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
puts [format "bf_switch: %.3f x %.3f um = %.1f um2, PMOS row shift %.2f um, tie %.2f um, tracks %s" \
          [expr {$XMAX - $XMIN}] [expr {$YMAX - $YMIN}] \
          [expr {($XMAX - $XMIN) * ($YMAX - $YMIN)}] $DX $TIEMAX $order]
gds write bf_switch
quit -noprompt
