# A tie distance of zero cannot be met by any device.
expect = "fail"
kit_text = '''
[ties]
distance_um = 0.0
nwell = "64/20"
diffusion = "65/20"
tap = "65/44"
poly = "66/20"
p_implant = "94/20"
n_implant = "93/44"
'''
text = ["must be positive"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
