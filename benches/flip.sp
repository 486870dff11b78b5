bigflip flip bench

* The run folder holds header.spice (models and corner), cells.spice (the block, rs_int = 0 on
* its rectifier diodes) and flip_setup.spice (the block's instance, the phase sources, the start
* voltages of the flying capacitors and the run length), all written by benches/flip.py.
.include header.spice
.include cells.spice
.include flip_setup.spice

* supplies and the rectifier output
Vhv vdd_hv 0 {vdd}
Vlv vdd_lv 0 {vdd_lv}
Vrec vrec 0 {v_rec}

* transducer, empty of source current during a flip
Cp vp vn {c_p}

* The conduction half period before each flip: an ideal bench switch sets the high terminal
* to V0 while the low terminal stays on its ground switch.
Vv0 v0 0 {v_0}
Sconduct_p vp v0 conduct_p 0 bench_switch
Sconduct_n vn v0 conduct_n 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
stop after $accepted_points
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata flip.dat v(vp) v(vn) i(vhv) i(vlv)
.endc

.end
