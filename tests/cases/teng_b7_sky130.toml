# Triboelectric transducer for the SKY130 sweep at N = 4 and 8: C_T runs from 30 pF to beta
# times that, charge defined, with I = 2 pi f C_T,min Voc.
name = "teng_b7_sky130"
model = "triboelectric"
capacitance_min_pf = 30.0
capacitance_ratio = 7.7
frequency_hz = 150.0

# The sizer puts the maximum at 1.39 V for N = 4 and 2.64 V for N = 8, so the sweep's grid of
# 0.8 to 1.2 times that stays above the validity bound of 0.12 V and under V_REC,max of 3.5 V,
# with V_REC about three times the sizer's diode drop. A larger Voc would push the N = 8 grid past
# V_REC,max. One and two stages take cases of their own with a larger Voc.
voc_v = 0.4

[bank]
flying_capacitance_pf = 180.0
