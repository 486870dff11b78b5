# One sky130_fd_pr__cap_mim_m3_1 unit, shared by bf_mim_unit and bf_mim_stack2.

# Bottom-plate pickup strip on the right: via3 from met3 up to a met4 strip, kept clear of the
# top plate's met4 and of the MiM dielectric.
set mim_strip_gap 1.0
set mim_strip_width 1.0

proc um {x} { return [format "%.3fum" $x] }

proc mim_box {x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
}

# draw_mim_unit: the unit with its dielectric's lower left corner at (x0, 0). Returns the x of
# the bottom-plate pickup strip's centre and the x of the right edge of the bottom plate.
proc draw_mim_unit {x0} {
    global unit_mim_side_um unit_plate_enclosure_um unit_contact_side_um
    global mim_strip_gap mim_strip_width
    set side $unit_mim_side_um
    set enclosure $unit_plate_enclosure_um
    set contact $unit_contact_side_um

    # dielectric and top plate
    mim_box $x0 0 [expr {$x0 + $side}] $side
    paint mimcap
    paint m4

    # top plate contacts
    set c0 [expr {($side - $contact) / 2.0}]
    set c1 [expr {$c0 + $contact}]
    mim_box [expr {$x0 + $c0}] $c0 [expr {$x0 + $c1}] $c1
    paint mimcapc

    # bottom plate
    set strip_left [expr {$x0 + $side + $mim_strip_gap}]
    set strip_right [expr {$strip_left + $mim_strip_width}]
    set plate_right [expr {$strip_right + $enclosure}]
    mim_box [expr {$x0 - $enclosure}] [expr {-$enclosure}] $plate_right [expr {$side + $enclosure}]
    paint m3

    # bottom plate pickup
    mim_box $strip_left 0 $strip_right $side
    paint via3
    paint m4

    return [list [expr {($strip_left + $strip_right) / 2.0}] $plate_right]
}

# mim_pin: a point label on met4, made a port in the order given.
proc mim_pin {name x y order} {
    mim_box $x $y $x $y
    label $name c metal4
    port $name make $order
    port $name class inout
    port $name use signal
}
