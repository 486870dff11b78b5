# Two fingers on one diffusion inside one p+ ring count as two devices.
expect = "pass"
devices = 2
failing = []

[[device]]
type = "nmos"
at = [-0.5, 0.0]
width = 2.0
length = 0.5
fingers = 2

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
