bigflip model card characterisation

* The run folder holds header.spice (models and temperature), cells.spice (the extracted bf_switch
* and bf_fbr, rs_int = 0 on the rectifier diodes) and card_setup.spice (v_top, v_rec and the sweep
* steps), all written by benches/model/cards.py.
.include header.spice
.include cells.spice
.include card_setup.spice

* closed switch, A 10 mV above B
Xon a_on b_on lv_on hv_on lv_on 0 bf_switch
Vhv_on hv_on 0 {vdd}
Vlv_on lv_on 0 {vdd_lv}
Vcm cm 0 0
Vacross a_on cm 0.01
Vsense b_on cm 0

* open switch, A on its source and B a set step above it
Xoff a_off b_off 0 hv_off lv_off 0 bf_switch
Vhv_off hv_off 0 {vdd}
Vlv_off lv_off 0 {vdd_lv}
Va a_off 0 0
Ea a_copy 0 a_off 0 1
Vacross_off b_off a_copy 0

* open switch, B under VSS and A just above it
Xjunction a_junction b_junction 0 hv_junction lv_junction 0 bf_switch
Vhv_junction hv_junction 0 {vdd}
Vlv_junction lv_junction 0 {vdd_lv}
Va_junction a_junction 0 {a_junction}
Vb_junction b_junction 0 0

* open switch with both pass terminals at one voltage, each on its own source
Xboth both_a both_b 0 hv_both lv_both 0 bf_switch
Vhv_both hv_both 0 {vdd}
Vlv_both lv_both 0 {vdd_lv}
Vboth both_a 0 0
Eboth both_copy 0 both_a 0 1
Vboth_b both_b both_copy 0

* switch toggled once each way, pass terminals at VSS
Xedge 0 0 phi_edge hv_edge lv_edge 0 bf_switch
Vhv_edge hv_edge 0 {vdd}
Vlv_edge lv_edge 0 {vdd_lv}
Vphi_edge phi_edge 0 pulse(0 {vdd_lv} {edge_rise} 1n 1n {edge_width} 1)

* rectifier, VN at VSS
Xfbr vp 0 vrec 0 bf_fbr
Vvp vp 0 0
Vvrec vrec 0 {v_rec}

.control
stop after $accepted_points
set wr_singlescale
set wr_vecnames
set numdgt=9

* static supply currents of a closed and an open switch
op
let i_hv_on = -i(vhv_on)
let i_lv_on = -i(vlv_on)
let i_hv_off = -i(vhv_off)
let i_lv_off = -i(vlv_off)
print i_hv_on i_lv_on i_hv_off i_lv_off

* closed channel against its common-mode voltage
dc Vcm $&cm_start $&v_top $&cm_step
wrdata on.dat v(cm) i(vsense)

* open channel and A's junction over A's level and the step from A to B
dc Va $&low_start $&low_stop $&low_step Vacross_off $&low_step $&v_top $&low_step
wrdata off.dat v(a_off) v(b_off) i(va) i(vacross_off) i(vhv_off)

* B's junction
dc Vb_junction $&low_start 0 $&low_step
wrdata junction.dat v(b_junction) i(va_junction) i(vb_junction)

* both pass terminals together
dc Vboth $&both_start $&v_top $&both_step
wrdata both.dat v(both_a) i(vboth) i(vboth_b) i(vhv_both) i(vlv_both)

* rectifier: upper diode into VREC, lower diode from VSS, reverse leakage at V_REC
dc Vvp $&v_rec $&upper_stop $&diode_step
wrdata upper.dat v(vp) i(vvrec)
dc Vvp $&lower_start 0 $&diode_step
wrdata lower.dat v(vp) i(vvp)
dc Vvp 0 $&v_rec $&diode_step
wrdata reverse.dat v(vp) i(vvp) i(vvrec)

* charge each phase edge draws from the supplies
tran 0.1n $&edge_stop 0 1n
wrdata edge.dat i(vhv_edge) i(vlv_edge)
.endc

.end
