# SG13G2: a closed n+ ring, Activ in a ring-shaped NWell without pSD, around an NMOS.
expect = "fail"
kit = "sg13g2"
devices = 1
failing = [[0.0, 0.0]]
text = ["no closed tap ring", "wrong type", "needs p+"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "n"
hole = [-3.0, -3.0, 3.0, 3.0]
well = true
