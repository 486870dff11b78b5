# SG13G2: ring and p-well carry Metal1 labels of one name but no wire joins them.
kit = "sg13g2"
expect = "fail"
wells = 1
failing = [[0.0, 0.0]]
text = ["not tied to its p-well"]

[[block]]
at = [0.0, 0.0]
tie = "name"
