# SG13G2: two NMOS in one p+ ring, the right one butted to the ring. The ring is then part of
# that device's Activ, so neither device has a ring.
expect = "fail"
kit = "sg13g2"
devices = 2
failing = [[-1.5, 0.0], [2.0, 0.0]]
text = ["merged with another device's diffusion", "merged with its own diffusion"]

[[device]]
type = "nmos"
at = [-1.5, 0.0]
width = 2.0
length = 0.5

[[device]]
type = "nmos"
at = [2.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-4.0, -3.0, 2.75, 3.0]
