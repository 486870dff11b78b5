# The n-well ring has its tap but no wire, so the deep n-well floats.
expect = "fail"
wells = 1
failing = [[0.0, 0.0]]
text = ["not tied to its p-well"]

[[block]]
at = [0.0, 0.0]
tie = "none"
