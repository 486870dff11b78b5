# A closed n+ ring, in a ring-shaped n-well, around an NMOS.
expect = "fail"
devices = 1
failing = [[0.0, 0.0]]
text = ["no closed tap ring", "wrong type"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "n"
hole = [-3.0, -3.0, 3.0, 3.0]
well = true
