# SG13G2: one upper diode whose NWell ring and p-well are joined by Metal1.
kit = "sg13g2"
expect = "pass"
wells = 1
failing = []

[[block]]
at = [0.0, 0.0]
tie = "anode"
