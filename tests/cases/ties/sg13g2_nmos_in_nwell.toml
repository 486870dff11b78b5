# SG13G2: a gate without pSD inside an NWell is neither device type.
expect = "fail"
kit = "sg13g2"
devices = 1
failing = [[0.0, 0.0]]
text = ["device type unclear"]
nwell = [[-6.0, -6.0, 6.0, 6.0]]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "n"
hole = [-3.0, -3.0, 3.0, 3.0]
