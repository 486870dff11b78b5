# Triboelectric transducer for the SG13G2 sweep at N = 1: C_T runs from 30 pF to beta times
# that, charge defined, with I = 2 pi f C_T,min Voc.
name = "teng_b7_sg13g2_n1"
model = "triboelectric"
capacitance_min_pf = 30.0
capacitance_ratio = 7.7
frequency_hz = 150.0

# One stage flips least, so its maximum lies lowest: at Voc = 0.25 V the sizer puts it at 0.12 V,
# far under the diode drop of about 0.6 V. Four times that Voc puts it at 1.42 V, more than twice
# the drop, while the grid's top at 1.2 times the maximum stays under V_REC,max of 2.0 V.
voc_v = 1.0

[bank]
flying_capacitance_pf = 180.0
