# bf_mim_unit: one sky130_fd_pr__cap_mim_m3_1, top plate on met4, bottom plate on met3.

source $env(BF_PARAMS)

set side $unit_mim_side_um
set enclosure $unit_plate_enclosure_um
set contact $unit_contact_side_um

# Bottom-plate pickup strip on the right: via3 from met3 up to a met4 strip, kept clear of the
# top plate's met4 and of the MiM dielectric.
set strip_gap 1.0
set strip_width 1.0

proc um {x} { return "${x}um" }

drc off
cellname rename (UNNAMED) bf_mim_unit
load bf_mim_unit

# dielectric and top plate
box [um 0] [um 0] [um $side] [um $side]
paint mimcap
paint m4

# top plate contacts
set c0 [expr {($side - $contact) / 2.0}]
set c1 [expr {$c0 + $contact}]
box [um $c0] [um $c0] [um $c1] [um $c1]
paint mimcapc

# bottom plate
set strip_left [expr {$side + $strip_gap}]
set strip_right [expr {$strip_left + $strip_width}]
box [um -$enclosure] [um -$enclosure] [um [expr {$strip_right + $enclosure}]] [um [expr {$side + $enclosure}]]
paint m3

# bottom plate pickup
box [um $strip_left] [um 0] [um $strip_right] [um $side]
paint via3
paint m4

# pins
set middle [expr {$side / 2.0}]
box [um $middle] [um $middle] [um $middle] [um $middle]
label TOP c metal4
set strip_middle [expr {($strip_left + $strip_right) / 2.0}]
box [um $strip_middle] [um $middle] [um $strip_middle] [um $middle]
label BOT c metal4
port TOP make 1
port BOT make 2
foreach name {TOP BOT} {
    port $name class inout
    port $name use signal
}

gds write bf_mim_unit.gds
quit -noprompt
