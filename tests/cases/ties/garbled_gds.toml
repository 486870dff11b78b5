# The GDS file holds random bytes.
expect = "fail"
gds = "random"
text = ["cannot read GDS"]
