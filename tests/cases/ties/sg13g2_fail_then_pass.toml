# SG13G2: the NMOS with a distant ring is written first, the passing one second.
expect = "fail"
kit = "sg13g2"
devices = 2
failing = [[20.0, 0.0]]
text = ["tap ring too far", "1 failing"]

[[device]]
type = "nmos"
at = [20.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [14.0, -7.0, 26.0, 7.0]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-4.0, -4.0, 4.0, 4.0]
