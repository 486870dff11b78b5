# SG13G2: the upper diode sits in the substrate with no nBuLay at all.
kit = "sg13g2"
expect = "fail"
wells = 0
failing = []
text = ["no deep n-well in cell"]

[[block]]
at = [0.0, 0.0]
tie = "anode"
deep_well = false
