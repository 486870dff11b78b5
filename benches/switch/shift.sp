bf_switch level-shifter delay, swing and pull-down margin, SKY130

* cell with both pass terminals held, PHI rising at 50 ns and falling at 300 ns
Xdut a b phi hv lv 0 bf_switch
Vhv hv 0 {vdd_hv}
Vlv lv 0 {vdd_lv}
Va a 0 {v_pass}
Vb b 0 {v_pass}
Vphi phi 0 pulse(0 {vdd_lv} 50n 1n 1n 250n 1u)
.csparam vdd_hv={vdd_hv} vdd_lv={vdd_lv}

* one cross-coupled pull-up fully on and one pull-down with its gate at VDD_LV, each alone with
* its drain held at half VDD_HV
Xshift_pmos shift_drain 0 hv hv sky130_fd_pr__pfet_g5v0d10v5 w={shift_pmos_width} l={shift_pmos_length}
Vshift_drain shift_drain 0 {vdd_hv / 2}
Xshift_nmos pull_drain lv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={shift_nmos_width} l={shift_nmos_length}
Vpull_drain pull_drain 0 {vdd_hv / 2}

.tran 0.05n 550n 0 0.05n

.control
stop after $accepted_points
run

* delay from PHI at half VDD_LV to each node at half its own supply
let half_lv = vdd_lv / 2
let half_hv = vdd_hv / 2
meas tran delay_gn_rise trig v(phi) val=half_lv rise=1 targ v(xdut.gn) val=half_hv rise=1
meas tran delay_gp_fall trig v(phi) val=half_lv rise=1 targ v(xdut.gp) val=half_hv fall=1
meas tran delay_gn_fall trig v(phi) val=half_lv fall=1 targ v(xdut.gn) val=half_hv fall=1
meas tran delay_gp_rise trig v(phi) val=half_lv fall=1 targ v(xdut.gp) val=half_hv rise=1
meas tran delay_qb_fall trig v(phi) val=half_lv rise=1 targ v(xdut.qb) val=half_hv fall=1
meas tran delay_q_rise trig v(phi) val=half_lv rise=1 targ v(xdut.q) val=half_hv rise=1
meas tran delay_q_fall trig v(phi) val=half_lv fall=1 targ v(xdut.q) val=half_hv fall=1
meas tran delay_qb_rise trig v(phi) val=half_lv fall=1 targ v(xdut.qb) val=half_hv rise=1
echo "delay_gn_rise = $&delay_gn_rise"
echo "delay_gp_fall = $&delay_gp_fall"
echo "delay_gn_fall = $&delay_gn_fall"
echo "delay_gp_rise = $&delay_gp_rise"
echo "delay_qb_fall = $&delay_qb_fall"
echo "delay_q_rise = $&delay_q_rise"
echo "delay_q_fall = $&delay_q_fall"
echo "delay_qb_rise = $&delay_qb_rise"

* levels 240 ns after each edge
meas tran gn_closed find v(xdut.gn) at=290n
meas tran gp_closed find v(xdut.gp) at=290n
meas tran q_closed find v(xdut.q) at=290n
meas tran qb_closed find v(xdut.qb) at=290n
meas tran gn_open find v(xdut.gn) at=540n
meas tran gp_open find v(xdut.gp) at=540n
meas tran q_open find v(xdut.q) at=540n
meas tran qb_open find v(xdut.qb) at=540n

* currents of the lone devices, for the stage's hand estimate and the pull-down's margin
meas tran i_shift_pmos avg i(vshift_drain) from=10n to=40n
meas tran i_pull_drain avg i(vpull_drain) from=10n to=40n
let i_shift_nmos = -i_pull_drain
echo "i_shift_pmos = $&i_shift_pmos"
echo "i_shift_nmos = $&i_shift_nmos"
.endc

.end
