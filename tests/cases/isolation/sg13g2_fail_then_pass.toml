# SG13G2: two nBuLay wells, the first one (left) floating.
kit = "sg13g2"
expect = "fail"
wells = 2
failing = [[0.0, 0.0]]
text = ["not tied to its p-well"]

[[block]]
at = [0.0, 0.0]
tie = "none"

[[block]]
at = [30.0, 0.0]
tie = "anode"
