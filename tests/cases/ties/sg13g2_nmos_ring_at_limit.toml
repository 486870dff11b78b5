# SG13G2: the NMOS gate center is exactly 5.000 um from the left and right sides of its p+ Activ ring.
expect = "pass"
kit = "sg13g2"
devices = 1
failing = []

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-5.0, -6.0, 5.0, 6.0]
