bf_switch gate-drive energy per toggle

* cell with both pass terminals held, PHI rising at 50 ns and falling at 300 ns
Xdut a b phi hv lv 0 bf_switch
Vhv hv 0 {vdd_hv}
Vlv lv 0 {vdd_lv}
Va a 0 {v_pass}
Vb b 0 {v_pass}
Vphi phi 0 pulse(0 {vdd_lv} 50n 1n 1n 250n 1u)

* The device charges below are sums over saved points, so TMAX stays at 20 ps: at 0.5 ns
* they came out up to twice too large while the supply charge was still right.
.tran 0.1n 550n 0 0.02n

.control
stop after $accepted_points
* $meter_devices (from the run header) lists the pull-up and pull-down of every node switched
* between VDD_HV and VSS, so that the runner can split the supply charge into the part that
* charges those nodes and the part that flows straight through. $meter_current names the
* drain-current output of the kit's MOS model (id for BSIM4, ids for PSP).
save all
foreach device $meter_devices
  save @{$device}[$meter_current]
end
run

* supply energy over 250 ns windows around each edge, quiescent current included
let p_hv = -v(hv) * i(vhv)
let p_lv = -v(lv) * i(vlv)
meas tran e_hv_rise integ p_hv from=25n to=275n
meas tran e_hv_fall integ p_hv from=275n to=525n
meas tran e_lv_rise integ p_lv from=25n to=275n
meas tran e_lv_fall integ p_lv from=275n to=525n
meas tran q_hv_rise integ i(vhv) from=25n to=275n
meas tran q_hv_fall integ i(vhv) from=275n to=525n
let q_hv_rise = -q_hv_rise
let q_hv_fall = -q_hv_fall
print e_hv_rise e_hv_fall e_lv_rise e_lv_fall q_hv_rise q_hv_fall

* quiescent supply currents with PHI low and high
meas tran i_hv_low avg i(vhv) from=5n to=25n
meas tran i_hv_high avg i(vhv) from=255n to=275n
meas tran i_lv_low avg i(vlv) from=5n to=25n
meas tran i_lv_high avg i(vlv) from=255n to=275n
let i_hv_low = -i_hv_low
let i_hv_high = -i_hv_high
let i_lv_low = -i_lv_low
let i_lv_high = -i_lv_high
print i_hv_low i_hv_high i_lv_low i_lv_high

* charge through each metered device in each window
let k = 0
foreach device $meter_devices
  meas tran q_device integ @{$device}[$meter_current] from=25n to=275n
  echo "q_device_rise_$&k = $&q_device"
  meas tran q_device integ @{$device}[$meter_current] from=275n to=525n
  echo "q_device_fall_$&k = $&q_device"
  let k = k + 1
end
.endc

.end
