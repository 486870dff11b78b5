# Kit for the cases drawn with SG13G2 layers. Taps and diffusion share Activ, and n+ is Activ
# outside pSD.
[ties]
distance_um = 5.0
nwell = "31/0"
diffusion = "1/0"
tap = "1/0"
poly = "5/0"
p_implant = "14/0"
n_implant = "none"
