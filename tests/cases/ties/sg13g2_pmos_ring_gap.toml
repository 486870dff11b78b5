# SG13G2: a close n+ ring in NWell with a 0.5 um gap in its top side.
expect = "fail"
kit = "sg13g2"
devices = 1
failing = [[0.0, 0.0]]
text = ["no closed tap ring", "does not close"]
nwell = [[-6.0, -6.0, 6.0, 6.0]]

[[device]]
type = "pmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "n"
hole = [-3.0, -3.0, 3.0, 3.0]
gap = "top"
