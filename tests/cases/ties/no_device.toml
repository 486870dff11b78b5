# A p+ ring with nothing inside it, so there is no device to judge.
expect = "fail"
text = ["no MOS device"]

[[ring]]
type = "p"
hole = [-3.0, -3.0, 3.0, 3.0]
