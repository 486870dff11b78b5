# SG13G2: the NWell ring's n+ tap is wired to the diode's cathode over Metal2, as the planted fault does.
kit = "sg13g2"
expect = "fail"
wells = 1
failing = [[0.0, 0.0]]
text = ["not tied to its p-well", "n-well ring on CATHODE"]

[[block]]
at = [0.0, 0.0]
tie = "cathode"
