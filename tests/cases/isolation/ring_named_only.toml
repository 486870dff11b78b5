# Ring and p-well carry labels of one name but no wire joins them; a name is not a connection.
expect = "fail"
wells = 1
failing = [[0.0, 0.0]]
text = ["not tied to its p-well"]

[[block]]
at = [0.0, 0.0]
tie = "name"
