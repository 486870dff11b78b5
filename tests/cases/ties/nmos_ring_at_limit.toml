# The gate center is exactly 5.000 um from the left and right sides of the p+ ring.
expect = "pass"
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
