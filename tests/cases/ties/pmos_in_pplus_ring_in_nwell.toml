# A closed tap ring under psdm inside the PMOS's own n-well is p+, not an n+ well tie.
expect = "fail"
devices = 1
failing = [[0.0, 0.0]]
text = ["no closed tap ring", "wrong type", "needs n+"]
nwell = [[-6.0, -6.0, 6.0, 6.0]]

[[device]]
type = "pmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
