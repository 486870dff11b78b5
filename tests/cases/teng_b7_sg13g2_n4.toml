# Triboelectric transducer for the SG13G2 sweep at N = 4: C_T runs from 30 pF to beta times
# that, charge defined, with I = 2 pi f C_T,min Voc.
name = "teng_b7_sg13g2_n4"
model = "triboelectric"
capacitance_min_pf = 30.0
capacitance_ratio = 7.7
frequency_hz = 150.0

# At Voc = 0.25 V the sizer puts the maximum of four stages at 0.71 V, about the diode drop. At
# 0.4 V it lies at 1.32 V, more than twice the drop, while the grid's top at 1.2 times the
# maximum stays under V_REC,max of 2.0 V.
voc_v = 0.4

[bank]
flying_capacitance_pf = 180.0
