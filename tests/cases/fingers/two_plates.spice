* two plates of a made-up bank, each with a large and a small capacitor to VSS
.subckt bigflip_test_n2 VP VN VREC VSS
C1 plate1 VSS 1.7342e-10
C2 VSS plate1 5e-13
C3 plate2 VSS 1.7321e-10
C4 plate2 VSS 2e-13
C5 plate1 plate2 3.5e-15
C6 VP plate1 1.1e-14
.ends bigflip_test_n2
.subckt bf_other VP VSS
C1 plate1 VSS 1e-12
.ends bf_other
