bigflip triboelectric bench

* The run folder holds header.spice (models and corner), cells.spice (the block, rs_int = 0 on
* its rectifier diodes) and teng_setup.spice (the block's instance, V_REC, the supplies and phase
* sources, the source parameters, the start voltages and the run length), all written by
* benches/teng.py.
.include header.spice
.include cells.spice
.include teng_source.sp
.include teng_setup.spice

Xsource vp vn teng_source c_min={teng_c_min} ratio={teng_ratio} f_source={teng_f} i_source={teng_i}

* KLU gave the same power to 1e-7 as the default solver on one N = 8 period, in 15 % less time.
.options klu
.save v(vp) v(vn) i(vrec)

.control
stop after $accepted_points
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata teng.dat v(vp) v(vn) i(vrec)
.endc

.end
