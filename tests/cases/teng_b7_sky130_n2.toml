# Triboelectric transducer for the SKY130 sweep at N = 2: C_T runs from 30 pF to beta times
# that, charge defined, with I = 2 pi f C_T,min Voc.
name = "teng_b7_sky130_n2"
model = "triboelectric"
capacitance_min_pf = 30.0
capacitance_ratio = 7.7
frequency_hz = 150.0

# At Voc = 0.4 V the sizer puts the maximum of two stages at 0.77 V, under twice the diode drop.
# Twice that Voc puts it at 1.77 V, about four times the drop, while the grid's top at 1.2 times
# the maximum stays under V_REC,max of 3.5 V.
voc_v = 0.8

[bank]
flying_capacitance_pf = 180.0
