# SG13G2: two n+ diodes share one isolated p-well.
kit = "sg13g2"
expect = "fail"
wells = 1
failing = [[0.0, 0.0]]
text = ["holds 2 n+ diodes"]

[[block]]
at = [0.0, 0.0]
tie = "anode"
diodes = 2
