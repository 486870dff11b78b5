* bf_isolation_test: one side of the SG13G2 bridge, drawn by bf_isolation_test.py. The upper
* diode's isolation is wiring of A, so the schematic holds only the two diodes.
.subckt bf_isolation_test A C VSS
XD1 VSS A dantenna w=10u l=10u
XD2 A C dantenna w=10u l=10u
.ends bf_isolation_test
