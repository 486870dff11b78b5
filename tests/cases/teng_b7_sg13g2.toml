# Triboelectric transducer for the SG13G2 sweep at N = 8: C_T runs from 30 pF to beta times that,
# charge defined, with I = 2 pi f C_T,min Voc.
name = "teng_b7_sg13g2"
model = "triboelectric"
capacitance_min_pf = 30.0
capacitance_ratio = 7.7
frequency_hz = 150.0

# With the kit's typical diode drop of 0.62 V, the model's maximum lies at 1.49 V for N = 8, so the
# sweep's grid of 0.8 to 1.2 times that stays above the validity bound of 0.075 V and under the
# 2.0 V of V_REC,max on SG13G2. Fewer stages put it at 0.12 to 0.71 V, near or under the drop,
# and take cases of their own with a larger Voc.
voc_v = 0.25

[bank]
flying_capacitance_pf = 180.0
