* Triboelectric transducer between VP and VN: a source current beside a charge-defined C_T(t)

* C_T(t) = c_min + (c_max - c_min)(1 + cos 2 pi f t) / 2, at its maximum when the source current
* i_source sin(2 pi f t) crosses zero going positive. The transducer current is d(C_T V)/dt, so
* we hold the charge C_T V on a reference capacitor: Bcharge sets its voltage to C_T V / c_ref,
* and Ftransducer carries the reference capacitor's current, c_ref dV/dt = d(C_T V)/dt, from VP
* to VN. A capacitor whose value simply follows time would make charge as C_T moves.
.subckt teng_source vp vn c_min=30p ratio=7.7 f_source=150 i_source=0 c_ref=100p
Isource vn vp sin(0 {i_source} {f_source})
Bcharge charge 0 V = (c_min + c_min*(ratio - 1)*(1 + cos(2*pi*f_source*time))/2) * v(vp, vn) / c_ref
Vcharge charge reference 0
Cref reference 0 {c_ref}
Ftransducer vp vn Vcharge 1
.ends teng_source
