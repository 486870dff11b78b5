# A closed p+ ring outside the n-well around a PMOS.
expect = "fail"
devices = 1
failing = [[0.0, 0.0]]
text = ["no closed tap ring", "wrong type"]
nwell = [[-2.0, -2.0, 2.0, 2.0]]

[[device]]
type = "pmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
