# SG13G2: two nBuLay wells, the second one (right) wired to its cathode.
kit = "sg13g2"
expect = "fail"
wells = 2
failing = [[30.0, 0.0]]
text = ["n-well ring on CATHODE"]

[[block]]
at = [0.0, 0.0]
tie = "anode"

[[block]]
at = [30.0, 0.0]
tie = "cathode"
