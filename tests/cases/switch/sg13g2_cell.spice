* two switched nodes, gn and q, in SG13G2 devices
.subckt bf_switch A B PHI VDD_HV VDD_LV VSS
X1 gn q VDD_HV VDD_HV sg13_hv_pmos w=4u l=0.45u
X2 VSS q gn VSS sg13_hv_nmos w=2u l=0.45u
X3 q PHI VDD_HV VDD_HV sg13_hv_pmos w=1u
+ l=0.45u
X4 q PHI VSS VSS sg13_hv_nmos w=1u l=0.45u
X5 phib PHI VDD_LV VDD_LV sg13_hv_pmos w=2u l=0.45u
X6 A gn B VSS sg13_hv_nmos w=5u l=0.45u m=2
Cw0 q VSS 3e-15
Cw1 gn q 1f
Cw2 gn gn 5f
.ends bf_switch
