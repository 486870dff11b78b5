# Piezoelectric transducer of the first instance: a current source of amplitude
# I = 2 pi f Cp Voc = 339.3 nA beside Cp.
name = "piezo_180p"
model = "piezo"
capacitance_pf = 180.0
frequency_hz = 150.0
voc_v = 2.0

[bank]
flying_capacitance_pf = 180.0
