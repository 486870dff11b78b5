* a made-up bank whose plates have no capacitor to VSS
.subckt bigflip_test_n2 VP VN VREC VSS
C5 plate1 plate2 3.5e-15
C6 VP plate1 1.1e-14
.ends bigflip_test_n2
