v {xschem version=3.4.7 file_version=1.2
* bigflip_sky130_stack: written by bigflip symbol from the kit file and the case; do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* bigflip_sky130_stack: subcircuit from its extracted netlist or a corner card of its model"
}
V {}
S {}
E {}
L 4 0 -20 240 -20 {}
L 4 240 -20 240 180 {}
L 4 0 180 240 180 {}
L 4 0 -20 0 180 {}
L 7 -20 0 0 0 {}
L 7 -20 20 0 20 {}
L 7 -20 40 0 40 {}
L 7 -20 60 0 60 {}
L 7 -20 80 0 80 {}
L 7 -20 100 0 100 {}
L 7 -20 120 0 120 {}
L 7 -20 140 0 140 {}
L 7 220 180 220 200 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=TOP1 dir=inout}
B 5 -22.5 17.5 -17.5 22.5 {name=TOP2 dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=TOP3 dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=TOP4 dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=MID1 dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=MID2 dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=MID3 dir=inout}
B 5 -22.5 137.5 -17.5 142.5 {name=MID4 dir=inout}
B 5 217.5 197.5 222.5 202.5 {name=VSS dir=inout}
T {TOP1} 5 -4 0 0 0.2 0.2 {}
T {TOP2} 5 16 0 0 0.2 0.2 {}
T {TOP3} 5 36 0 0 0.2 0.2 {}
T {TOP4} 5 56 0 0 0.2 0.2 {}
T {MID1} 5 76 0 0 0.2 0.2 {}
T {MID2} 5 96 0 0 0.2 0.2 {}
T {MID3} 5 116 0 0 0.2 0.2 {}
T {MID4} 5 136 0 0 0.2 0.2 {}
T {VSS} 220 165 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 185 0 0 0.3 0.3 {}
T {@name} 0 -40 0 0 0.2 0.2 {}
