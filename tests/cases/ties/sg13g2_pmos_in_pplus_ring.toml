# SG13G2: a closed p+ ring outside the NWell around a PMOS.
expect = "fail"
kit = "sg13g2"
devices = 1
failing = [[0.0, 0.0]]
text = ["no closed tap ring", "wrong type", "needs n+"]
nwell = [[-2.0, -2.0, 2.0, 2.0]]

[[device]]
type = "pmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
