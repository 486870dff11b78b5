# SG13G2: the n+ ring's inner edge meets the PMOS drain, so ring and device are one Activ polygon.
expect = "fail"
kit = "sg13g2"
devices = 1
failing = [[0.0, 0.0]]
text = ["no closed tap ring", "merged with its own diffusion"]
nwell = [[-6.0, -6.0, 6.0, 6.0]]

[[device]]
type = "pmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "n"
hole = [-3.0, -3.0, 0.75, 3.0]
