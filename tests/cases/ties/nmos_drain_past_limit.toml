# The gate lies well inside the distance, but the long source and drain reach across the middle of the ring.
expect = "fail"
devices = 1
failing = [[-1.5, 0.0]]
text = ["tap ring too far"]

[[device]]
type = "nmos"
at = [-1.5, 0.0]
width = 2.0
length = 0.5
source_drain = 1.5

[[ring]]
type = "p"
hole = [-5.001, -6.0, 5.001, 6.0]
