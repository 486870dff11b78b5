# SG13G2: the PMOS gate center is exactly 5.000 um from its n+ ring, all inside one NWell.
expect = "pass"
kit = "sg13g2"
devices = 1
failing = []
nwell = [[-8.0, -9.0, 8.0, 9.0]]

[[device]]
type = "pmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "n"
hole = [-5.0, -6.0, 5.0, 6.0]
