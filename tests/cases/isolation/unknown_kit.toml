# The rule is asked for a kit whose layers it does not know.
expect = "error"
rule_kit = "nokit"
text = ["no layers for kit nokit"]

[[block]]
at = [0.0, 0.0]
tie = "anode"
