Flip efficiency of the bias-flip sequence with ideal switches

* The transducer is a bare Cp between VP and VN, and up to eight flying capacitors sit on VSS.
* Two bench switches stand for the conduction half period and set V_PT to +v0 or -v0 before
* each flip. The flips alternate, starting with a VP-high flip.

* The test writes stages, cp, ck, v0, hold and vt1 to vt8 (initial top-plate voltages) here.
.include flip_parameters.sp

.param flips = 30
.param slot = 2u
.param on = 1.8u
.param gap = {slot - on}
.param edge = 1n
.param vphase = 1

* one flip: a two-slot charge window, then 2N + 1 slots
.param half = {(2*stages + 3)*slot}
.param per = {2*half}
.param short = {(stages + 2)*slot}

.model switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* A stage phase closes once for sharing in the flip where its terminal is high, which starts at
* high, and once for the return in the other flip. Stages above the count stay open.
.subckt phase out stage=1 high=0
Vshare out mid PULSE(0 {stage <= stages ? vphase : 0} {high + (stage + 1)*slot} {edge} {edge}
+ {on - 2*edge} {per})
Vreturn mid 0 PULSE(0 {stage <= stages ? vphase : 0} {half - high + (2*stages + 3 - stage)*slot}
+ {edge} {edge} {on - 2*edge} {per})
.ends

* transducer and bank
Cp vp vn {cp} IC=0
C1 t1 0 {ck} IC={vt1}
C2 t2 0 {ck} IC={vt2}
C3 t3 0 {ck} IC={vt3}
C4 t4 0 {ck} IC={vt4}
C5 t5 0 {ck} IC={vt5}
C6 t6 0 {ck} IC={vt6}
C7 t7 0 {ck} IC={vt7}
C8 t8 0 {ck} IC={vt8}

* flip switches
Sp1 t1 vp p1 0 switch
Sp2 t2 vp p2 0 switch
Sp3 t3 vp p3 0 switch
Sp4 t4 vp p4 0 switch
Sp5 t5 vp p5 0 switch
Sp6 t6 vp p6 0 switch
Sp7 t7 vp p7 0 switch
Sp8 t8 vp p8 0 switch
Sn1 t1 vn n1 0 switch
Sn2 t2 vn n2 0 switch
Sn3 t3 vn n3 0 switch
Sn4 t4 vn n4 0 switch
Sn5 t5 vn n5 0 switch
Sn6 t6 vn n6 0 switch
Sn7 t7 vn n7 0 switch
Sn8 t8 vn n8 0 switch
S0p vp 0 p0 0 switch
S0n vn 0 n0 0 switch

* bench stand-in for the conduction half period
V0 charge 0 {v0}
Scp vp charge charge_p 0 switch
Scn vn charge charge_n 0 switch

* stage phases
Xp1 p1 phase stage=1 high=0
Xp2 p2 phase stage=2 high=0
Xp3 p3 phase stage=3 high=0
Xp4 p4 phase stage=4 high=0
Xp5 p5 phase stage=5 high=0
Xp6 p6 phase stage=6 high=0
Xp7 p7 phase stage=7 high=0
Xp8 p8 phase stage=8 high=0
Xn1 n1 phase stage=1 high={half}
Xn2 n2 phase stage=2 high={half}
Xn3 n3 phase stage=3 high={half}
Xn4 n4 phase stage=4 high={half}
Xn5 n5 phase stage=5 high={half}
Xn6 n6 phase stage=6 high={half}
Xn7 n7 phase stage=7 high={half}
Xn8 n8 phase stage=8 high={half}

* charge windows and shorts
Vcharge_p charge_p 0 PULSE(0 {vphase} 0 {edge} {edge} {2*slot - gap - 2*edge} {per})
Vcharge_n charge_n 0 PULSE(0 {vphase} {half} {edge} {edge} {2*slot - gap - 2*edge} {per})
Vshort both 0 PULSE(0 {vphase} {short} {edge} {edge} {on - 2*edge} {half})

* Each terminal is held from the short of its own flip to the end of the next short. VN is the
* low terminal at the start, so its hold is written as the interval it is released.
Vhold_p hold_p 0 PULSE(0 {vphase} {short} {edge} {edge} {half + on - 2*edge} {per})
Vhold_n hold_n 0 PULSE({vphase} 0 {short + on} {edge} {edge} {half - on - 2*edge} {per})

* A ground switch closes in every short and in the charge window of the other terminal. With
* hold=0 that is all, which leaves the low terminal floating while the stages share and return.
B0p p0 0 V = max(max(v(both), v(charge_n)), {hold}*v(hold_p))
B0n n0 0 V = max(max(v(both), v(charge_p)), {hold}*v(hold_n))

* We integrate with Gear. Trapezoidal rang after each switch closing and moved eta by up to 1e-3
* from flip to flip.
.options method=gear
.tran 10n {flips*half} 0 100n uic

.csparam flips = {flips}
.csparam half = {half}
.csparam slot = {slot}
.csparam gap = {gap}

.control
set num_threads=1
save v(vp) v(vn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
run
let vpt = v(vp) - v(vn)
echo flips = $&flips

* V_PT at the end of the charge window and after the last return, flip by flip
let j = 1
while j <= flips
  let t_before = (j - 1)*half + 2*slot - gap/2
  let t_after = j*half - gap/2
  meas tran vpt_before FIND vpt AT=$&t_before
  meas tran vpt_after FIND vpt AT=$&t_after
  let eta = -vpt_after/vpt_before
  echo eta_$&j = $&eta
  let j = j + 1
end

* top plates after the last flip
let t_end = flips*half - gap/2
foreach k 1 2 3 4 5 6 7 8
  meas tran top FIND v(t$k) AT=$&t_end
  echo v_t$k = $&top
end
.endc

.end
