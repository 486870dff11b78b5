# Instance layout

An instance is compiled from its leaf cells by two crates. bigflip-netlist turns the sizing
into a Circuit, the list of leaf instances with the net on each pin, and writes it as one SPICE
subcircuit. bigflip-tile places the same instances and routes exactly the nets the Circuit
names, so a change of connectivity shows up in the schematic and the layout together and LVS
still matches. The phase mapping (which phase input closes which switch) lives in one function
of bigflip-netlist, `switch_roles`.

## Floorplan

The flying-capacitor bank sits on top. Each capacitor is a block of whole columns of
bf_mim_unit, three columns of twelve units at N = 4, chosen so that the bank comes out nearly
square. Below the bank, one horizontal met5 bus per top plate collects the capacitor's columns.
Below those runs the row of the other leaf cells, in the Circuit's order: SP1, SN1, ..., SP4,
SN4, S0P, S0N and the rectifier. Under the row, one met4 bus per shared net (VP, VN, VSS,
VDD_HV, VDD_LV) spans the whole width.

Every pin of a row cell sits on its left or right edge. A short stub on the pin's own metal
leads into the gap beside the cell, where a met3 track takes the net down to its bus, down to
the block's lower edge for a port that has a single pin, or up to its top-plate bus. The gap
holds the tracks of the cell on its left, then those of the cell on its right, so stubs from the
two cells never meet.

In the bank, met4 bridges join the top plates of each column, and a met4 drop takes the lowest
plate down to its met5 bus. The tiler places each drop clear of the other tracks' met4 pads.
Every bottom plate is on VSS. We fill the 0.5 um gaps between the met3 bottom plates, which
makes the bank one met3 sheet on VSS and keeps each MiM clear of unrelated met3 (Magic's capm.11
asks 1.34 um, while the row pitch leaves 1.0 um between a MiM and the next plate). A 3 um met3
strap on the block's left edge joins the sheet to the VSS bus.

## Pins

All pins are labelled in the top cell, on the metal of the wire they end.

| port | metal | place |
|---|---|---|
| VP, VN, VSS, VDD_HV, VDD_LV | met4 | left edge, on the end of the bus |
| VREC | met3 | lower edge, the end of the rectifier's track |
| PHI_P1 .. PHI_PN, PHI_N1 .. PHI_NN, PHI_0P, PHI_0N | met3 | lower edge, each the end of its switch's track |

The LEF declares these pins and obstructs li1 and met1 to met5 over the whole outline. Its
committed copy, views/bigflip_sky130_n4.lef, is compared with the rebuilt one by signoff.

## bigflip_sky130_n4

| figure | value | from |
|---|---|---|
| outline | 644.5 by 682.4 um, 439,807 um2 | `bigflip tile`, and the area figure of `signoff run signoff/bigflip_sky130_n4.toml` |
| bank alone | 641.5 by 617.5 um, 90 % of the outline | the placements of the same run |
| leaf instances | 144 bf_mim_unit, 10 bf_switch, 1 bf_fbr | the netlist |
| `bigflip tile` | 0.016 s | its own printout, on this machine |
| Magic extraction | 2.1 s wall | Magic alone on signoff's flattened GDS of the instance, with signoff's extraction script |

The cargo test `n4_outline_by_hand` recomputes the outline from the strap, the unit pitch, the
bus pitches and the rectifier's height. The whole-instance area stays under the
stretch row's 450,000 um2.

In `signoff run signoff/bigflip_sky130_n4.toml` the instance has zero DRC errors in Magic's and
KLayout's decks, LVS matches with pins and device sizes (the 36 units of each capacitor merge
into one MiM of 36 times the area on both sides), the extraction and the LEF pass, and the LEF
equals its committed copy.

The extracted netlist (`make build/extracted/bigflip_sky130_n4.spice`, which runs
`signoff extract`) carries 8.2 pF of wiring capacitance on each top plate, summed over its
extracted capacitors: 8.17, 8.19, 8.21 and 8.21 pF for PLATE1 to PLATE4, about 4.5 % of Ck.
Most of it is likely the met4 top plate of each unit counted against the met3 bottom plate,
where the MiM's own top plate stands between them in silicon. We read that from the geometry
only, and have not compared it with another extraction. To the flip it is simply part of Ck:
189.3 pF instead of 181.1 pF moves the formula's eta_F at N = 4 from 0.667 to 0.672.

## Limits of the tiler

- A bank of bf_mim_stack2 is tiled alone, with no row cells (docs/bigflip_sky130_stack.md). A
  circuit that mixes stacked units with other cells is refused with one line.
- All capacitors must have the same unit count, and the unit count per capacitor is split into
  equal columns, so a prime count gives one tall column.
- Its own spacing check covers the wires it draws, not the leaf cells under them. Sign-off's
  DRC is what judges the whole layout.
