bigflip leak bench

* The run folder holds header.spice (models and corner), cells.spice (the block, rs_int = 0 on
* its rectifier diodes) and leak_setup.spice (two instances, one per terminal state, their
* terminal sources and phase inputs, the plate voltages and the hold time), all written by
* benches/leak.py.
.include header.spice
.include cells.spice
.include leak_setup.spice

* supplies
Vhv vdd_hv 0 {vdd}
Vlv vdd_lv 0 {vdd_lv}

.control
stop after $accepted_points
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata leak.dat all
.endc

.end
