# SG13G2: an NMOS with a p+ tap butted to its source, inside a separate closed p+ ring.
expect = "pass"
kit = "sg13g2"
devices = 1
failing = []

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[tap]]
type = "p"
box = [-1.25, -1.0, -0.75, 1.0]

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
