kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 4.5
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "eta_f"
figure = "flip.eta_f"
min = 0.58
unit = "1"
about = "flip efficiency"
samples = 3

[[spec]]
name = "t_seq"
figure = "flip.t_seq_us"
max = 20
unit = "us"
about = "full flip sequence"

[[spec]]
name = "leak"
figure = "leak.loss_pct"
max = 2
unit = "%"
about = "charge lost by a flying capacitor over a half period at 85 C"
at = {temp = [85]}

[[spec]]
name = "area"
figure = "bigflip_case.area_um2"
max = 450000
unit = "um2"
about = "whole instance"
stretch = true
