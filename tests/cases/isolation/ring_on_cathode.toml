# The n-well ring is wired to the diode's cathode over met1, as the planted fault does.
expect = "fail"
wells = 1
failing = [[0.0, 0.0]]
text = ["not tied to its p-well", "n-well ring on CATHODE"]

[[block]]
at = [0.0, 0.0]
tie = "cathode"
