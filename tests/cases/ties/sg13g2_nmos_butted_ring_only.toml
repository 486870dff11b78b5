# SG13G2: the p+ ring's inner edge meets the NMOS source, so ring and device are one Activ
# polygon and the device has no ring of its own.
expect = "fail"
kit = "sg13g2"
devices = 1
failing = [[0.0, 0.0]]
text = ["no closed tap ring", "merged with its own diffusion"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-0.75, -3.0, 3.0, 3.0]
