# Two deep n-wells, each tied to its own anode.
expect = "pass"
wells = 2
failing = []

[[block]]
at = [0.0, 0.0]
tie = "anode"

[[block]]
at = [30.0, 0.0]
tie = "anode"
