# An SG13G2 kit with every layer but no tie distance.
expect = "fail"
kit = "sg13g2"
kit_text = '''
[ties]
nwell = "31/0"
diffusion = "1/0"
tap = "1/0"
poly = "5/0"
p_implant = "14/0"
n_implant = "none"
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
