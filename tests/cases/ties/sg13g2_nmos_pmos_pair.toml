# SG13G2: an NMOS in its p+ ring beside a PMOS in its n+ ring, both closed and close.
expect = "pass"
kit = "sg13g2"
devices = 2
failing = []
nwell = [[15.0, -5.0, 25.0, 5.0]]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-4.0, -4.0, 4.0, 4.0]

[[device]]
type = "pmos"
at = [20.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "n"
hole = [17.0, -2.0, 23.0, 2.0]
