# The tie distance is a string.
expect = "fail"
kit_text = "[ties]\ndistance_um = \"5.0\"\n"
text = ["is not a number"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
