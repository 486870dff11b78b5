bigflip cut-off comparator bench

* The run folder holds header.spice (models and corner), cells.spice (bf_cutoff and bf_fbr,
* rs_int = 0 on the rectifier diodes) and cutoff_setup.spice (the source, the flip timing, what
* each of the four runs sets and the run length), all written by benches/cutoff.py.
.include header.spice
.include cells.spice
.include cutoff_setup.spice

* supplies, each feeding only the comparator
Vhv vdd_hv 0 {vdd}
Vlv vdd_lv 0 {vdd_lv}
Vrec vrec 0 {v_rec}

* piezoelectric source and the rectifier
Isource vn vp sin(0 {i_source} {f_source} 0 0 {phase})
Cp vp vn {c_p}
Xfbr vp vn vrec 0 bf_fbr

* comparator under test, on VP
Xcutoff vp vrec cut vdd_hv vdd_lv 0 bf_cutoff

* The bench flip: for one window a switch drives the new conducting terminal to v_set while the
* other sits on VSS, and that other terminal then stays on VSS until the next flip. The run
* starts with the flip that sets VP. Without flips only VP's start is set and VN stays on VSS.
Vset set 0 {v_set}
Bset_p vp set I = v(set_p) * v(vp, set) / {switch_ohm}
Bset_n vn set I = v(set_n) * v(vn, set) / {switch_ohm}
Bhold_p vp 0 I = v(hold_p) * v(vp) / {switch_ohm}
Bhold_n vn 0 I = v(hold_n) * v(vn) / {switch_ohm}
Vset_p set_p 0 pwl(0 1 {window} 1 {window + edge} 0)
Vhold_n hold_n 0 pwl(0 1 {half} 1 {half + edge} {1 - flips})
Vset_n set_n 0 pwl(0 0 {half} 0 {half + edge} {flips} {half + window} {flips} {half + window + edge} 0)
Vhold_p hold_p 0 pwl(0 0 {half} 0 {half + edge} {flips})

* Runs 1 to 3 flip at the three V_REC and run 4 has no flips. A sample's mismatch holds across
* alterparam and reset. The bound is set again before every run, since one set before the first
* run did not hold the later ones.
.control
stop after $accepted_points
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata cutoff_1.dat v(vp) v(cut) i(vrec) i(vhv) i(vlv)
alterparam run_index=2
reset
stop after $accepted_points
run
wrdata cutoff_2.dat v(vp) v(cut) i(vrec) i(vhv) i(vlv)
alterparam run_index=3
reset
stop after $accepted_points
run
wrdata cutoff_3.dat v(vp) v(cut) i(vrec) i(vhv) i(vlv)
alterparam run_index=4
reset
stop after $accepted_points
run
wrdata cutoff_4.dat v(vp) v(cut) i(vrec) i(vhv) i(vlv)
.endc

.end
