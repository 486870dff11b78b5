* Wiring capacitors in the form of the extracted netlists, placed inside bigflip_sky130_stack by
* tests/test_stack_bench.py so that the hand comparisons have a wiring part to find.
Cw0 MID1 VSS 2e-11
Cw1 TOP2 VSS 3e-12
Cw2 MID2 TOP1 2e-12
Cw3 MID3 TOP3 4e-12
Cw4 MID4 untied_substrate 1e-11
Cw5 TOP4 untied_substrate 5e-12
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
