# The n-well layer is written with a dash instead of a slash.
expect = "fail"
kit_text = '''
[ties]
distance_um = 5.0
nwell = "64-20"
diffusion = "65/20"
tap = "65/44"
poly = "66/20"
p_implant = "94/20"
n_implant = "93/44"
'''
text = ["[ties] nwell in", "got '64-20'"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
