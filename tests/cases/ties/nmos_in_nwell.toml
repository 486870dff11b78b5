# An nsdm gate inside an n-well is neither device type, so the rule cannot decide it.
expect = "fail"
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
