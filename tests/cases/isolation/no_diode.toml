# A tied deep n-well with no diode in it.
expect = "fail"
wells = 1
failing = [[0.0, 0.0]]
text = ["holds 0 n+ diodes"]

[[block]]
at = [0.0, 0.0]
tie = "anode"
diodes = 0
