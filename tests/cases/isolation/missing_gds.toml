# No layout file at all.
expect = "error"
gds = "missing"
text = ["no GDS file"]
