# SG13G2: the p+ ring is 1 nm wider on each side than in sg13g2_nmos_ring_at_limit.
expect = "fail"
kit = "sg13g2"
devices = 1
failing = [[0.0, 0.0]]
text = ["tap ring too far", "reaches 5.001 um"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-5.001, -6.0, 5.001, 6.0]
