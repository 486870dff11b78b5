# The GDS path names no file.
expect = "fail"
gds = "absent"
text = ["no GDS file"]
