# A tie distance of zero cannot be met by any device.
expect = "fail"
kit_text = "[ties]\ndistance_um = 0.0\n"
text = ["must be positive"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
