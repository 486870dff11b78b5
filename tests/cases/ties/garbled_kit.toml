# The kit file is not valid TOML.
expect = "fail"
kit_text = "[ties\ndistance_um = = 5.0\n"
text = ["cannot parse kit file"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
