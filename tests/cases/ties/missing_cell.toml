# A good layout checked under a top cell name that it does not hold.
expect = "fail"
cell = "bf_other"
text = ["no cell named bf_other"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
