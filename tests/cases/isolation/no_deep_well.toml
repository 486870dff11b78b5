# The upper diode sits in the substrate with no deep n-well at all.
expect = "fail"
wells = 0
failing = []
text = ["no deep n-well in cell"]

[[block]]
at = [0.0, 0.0]
tie = "anode"
deep_well = false
