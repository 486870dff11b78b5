Unloaded storage capacitor in bias-flip mode, without and with the V_REC,max rule

* Two copies of the front end run side by side on the same phases. Xflip flips for the whole
* run, Xrule holds every switch open once its V_REC passes vrec_max.

* Bridge diode with the forward law of the kit's sky130_fd_pr__diode_pw2nd_05v5 at 50 um2 and
* 30 um (js, jsw and n of its tt model). We use a plain diode because the kit's subcircuit left
* millivolt noise on the terminals in this deck and the run stalled at its minimum step.
.model bridge d is=1.555e-13 n=1.2928

.param per = {1/150}
.param half = {0.5/150}
.param slot = 2u
.param on = 1.8u
.param edge = 10n
.param vphase = 1.8

.model switch sw vt=0.9 vh=0.1 ron=100 roff=1e12

* phase with one pulse in each flip of the period
.subckt phase out first=0 second=0
Vfirst out mid PULSE(0 {vphase} {first} {edge} {edge} {on - 2*edge} {per})
Vsecond mid 0 PULSE(0 {vphase} {second} {edge} {edge} {on - 2*edge} {per})
.ends

* piezo_180p, four 180 pF flying capacitors, diode bridge, 2 nF storage
.subckt front vrec p1 p2 p3 p4 n1 n2 n3 n4 p0 n0 vrec_max=100
Isource vn vp SIN(0 339.3n 150)

* Cp and the bank start at the steady state of a flip from 3.5 V, just after a VN-high flip.
Cp vp vn 180p IC=2.3333

C1 t1 0 180p IC=2.3333
C2 t2 0 180p IC=1.75
C3 t3 0 180p IC=1.1667
C4 t4 0 180p IC=0.5833

Sp1 vp t1 p1 off switch
Sp2 vp t2 p2 off switch
Sp3 vp t3 p3 off switch
Sp4 vp t4 p4 off switch
Sn1 vn t1 n1 off switch
Sn2 vn t2 n2 off switch
Sn3 vn t3 n3 off switch
Sn4 vn t4 n4 off switch
S0p vp 0 p0 off switch
S0n vn 0 n0 off switch

* The rule lifts the common control reference above every phase level, which holds all
* switches open and leaves the passive bridge.
Brule off 0 V = v(vrec) > {vrec_max} ? 5 : 0

Dupper_p vp vrec bridge
Dupper_n vn vrec bridge
Dlower_p 0 vp bridge
Dlower_n 0 vn bridge

Cstore vrec 0 2n IC=3.0
.ends

* flip phases, VP-high flip at half + k per, VN-high flip at (k + 1) per
Xp1 p1 phase first={half} second={per + 8*slot}
Xp2 p2 phase first={half + slot} second={per + 7*slot}
Xp3 p3 phase first={half + 2*slot} second={per + 6*slot}
Xp4 p4 phase first={half + 3*slot} second={per + 5*slot}
Xn1 n1 phase first={per} second={half + 8*slot}
Xn2 n2 phase first={per + slot} second={half + 7*slot}
Xn3 n3 phase first={per + 2*slot} second={half + 6*slot}
Xn4 n4 phase first={per + 3*slot} second={half + 5*slot}

* ground switches, each held from its short to the end of the next short
* VN is the low terminal at the start, so PHI_0N starts high and drops for its off interval.
V0p p0 0 PULSE(0 {vphase} {half + 4*slot} {edge} {edge} {half + on - 2*edge} {per})
V0n n0 0 PULSE({vphase} 0 {half + 4*slot + on} {edge} {edge} {half - on - 2*edge} {per})

Xflip vrec_flip p1 p2 p3 p4 n1 n2 n3 n4 p0 n0 front
Xrule vrec_rule p1 p2 p3 p4 n1 n2 n3 n4 p0 n0 front vrec_max=3.5

.tran 1u 533.3333m 0 5u uic

.control
set num_threads=1
save v(vrec_flip) v(vrec_rule) v(xflip.vp) v(xflip.vn) v(xrule.vp) v(xrule.vn)
run

let last = length(time) - 1
let periods = time[last] * 150
let vrec_end_flip = v(vrec_flip)[last]
let vrec_end_rule = v(vrec_rule)[last]

* climb over the last period
let t_before = time[last] - 1/150
meas tran vrec_period_before FIND v(vrec_flip) AT=$&t_before
let climb_last_period = vrec_end_flip - vrec_period_before

* charge of the half period in which V_REC passes 3.5 V
meas tran t_cross WHEN v(vrec_flip)=3.5 RISE=1
let t_start = floor(t_cross * 300) / 300 + 30e-6
let t_end = t_start + 1/300
meas tran vrec_start FIND v(vrec_flip) AT=$&t_start
meas tran vrec_stop FIND v(vrec_flip) AT=$&t_end
let q_half_pc = 2000 * (vrec_stop - vrec_start)

* diode drop at the end of the last half period, in which VN is the high terminal
let t_last_half = time[last] - 1/300
let t_stop = time[last]
meas tran vn_peak MAX v(xflip.vn) FROM=$&t_last_half TO=$&t_stop
let vd_end = vn_peak - vrec_end_flip

* highest terminal of the rule copy over the last period
meas tran rule_vp_peak MAX v(xrule.vp) FROM=$&t_before TO=$&t_stop
meas tran rule_vn_peak MAX v(xrule.vn) FROM=$&t_before TO=$&t_stop
let rule_terminal_peak = rule_vp_peak
if rule_vn_peak > rule_vp_peak
  let rule_terminal_peak = rule_vn_peak
end

echo periods = $&periods
echo vrec_end_flip = $&vrec_end_flip
echo climb_last_period = $&climb_last_period
echo q_half_pc = $&q_half_pc
echo vd_end = $&vd_end
echo vrec_end_rule = $&vrec_end_rule
echo rule_terminal_peak = $&rule_terminal_peak
.endc

.end
