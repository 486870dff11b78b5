v {xschem version=3.4.7 file_version=1.2
* bigflip_sky130_n4: written by bigflip symbol from the kit file and the case; do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* bigflip_sky130_n4: subcircuit from its extracted netlist or a corner card of its model"
}
V {}
S {}
E {}
L 4 0 -40 220 -40 {}
L 4 220 -40 220 220 {}
L 4 0 220 220 220 {}
L 4 0 -40 0 220 {}
L 4 220 0 240 0 {}
L 4 220 20 240 20 {}
L 4 220 40 240 40 {}
L 4 220 60 240 60 {}
L 4 220 80 240 80 {}
L 4 220 100 240 100 {}
L 4 220 120 240 120 {}
L 4 220 140 240 140 {}
L 4 220 160 240 160 {}
L 4 220 180 240 180 {}
L 7 -20 0 0 0 {}
L 7 -20 20 0 20 {}
L 7 -20 40 0 40 {}
L 7 200 220 200 240 {}
L 7 130 -60 130 -40 {}
L 7 190 -60 190 -40 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=VP dir=inout}
B 5 -22.5 17.5 -17.5 22.5 {name=VN dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=VREC dir=inout}
B 5 197.5 237.5 202.5 242.5 {name=VSS dir=inout}
B 5 127.5 -62.5 132.5 -57.5 {name=VDD_HV dir=inout}
B 5 187.5 -62.5 192.5 -57.5 {name=VDD_LV dir=inout}
B 5 237.5 -2.5 242.5 2.5 {name=PHI_P1 dir=in}
B 5 237.5 17.5 242.5 22.5 {name=PHI_P2 dir=in}
B 5 237.5 37.5 242.5 42.5 {name=PHI_P3 dir=in}
B 5 237.5 57.5 242.5 62.5 {name=PHI_P4 dir=in}
B 5 237.5 77.5 242.5 82.5 {name=PHI_N1 dir=in}
B 5 237.5 97.5 242.5 102.5 {name=PHI_N2 dir=in}
B 5 237.5 117.5 242.5 122.5 {name=PHI_N3 dir=in}
B 5 237.5 137.5 242.5 142.5 {name=PHI_N4 dir=in}
B 5 237.5 157.5 242.5 162.5 {name=PHI_0P dir=in}
B 5 237.5 177.5 242.5 182.5 {name=PHI_0N dir=in}
T {VP} 5 -4 0 0 0.2 0.2 {}
T {VN} 5 16 0 0 0.2 0.2 {}
T {VREC} 5 36 0 0 0.2 0.2 {}
T {VSS} 200 205 0 0 0.2 0.2 {hcenter=true}
T {VDD_HV} 130 -35 0 0 0.2 0.2 {hcenter=true}
T {VDD_LV} 190 -35 0 0 0.2 0.2 {hcenter=true}
T {PHI_P1} 215 -4 0 1 0.2 0.2 {}
T {PHI_P2} 215 16 0 1 0.2 0.2 {}
T {PHI_P3} 215 36 0 1 0.2 0.2 {}
T {PHI_P4} 215 56 0 1 0.2 0.2 {}
T {PHI_N1} 215 76 0 1 0.2 0.2 {}
T {PHI_N2} 215 96 0 1 0.2 0.2 {}
T {PHI_N3} 215 116 0 1 0.2 0.2 {}
T {PHI_N4} 215 136 0 1 0.2 0.2 {}
T {PHI_0P} 215 156 0 1 0.2 0.2 {}
T {PHI_0N} 215 176 0 1 0.2 0.2 {}
T {@symname} 0 225 0 0 0.3 0.3 {}
T {@name} 0 -60 0 0 0.2 0.2 {}
