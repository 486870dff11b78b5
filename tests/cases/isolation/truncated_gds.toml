# A layout file cut off in its middle.
expect = "error"
gds = "truncated"
text = ["cannot read GDS"]

[[block]]
at = [0.0, 0.0]
tie = "anode"
