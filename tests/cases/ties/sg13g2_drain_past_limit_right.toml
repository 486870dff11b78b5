# SG13G2: the mirror of sg13g2_drain_past_limit_left, with the gate right of the middle.
expect = "fail"
kit = "sg13g2"
devices = 1
failing = [[1.5, 0.0]]
text = ["tap ring too far", "reaches 5.001 um"]

[[device]]
type = "nmos"
at = [1.5, 0.0]
width = 2.0
length = 0.5
source_drain = 1.5

[[ring]]
type = "p"
hole = [-5.001, -7.0, 5.001, 7.0]
