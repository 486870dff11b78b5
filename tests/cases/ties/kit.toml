# Kit written for every case that does not bring its own, with the SKY130 layers.
[ties]
distance_um = 5.0
nwell = "64/20"
diffusion = "65/20"
tap = "65/44"
poly = "66/20"
p_implant = "94/20"
n_implant = "93/44"
