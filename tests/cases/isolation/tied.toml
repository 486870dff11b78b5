# One upper diode whose n-well ring and p-well are joined by local interconnect.
expect = "pass"
wells = 1
failing = []

[[block]]
at = [0.0, 0.0]
tie = "anode"
