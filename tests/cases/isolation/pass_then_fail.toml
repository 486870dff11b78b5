# Two deep n-wells, the second one (right) floating.
expect = "fail"
wells = 2
failing = [[30.0, 0.0]]
text = ["not tied to its p-well"]

[[block]]
at = [0.0, 0.0]
tie = "anode"

[[block]]
at = [30.0, 0.0]
tie = "none"
