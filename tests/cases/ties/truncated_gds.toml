# A good layout cut off halfway through the stream.
expect = "fail"
gds = "truncated"
text = ["cannot read GDS"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
