# An NMOS in its p+ ring beside a PMOS whose n+ ring has a gap.
expect = "fail"
devices = 2
failing = [[20.0, 0.0]]
text = ["no closed tap ring", "1 failing"]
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
gap = "top"
