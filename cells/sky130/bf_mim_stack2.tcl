# bf_mim_stack2: two bf_mim_unit drawings in series, TOP to MID to BOT.

source $env(BF_PARAMS)
source [file join [file dirname [info script]] mim.tcl]

# Gap between the two met3 bottom plates. It also keeps the second unit's dielectric clear of
# the first unit's plate (capm spacing 0.84 um, met3 spacing 0.3 um).
set plate_gap 1.2

drc off
cellname rename (UNNAMED) bf_mim_stack2
load bf_mim_stack2

# upper unit: its bottom plate is MID
lassign [draw_mim_unit 0] upper_strip_x upper_plate_right

# lower unit: its top plate is MID, its bottom plate BOT
set lower_x [expr {$upper_plate_right + $plate_gap + $unit_plate_enclosure_um}]
lassign [draw_mim_unit $lower_x] lower_strip_x lower_plate_right

# MID bridge on met4, from the upper unit's pickup strip onto the lower unit's top plate
mim_box [expr {$upper_strip_x - $mim_strip_width / 2.0}] 0 [expr {$lower_x + 1.0}] $unit_mim_side_um
paint m4

# pins
set middle [expr {$unit_mim_side_um / 2.0}]
mim_pin TOP $middle $middle 1
mim_pin MID [expr {($upper_plate_right + $lower_x) / 2.0}] $middle 2
mim_pin BOT $lower_strip_x $middle 3

gds write bf_mim_stack2.gds
quit -noprompt
