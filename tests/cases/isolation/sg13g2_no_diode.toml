# SG13G2: a tied nBuLay well with no diode in it.
kit = "sg13g2"
expect = "fail"
wells = 1
failing = [[0.0, 0.0]]
text = ["holds 0 n+ diodes"]

[[block]]
at = [0.0, 0.0]
tie = "anode"
diodes = 0
