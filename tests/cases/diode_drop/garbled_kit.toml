# a kit file cut off inside a table header
name = "sky130"
[supply
vdd_hv_min = 4.5
