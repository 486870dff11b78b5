bigflip stacked bank bench

* The run folder holds header.spice (models and corner), cells.spice (the bank) and
* stack_setup.spice (the bank's instance, the step and bias voltages, the bias resistance, the
* run's times and the AC frequencies), all written by benches/stack.py.
.include header.spice
.include cells.spice
.include stack_setup.spice

* top sources, stepped for the transient and driven one at a time for AC
Vtop1 top1 0 dc 0 ac 0 pulse(0 {v_stack} {t_step} {t_edge} {t_edge} 1 2)
Vtop2 top2 0 dc 0 ac 0 pulse(0 {v_stack} {t_step} {t_edge} {t_edge} 1 2)
Vtop3 top3 0 dc 0 ac 0 pulse(0 {v_stack} {t_step} {t_edge} {t_edge} 1 2)
Vtop4 top4 0 dc 0 ac 0 pulse(0 {v_stack} {t_step} {t_edge} {t_edge} 1 2)

* midpoint bias, on the same edge as the tops
Vbias bias 0 dc 0 pulse(0 {v_mid} {t_step} {t_edge} {t_edge} 1 2)
Rbias1 mid1 bias {r_bias}
Rbias2 mid2 bias {r_bias}
Rbias3 mid3 bias {r_bias}
Rbias4 mid4 bias {r_bias}

.control
stop after $accepted_points
set wr_singlescale
set wr_vecnames
set numdgt=9

* step from the operating point
tran $&tran_step $&tran_stop 0 $&tran_max
wrdata stack_tran.dat v(top1) v(mid1) v(top2) v(mid2) v(top3) v(mid3) v(top4) v(mid4)

* One AC run per stack, its top driven and the other tops held. A decade sweep gives the two
* frequencies because ngspice stops a linear sweep of two points after the first.
alter vtop1 acmag = 1
ac dec 1 $&f_low $&f_high
let i_re = real(i(vtop1))
let i_im = imag(i(vtop1))
wrdata stack_ac1.dat i_re i_im
alter vtop1 acmag = 0

alter vtop2 acmag = 1
ac dec 1 $&f_low $&f_high
let i_re = real(i(vtop2))
let i_im = imag(i(vtop2))
wrdata stack_ac2.dat i_re i_im
alter vtop2 acmag = 0

alter vtop3 acmag = 1
ac dec 1 $&f_low $&f_high
let i_re = real(i(vtop3))
let i_im = imag(i(vtop3))
wrdata stack_ac3.dat i_re i_im
alter vtop3 acmag = 0

alter vtop4 acmag = 1
ac dec 1 $&f_low $&f_high
let i_re = real(i(vtop4))
let i_im = imag(i(vtop4))
wrdata stack_ac4.dat i_re i_im
.endc

.end
