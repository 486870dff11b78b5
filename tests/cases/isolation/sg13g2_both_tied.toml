# SG13G2: two nBuLay wells, each tied to its own anode.
kit = "sg13g2"
expect = "pass"
wells = 2
failing = []

[[block]]
at = [0.0, 0.0]
tie = "anode"

[[block]]
at = [30.0, 0.0]
tie = "anode"
