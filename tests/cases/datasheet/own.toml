include = "signoff/bigflip_case.limits.toml"

[[spec]]
name = "eta_f_corners"
figure = "flip.eta_f"
min = 0.58
unit = "1"
about = "flip efficiency at every corner"
