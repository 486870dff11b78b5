# Two n+ diodes share one deep n-well.
expect = "fail"
wells = 1
failing = [[0.0, 0.0]]
text = ["holds 2 n+ diodes"]

[[block]]
at = [0.0, 0.0]
tie = "anode"
diodes = 2
