bigflip power bench

* The run folder holds header.spice (models and corner), cells.spice (the block and bf_fbr,
* rs_int = 0 on their rectifier diodes) and power_setup.spice (the cell under test, V_REC, the
* supplies and phase sources, the start voltages and the run length), all written by
* benches/power.py.
.include header.spice
.include cells.spice
.include power_setup.spice

* piezoelectric source, its current sensed into VP
Isource vn vsense sin(0 {i_source} {f_source})
Vsense vsense vp 0
Cp vp vn {c_p}

.control
stop after $accepted_points
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata power.dat all
.endc

.end
