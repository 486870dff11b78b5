# SG13G2: the NWell ring has its n+ tap but no wire, so the nBuLay floats.
kit = "sg13g2"
expect = "fail"
wells = 1
failing = [[0.0, 0.0]]
text = ["not tied to its p-well"]

[[block]]
at = [0.0, 0.0]
tie = "none"
