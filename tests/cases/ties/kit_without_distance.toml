# The kit has a [ties] table but no distance_um key.
expect = "fail"
kit_text = "[ties]\nspacing_um = 5.0\n"
text = ["has no [ties] distance_um"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
