# Triboelectric transducer for the SKY130 sweep: C_T runs from 30 pF to beta times that, charge
# defined, with I = 2 pi f C_T,min Voc.
name = "teng_b7_sky130"
model = "triboelectric"
capacitance_min_pf = 30.0
capacitance_ratio = 7.7
frequency_hz = 150.0

# With the sizer's diode drop, the model's maximum then lies at 0.46, 0.77, 1.39 and 2.64 V for
# N = 1, 2, 4 and 8, so the sweep's grid of 0.8 to 1.2 times that stays above the validity
# bound of 0.12 V and under V_REC,max of 3.5 V. It still does for a drop of 0.3 to 0.6 V.
voc_v = 0.4

[bank]
flying_capacitance_pf = 180.0
