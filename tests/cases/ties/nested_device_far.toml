# The NMOS lands at (10, 5) through its child cell, 6 um from the center of its p+ ring.
expect = "fail"
devices = 1
failing = [[10.0, 5.0]]
text = ["tap ring too far", "reaches 6.000 um"]
child_offset = [10.0, 5.0]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5
child = true

[[ring]]
type = "p"
hole = [4.0, -1.0, 16.0, 11.0]
