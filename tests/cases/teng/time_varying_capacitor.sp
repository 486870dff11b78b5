* A transducer whose capacitance simply follows time: i = C_T(t) dV/dt, which makes charge as
* C_T moves. The source check must refuse it.
.subckt teng_source vp vn c_min=30p ratio=7.7 f_source=150 i_source=0 c_ref=100p
Isource vn vp sin(0 {i_source} {f_source})
Evoltage copy 0 vp vn 1
Vsense copy copied 0
Cref copied 0 {c_ref}
Bcurrent vp vn I = (c_min + c_min*(ratio - 1)*(1 + cos(2*pi*f_source*time))/2) * i(Vsense) / c_ref
.ends teng_source
