bf_switch on-resistance against common-mode voltage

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
Xnmos an hv bn 0 sky130_fd_pr__nfet_g5v0d10v5 w={pass_nmos_width} l={pass_length}
Vnacross an cm {v_across}
Vnsense bn cm 0
Xpmos ap 0 bp hv sky130_fd_pr__pfet_g5v0d10v5 w={pass_pmos_width} l={pass_length}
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
print points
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
let nmos_vgs = @m.xnmos.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let nmos_vds = @m.xnmos.msky130_fd_pr__nfet_g5v0d10v5[vds]
let nmos_vbs = @m.xnmos.msky130_fd_pr__nfet_g5v0d10v5[vbs]
let nmos_vth = @m.xnmos.msky130_fd_pr__nfet_g5v0d10v5[vth]
let nmos_leff = @m.xnmos.msky130_fd_pr__nfet_g5v0d10v5[leff]
let nmos_weff = @m.xnmos.msky130_fd_pr__nfet_g5v0d10v5[weff]
let nmos_nrs = @m.xnmos.msky130_fd_pr__nfet_g5v0d10v5[nrs]
let nmos_nrd = @m.xnmos.msky130_fd_pr__nfet_g5v0d10v5[nrd]
let switch_gn = v(xdut.gn)
let switch_gp = v(xdut.gp)
print nmos_vgs nmos_vds nmos_vbs nmos_vth nmos_leff nmos_weff nmos_nrs nmos_nrd switch_gn switch_gp

* model cards of both pass devices
echo "begin card nmos"
showmod m.xnmos.msky130_fd_pr__nfet_g5v0d10v5 : binunit epsrox toxe u0 lu0 wu0 pu0 ua lua wua pua ub lub wub pub uc luc wuc puc rdsw lrdsw wrdsw prdsw prwg prwb wr rsh cgso cgdo
echo "end card nmos"
echo "begin card pmos"
showmod m.xpmos.msky130_fd_pr__pfet_g5v0d10v5 : binunit epsrox toxe cgso cgdo
echo "end card pmos"
.endc

.end
