# Datasheet inputs

These inputs are written for tests/test_datasheet.py and come from no run. They describe a made-up
configuration, bigflip_case, with two corners, a row with mismatch samples, a row held at 85 C, an
area row and one row of the project's own, in the shapes of signoff's report.json and values.csv and
of the project's limits, pending list and LEF.
