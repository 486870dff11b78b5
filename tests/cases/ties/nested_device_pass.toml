# The NMOS is drawn in a child cell placed at (10, 0), the p+ ring in the top cell.
expect = "pass"
devices = 1
failing = []
child_offset = [10.0, 0.0]

[[device]]
type = "nmos"
at = [-10.0, 0.0]
width = 2.0
length = 0.5
child = true

[[ring]]
type = "p"
hole = [-4.0, -4.0, 4.0, 4.0]
