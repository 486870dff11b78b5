bf_switch on-resistance against common-mode voltage, SG13G2

* closed cell
Xdut a b phi hv lv 0 bf_switch
Vhv hv 0 {vdd_hv}
Vlv lv 0 {vdd_lv}
Vphi phi 0 {vdd_lv}

* B at the common-mode voltage, A a little above it
Vcm cm 0 0
Vacross a cm {v_across}
Vsense b cm 0

* one finger of each pass device alone, gates and bulks as in the closed cell
Xnmos an hv bn 0 sg13_hv_nmos w={pass_nmos_width} l={pass_length}
Vnacross an cm {v_across}
Vnsense bn cm 0
Xpmos ap 0 bp hv sg13_hv_pmos w={pass_pmos_width} l={pass_length}
Vpacross ap cm {v_across}
Vpsense bp cm 0

.dc Vcm 0 {cm_stop} {cm_step}

.control
stop after $accepted_points
run

* resistance per common-mode point
let r_switch = (v(a) - v(b)) / i(vsense)
let r_nmos_finger = (v(an) - v(bn)) / i(vnsense)
let r_pmos_finger = (v(ap) - v(bp)) / i(vpsense)
let cm_values = v(cm)
let points = length(r_switch)
echo "points = $&points"
* A sweep of one point leaves scalars, and ngspice will not index a scalar.
if points = 1
  echo "cm_0 = $&cm_values"
  echo "ron_switch_0 = $&r_switch"
  echo "ron_nmos_finger_0 = $&r_nmos_finger"
  echo "ron_pmos_finger_0 = $&r_pmos_finger"
else
  let k = 0
  while k < points
    let value = cm_values[k]
    echo "cm_$&k = $&value"
    let value = r_switch[k]
    echo "ron_switch_$&k = $&value"
    let value = r_nmos_finger[k]
    echo "ron_nmos_finger_$&k = $&value"
    let value = r_pmos_finger[k]
    echo "ron_pmos_finger_$&k = $&value"
    let k = k + 1
  end
end

* operating point of the lone NMOS finger at 0 V, for the hand estimate
op
let switch_gn = v(xdut.gn)
let switch_gp = v(xdut.gp)
echo "switch_gn = $&switch_gn"
echo "switch_gp = $&switch_gp"

* The PSP model prints its local parameters (after geometry scaling, corner and temperature)
* with the operating point of the instance, so both cards hold what the hand estimate reads.
echo "begin card nmos"
show n.xnmos.nsg13_hv_nmos : vgs vds vsb vth vgt weff leff lp_tox lp_epsrox lp_neff lp_mue lp_themu lp_feta lp_rs lp_rsg lp_cgov lp_cgovd
showmod n.xnmos.nsg13_hv_nmos : uo
echo "end card nmos"
echo "begin card pmos"
show n.xpmos.nsg13_hv_pmos : lp_tox lp_epsrox lp_cgov lp_cgovd
echo "end card pmos"
.endc

.end
