# The kit has a [ties] table but no distance_um key.
expect = "fail"
kit_text = '''
[ties]
spacing_um = 5.0
nwell = "64/20"
diffusion = "65/20"
tap = "65/44"
poly = "66/20"
p_implant = "94/20"
n_implant = "93/44"
'''
text = ["has no [ties] distance_um"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
