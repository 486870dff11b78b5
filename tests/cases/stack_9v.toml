# The stacked bank: four capacitors of 180 pF beside the piezo transducer of the first instance,
# each holding 9.0 V across its plates.
name = "stack_9v"
model = "piezo"
capacitance_pf = 180.0
frequency_hz = 150.0
voc_v = 2.0

# The charge-boost capacitors of a later release hold more than V_REC. 9.0 V is close to twice
# the SKY130 MiM rating of 5.0 V, so the sizer must stack two units of 360 pF in series, each of
# which then sees 4.5 V with its midpoint biased to half. The bank is built alone, without the
# switch array.
[bank]
flying_capacitance_pf = 180.0
capacitor_voltage_v = 9.0
