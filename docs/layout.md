# Instance layout

An instance is compiled from its leaf cells by two crates. bigflip-netlist turns the sizing
into a Circuit, the list of leaf instances with the net on each pin, and writes it as one SPICE
subcircuit. bigflip-tile places the same instances and routes exactly the nets the Circuit
names, so a change of connectivity shows up in the schematic and the layout together and LVS
still matches. The phase mapping (which phase input closes which switch) lives in one function
of bigflip-netlist, `switch_roles`.

## Floorplan

The flying-capacitor bank sits on top. Each capacitor is a block of whole columns of
bf_mim_unit, chosen so that the bank comes out nearly square: at N = 4 that is three columns of
twelve units on SKY130 and two columns of eight on SG13G2. Below the bank, one horizontal bus per
top plate collects the capacitor's columns. Below those runs the row of the other leaf cells, in
the Circuit's order: SP1, SN1, ..., SP4, SN4, S0P, S0N and the rectifier. Under the row, one bus
per shared net (VP, VN, VSS, VDD_HV, VDD_LV) spans the whole width.

The tiler holds no kit's metals. The kit file's [layout] section names the metal of each kind of
wire and of the capacitor's two plates, and the tiler reads the plates themselves from the unit's
GDS, as the shapes under its TOP and BOT labels.

| wire | key | SKY130 | SG13G2 |
|---|---|---|---|
| tracks | track_metal | met3 | Metal4 |
| shared buses | bus_metal | met4 | Metal3 |
| top-plate buses | plate_bus_metal | met5 | Metal5 |
| top plates, their bridges and drops | capacitor_top_metal | met4 | TopMetal1 |
| bottom plates, their fill and strap | capacitor_bottom_metal | met3 | Metal5 |

The SG13G2 row cells have pins on Metal2 and Metal3, so there the tracks go up one metal and the
shared buses down one, and the top-plate buses run under TopMetal1, the highest metal the tiler
draws.

Every pin of a row cell sits on its left or right edge. A short stub on the pin's own metal
leads into the gap beside the cell, where a track takes the net down to its bus, down to the
block's lower edge for a port that has a single pin, or up to its top-plate bus. The gap holds
the tracks of the cell on its left, then those of the cell on its right, so stubs from the two
cells never meet. A track ends on a top-plate bus in a square landing, drawn as a pad on any
metal between the two (met4 on SKY130, none on SG13G2).

In the bank, bridges join the top plates of each column, and a drop takes the lowest plate down
to its top-plate bus. Where the landings' pads share the drops' metal, as on SKY130, the tiler
places each drop clear of them. Every bottom plate is on VSS, and a 3 um strap on the block's
left edge joins them to the VSS bus.

The bottom plates are joined by filling the gaps between them where the unit and the kit allow.
On SKY130 we fill the 0.5 um gaps between the met3 bottom plates, which makes the bank one met3
sheet and keeps each MiM clear of unrelated met3 (Magic's capm.11 asks 1.34 um, while the row
pitch leaves 1.0 um). On SG13G2 the gap between two columns holds the Metal5 island of the left
unit's top plate, so no column gap is filled. A row gap there is 40.8 um tall, and metal wider
than 30 um needs slits (Slt.c, the kit file's max_width_um), so each row gap holds a 10 um Metal5
strip across the bank and a 10 um join from every column's plate instead.

Cut arrays fill each landing. Where the kit file gives a via an array space (0.29 um for Via1 to
Via4 on SG13G2, rule Vn.b1), an array of more than three rows and three columns keeps it between
its rows.

## Pins

All pins are labelled in the top cell, on the metal of the wire they end.

| port | SKY130 | SG13G2 | place |
|---|---|---|---|
| VP, VN, VSS, VDD_HV, VDD_LV | met4 | Metal3 | left edge, on the end of the bus |
| VREC | met3 | Metal4 | lower edge, the end of the rectifier's track |
| PHI_P1 .. PHI_PN, PHI_N1 .. PHI_NN, PHI_0P, PHI_0N | met3 | Metal4 | lower edge, each the end of its switch's track |

The LEF declares these pins and obstructs the whole outline on every layer of the kit file's
lef_obstructed: li1 and met1 to met5 on SKY130, Metal1 to Metal5 and TopMetal1 on SG13G2. The
committed copy of the SKY130 LEF, views/bigflip_sky130_n4/bigflip_sky130_n4.lef, is compared with the
rebuilt one by signoff.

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

## bigflip_sg13g2_n4

`make bigflip_sg13g2_n4` builds the top cell, the merged GDS and the LEF from the SG13G2 leaf
cells.

| figure | value | from |
|---|---|---|
| outline | 578.4 by 632.33 um, 365,740 um2 | `bigflip tile`, and the area figure of the sign-off run below |
| bank alone | 575.4 by 575.13 um, 90 % of the outline | the placements of the same run |
| leaf instances | 64 bf_mim_unit, 10 bf_switch, 1 bf_fbr | the netlist |
| MIM area | 64 cmim of 900 um2, 57,600 um2, under the 174,800 um2 of MIM.gR | the unit drawing |
| `bigflip tile` | 0.019 s | its own printout, on this machine |

The cargo test `sg13g2_n4_outline_by_hand` recomputes the outline. `signoff run
signoff/bigflip_sg13g2_n4.toml -j 3` on 2026-12-21, on the tree that added the instance, judged it
with the leaf cells, and gave the instance the results in the table. The wall times are those of
an earlier trial on a configuration of our own with the instance alone, which gave the same
results.

| check | result | wall time |
|---|---|---|
| drc | no violation in KLayout's full deck with its recommended rules, MIM.gR included | 105 to 138 s |
| lvs | fails only on the two upper rectifier diodes, XFBR/XD3 and XFBR/XD4, dantenna of 100 um2 in the schematic and 174.24 um2 in the layout | 13 s |
| pex | passes | 13 s |
| lef | passes: 16 pins, every metal under a PIN or OBS, 578.4 by 632.33 um | 4 s |

The whole configuration took 2 min 9 s of wall time and 3.1 CPU-minutes. The LVS difference is
Magic sizing each upper diode by its isolated p-well
(docs/cells_sg13g2.md); every other device and net matches. signoff/pending carries it as a
'tool:' row, and the instance is signed off on the project's own extraction
(`make build/extracted/sg13g2/bigflip_sg13g2_n4.spice`), which gives those two diodes their drawn
size. In the extracted netlist each top plate carries 173.4 pF of wiring capacitance to VSS,
against 169.7 pF for the fingers of its sixteen units (16 times 10.607 pF), so the tiler's
wiring adds about 3.7 pF, 2 % of Ck. We have not traced which wires it comes from.

## Limits of the tiler

- A bank of bf_mim_stack2 is tiled alone, with no row cells (docs/bigflip_sky130_stack.md). A
  circuit that mixes stacked units with other cells is refused with one line. It has been built
  on SKY130 only.
- All capacitors must have the same unit count, and the unit count per capacitor is split into
  equal columns, so a prime count gives one tall column.
- The unit's bottom plate must reach the cell's left edge, where the strap meets it, and every
  row cell's pins must lie below the track metal. A gap between columns is filled only where the
  unit draws nothing else on the bottom plate's metal, so a bank of one row whose columns cannot
  be filled is refused, as is a row gap that the unit's own metal blocks.
- The tiler's wire widths are fixed (1 um tracks, 2 um buses, 2.5 um drops, 3 um strap, 10 um
  bridges). A kit whose minimum width is above one of them, or whose max_width_um is below the
  bridges', is refused with one line.
- Its own spacing check covers the wires it draws, not the leaf cells under them. Sign-off's
  DRC is what judges the whole layout.
