# The kit file has no [ties] table at all.
expect = "fail"
kit_text = '''
[devices]
min_length_um = 0.5
'''
text = ["has no [ties] table"]

[[device]]
type = "nmos"
at = [0.0, 0.0]
width = 2.0
length = 0.5

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
