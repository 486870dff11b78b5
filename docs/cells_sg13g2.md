# SG13G2 leaf cells

Every leaf cell of the front end now exists on SG13G2. Each is a KLayout Python script in
cells/sg13g2/ that places the kit's SG13_dev PCells and reads its sizes from kits/sg13g2.toml
through the parameter file that `bigflip params --kit sg13g2` writes, and `make leaves-sg13g2`
draws them all. `signoff run signoff/bigflip_sg13g2_n4.toml` judges them with the kit's full DRC
deck and its recommended rules, LVS and extraction.

| cell | what | size | note |
|---|---|---|---|
| bf_mim_unit | a 30 um cap_cmim over metal fingers of its two plates in Metal1 to Metal4 | 71.4 by 71.13 um | study "SG13G2 flying capacitors" |
| bf_switch | transmission gate with its level shifter and drivers | 448 um2 | "The bf_switch cell on SG13G2" |
| bf_mim_stack2 | two bf_mim_unit drawings in series, TOP over MID over BOT | 71.4 by 143.13 um | below |
| bf_fbr | two dantenna from VSS and two dantenna in isolated p-wells to VREC | 63.4 by 22.2 um | study "SG13G2 rectifier diodes" |

## bf_mim_stack2

The unit between TOP and MID sits at the origin and the unit between MID and BOT one unit pitch
above it, so the first unit's bottom plate with its fingers and the second unit's top plate form
MID. The two fingers that face each other where the units meet are both MID, so TOP never faces
BOT. A TopMetal1 strip of 3.78 um takes MID from the second unit's top plate down to sixteen
TopVia1 on a Metal5 tab of the first unit's bottom plate. We first joined
the units with a bar in Metal1 to Metal4 across the gap between the two MID fingers, which broke
the wide-line spacing rules (M1.e to M4.e), so the strip replaced it. TOP is labelled on
TopMetal1, MID and BOT on Metal5, where bf_mim_unit puts its pins.

In signoff's extraction of the cell alone, each element keeps its unit's 10.61 pF of fingers
between its plates, and MID carries 305.9 fF to the substrate, 2.56 % of a unit. The capacitor
study put one finger pair's share at about 0.32 pF; the two MID fingers that face each other give
up 13 fF of it. kits/sg13g2.toml records the figure, and the sizer loads every midpoint of a
stacked capacitor with it.

## bf_fbr

Each upper diode is an n+ cathode in a p-well that nBuLay and an NWell ring isolate from the
substrate, with the p-well's tap ring and the NWell ring's tap both on the diode's anode (VP or
VN), as the deep n-well is on SKY130. The study chose it over the isolbox, the dpantenna and the
Schottky on extraction, forward drop and reverse leakage; the kit file's drops still hold, so
V_REC,max stays 2.0 V.

Magic extracts each upper diode with the right nets but sizes it by the whole p-well, 174.24 um2
against the drawn 100 um2, so signoff's LVS fails on its size alone, and signoff/pending carries
that as a 'tool:' row. bf_fbr is signed off on the project's own extraction
(`make build/extracted/sg13g2/bf_fbr.spice`, cells/sg13g2/own_extraction.py): signoff extracts
the cell against a copy of the schematic with Magic's size, and the script writes the netlist
back with each isolated diode at the size it measures in the layout, after checking that size
against the schematic. `make check-isolation-sg13g2` runs the isolation rule on the cell, and the
fault fbr_well_on_vrec, which contacts each ring's n+ tap on VREC, must fail it.
