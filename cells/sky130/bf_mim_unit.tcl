# bf_mim_unit: one sky130_fd_pr__cap_mim_m3_1, top plate on met4, bottom plate on met3.

source $env(BF_PARAMS)
source [file join [file dirname [info script]] mim.tcl]

drc off
cellname rename (UNNAMED) bf_mim_unit
load bf_mim_unit

lassign [draw_mim_unit 0] strip_x plate_right

# pins
set middle [expr {$unit_mim_side_um / 2.0}]
mim_pin TOP $middle $middle 1
mim_pin BOT $strip_x $middle 2

gds write bf_mim_unit.gds
quit -noprompt
