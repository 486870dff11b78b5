# The rule is asked for a kit whose layers it does not know.
expect = "error"
rule_kit = "gf180"
text = ["no layers for kit gf180"]

[[block]]
at = [0.0, 0.0]
tie = "anode"
