bf_switch off-state leakage

* three open cells, A at the top-plate voltage, B at VSS, below VSS, or also at the top plate
Xground a_ground b_ground phi hv lv 0 bf_switch
Xbelow a_below b_below phi hv lv 0 bf_switch
Xhigh a_high b_high phi hv lv 0 bf_switch
Vhv hv 0 {vdd_hv}
Vlv lv 0 {vdd_lv}
Vphi phi 0 0
Va_ground a_ground 0 {v_high}
Vb_ground b_ground 0 0
Va_below a_below 0 {v_high}
Vb_below b_below 0 {-v_below}
Va_high a_high 0 {v_high}
Vb_high b_high 0 {v_high}

.control
stop after $accepted_points
op

* currents into the pins
let ia_ground = -i(va_ground)
let ib_ground = -i(vb_ground)
let ia_below = -i(va_below)
let ib_below = -i(vb_below)
let ia_high = -i(va_high)
let ib_high = -i(vb_high)
let gn_below = v(xbelow.gn)
let vb_below = v(b_below)
print ia_ground ib_ground ia_below ib_below ia_high ib_high gn_below vb_below
.endc

.end
