# SG13G2: an NMOS with no other Activ anywhere.
expect = "fail"
kit = "sg13g2"
devices = 1
failing = [[0.0, 0.0]]
text = ["no closed tap ring", "no p+ tap surrounds it"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5
