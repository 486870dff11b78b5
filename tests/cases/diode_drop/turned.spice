* one upper diode turned round
.subckt bf_fbr VP VN VREC VSS
X0 VSS VN sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=100
X1 VREC VP sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=100
X2 VN VREC sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=100
X3 VSS VP sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=100
Cw0 VN VP 4.37302e-15
.ends bf_fbr
