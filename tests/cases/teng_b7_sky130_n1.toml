# Triboelectric transducer for the SKY130 sweep at N = 1: C_T runs from 30 pF to beta times
# that, charge defined, with I = 2 pi f C_T,min Voc.
name = "teng_b7_sky130_n1"
model = "triboelectric"
capacitance_min_pf = 30.0
capacitance_ratio = 7.7
frequency_hz = 150.0

# One stage flips least, so its maximum lies lowest: at Voc = 0.4 V the sizer puts it at 0.46 V,
# about the diode drop itself. Three times that Voc puts it at 1.84 V, about four times the drop,
# while the grid's top at 1.2 times the maximum stays under V_REC,max of 3.5 V.
voc_v = 1.2

[bank]
flying_capacitance_pf = 180.0
