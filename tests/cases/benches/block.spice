* A small block in the form Magic extracts, for the bench helpers' tests.
.subckt block VP VN VREC VSS VDD_HV VDD_LV PHI_P1 PHI_N1 PHI_0P PHI_0N
X0 VP xs_gn plate1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=5.6 as=1.5 ps=5.6 w=5 l=0.5
X1 plate1 VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X2 VSS VP sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=100
X3 VP VREC sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=100
Cw0 plate1 VSS 8.1e-12
.ends
