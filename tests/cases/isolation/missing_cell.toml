# The layout's only cell is bf_other, while the rule asks for bf_fbr.
expect = "error"
cell = "bf_other"
text = ["has no cell named bf_fbr"]

[[block]]
at = [0.0, 0.0]
tie = "anode"
