# SG13G2 flying capacitors: metal fingers against the MIM area limit

Four 180 pF cap_cmim capacitors need about 480,000 um2 of MIM at 1.5 fF/um2, while the kit's recommended rule MIM.gR, which signoff's DRC deck runs, allows 174,800 um2 of MIM on a whole chip (design review R8). This study measures what metal fingers under and beside the MIM add, compares the ways out, and chooses the unit that bf_mim_unit draws: **a 30 um square cmim over fingers of its two plates in Metal1 to Metal4 that fill the whole 72 um unit, 16 units to a capacitor at N = 4, Ck = 191.4 pF in signoff's extraction, eta_F = 0.673 with ideal switches, 57,600 um2 of MIM (33 % of MIM.gR) and a bank of 331,776 um2.** Magic's extraction counts the fingers about 1.8 times higher than a field solution of the kit's own stack gives. At that lower value the same bank gives Ck = 114 pF and eta_F = 0.608, which still meets the 0.58 row.

| file | what | runs with | time |
|---|---|---|---|
| sg13g2_capacitors.py | every figure below but one grid check, which the text marks | `build/venv/bin/python docs/studies/sg13g2_capacitors.py` after `make leaves-sg13g2` (numpy and the klayout module, PDK_ROOT set). It reads the extractions in build/extracted/sg13g2 where they exist. | about 15 s |
| ../../cells/sg13g2/fingers.py | the finger pattern and the MIM over it, shared by both cells | imported by the two generators | |
| ../../cells/sg13g2/bf_finger_test.py, .spice | the test cell and its schematic | `make build/cells/sg13g2/bf_finger_test.gds` | |
| ../../cells/sg13g2/bf_mim_unit.py | the unit | `make build/cells/sg13g2/bf_mim_unit.gds` | |

The cells were judged with `signoff run signoff/bigflip_sg13g2_n4.toml --only drc,lvs,pex -j 2 --out build/signoff-work/study` and extracted with `signoff extract signoff/bigflip_sg13g2_n4.toml bf_finger_test bf_mim_unit --to build/extracted/sg13g2 --out build/signoff-work/study-extract`. tests/test_studies.py reruns the script and checks its figures.

## The capacitor's rating

The kit's SG13G2 Process Specification (Rev. 1.2) gives the MIM under section 2.12, MIM Capacitor: specific area capacitance CMIMA of 1.35, 1.5 and 1.65 fF/um2 (minimum, target, maximum), perimeter capacitance CMIMP of 40 aF/um, and a breakdown voltage BVMIM of 15 V minimum and 23 V target, measured as condition A.y (bottom plate at 0 V, 1 pA/um2 forced into the top plate). **It states no rated or maximum operating voltage for the MIM.** The kit's layout rules state none either. We read the PDF with a throwaway extractor (zlib and the fonts' ToUnicode maps) and checked the column of each value against its position on the page.

kits/sg13g2.toml therefore gives rating_v = 3.6 V as the project's own bound, not as a kit rating, and its rating_source says so. 3.6 V is VDD_HV,max: no node of the block may rise above VDD_HV (architecture, operating conditions), and 3.6 V is under a quarter of the minimum breakdown. The worst plate voltage of a flip capacitor is V_REC,max + V_D = 2.8 V, so the sizer builds the bank from single units (`bigflip size --kit sg13g2` prints "1 in series (worst plate 2.80 V, rating 3.6 V)").

## How signoff treats metal fingers

A finger capacitor is not a device of the kit. It is wiring, so LVS must see it as two nets, and only the extraction may count its capacitance.

- **A schematic with no device is refused.** In an analog configuration signoff's lvs fails a cell whose schematic holds no device ("the schematic holds no device"), so `.subckt bf_finger_test TOP BOT` alone cannot pass. The test cell therefore carries a small MIM with the unit's whole wiring, a 4 um square cmim just wider than the unit's 3.78 um TopMetal1 strip, and its schematic is `XC1 TOP BOT cap_cmim w=4u l=4u`. The fingers are then wiring of that MIM's two plates, exactly as in the unit. For the same reason a unit of fingers alone, with no MIM, could not pass lvs as a leaf cell.
- **LVS.** Magic extracts each cell as two nets, TOP and BOT, and one cap_cmim, and netgen matches both cells with their pins and the device size. The fingers add no device.
- **PEX.** The extracted netlist carries the fingers as a capacitor Cw between TOP and BOT, plus one from each net to the substrate (`untied_substrate`, which in the block is VSS). The device stays the cap_cmim model.
- **DRC.** Both cells have zero errors in the kit's main deck with its recommended rules (MIM.gR among them) and in its extra rules (MIM.a to MIM.h, the slit rules and the via end-cap rules among them).

## The finger test cell and the hand comparison

The finger pattern is the same on each finger metal. Fingers 0.2 um wide at 0.21 um space, the minimum of Metal2 to Metal4 and a little over Metal1's 0.16 and 0.18 um, run in x. Those of TOP hang from a spine on the right and those of BOT from a spine on the left, and each finger ends one space short of the other net's spine. The spines are 0.29 um wide and carry a column of vias from each metal to the next. A net's fingers lie over each other on all four metals, so a finger's neighbours above and below are of its own net, and TOP and BOT couple sideways. Over the fingers sits the MIM: its Metal5 bottom plate rises from the BOT spine through Via4, and its top plate reaches the TOP spine through a TopMetal1 strip, TopVia1, a Metal5 island and Via4 (fingers.py). bf_finger_test has 24 fingers of 20 um on each metal and a 4 um MIM. The script measures the drawn geometry from the GDS with KLayout: TOP and BOT face each other at 0.21 um over 441.8 um on each metal (23 gaps of 19.0 um and 24 finger tips of 0.2 um).

| estimate | per gap, four metals | test cell | extracted / estimate |
|---|---|---|---|
| signoff's extraction (Magic) | | 384.7 fF | |
| Magic's nominal coefficients on the drawn lengths | 879.1 aF/um (187.8, 231.5, 228.4, 231.4) | 388.9 fF (388.4 sidewall, 0.5 overlap) | 0.989 |
| parallel plates plus fringe | 550.6 aF/um | 243.2 fF | 1.58 |
| 2-D field solution of the kit's stack | 471.9 aF/um | 208.5 fF | 1.85 |

- **Magic's coefficients on the drawn lengths.** The kit's extraction rules give each metal a sidewall term c / (s + o) per um of facing edge: 28.735 / (0.21 - 0.057) for Metal1, 40.981 / (0.21 - 0.033), 37.679 / (0.21 - 0.045) and 49.526 / (0.21 + 0.004) for Metal2 to Metal4 (nominal variant of ihp-sg13g2-extract.tech). Applied to the drawn 441.8 um per metal, with the overlaps of the MIM's wiring on the metal below (67.225 and 42.708 aF/um2), they give 388.9 fF. The extraction is 1.1 % lower. Magic therefore counts the fingers as its rules say, and nothing else of size.
- **Parallel plates plus fringe.** From the kit's ITF stack (libs.tech/parasitics/itf/sg13g2_typ.itf: oxide of er = 4.1, Metal1 0.42 um and Metal2 to Metal4 0.49 um thick) the two facing sidewalls are plates of eps t / s, 72.6 aF/um on Metal1 and 84.7 aF/um on the others. The fringe through the top and bottom half-spaces, taken as that of two coplanar strips of width w at gap s, is eps K(k') / K(k) with k = s / (s + 2w), which is 1.542 eps or 56.0 aF/um. The four metals give 550.6 aF/um per gap and 243.2 fF for the cell.
- **Field solution.** A finite-difference solution of Laplace's equation on a 0.01 um grid across an endless row of alternating TOP and BOT fingers on all four metals, with the ITF's heights, er = 4.1 throughout and the substrate grounded under them, gives 471.9 aF/um per gap (478.5 under a Metal5 plate). This is lower than plates plus fringe because the fingers above and below, of the same net, take part of each finger's fringe field. In a check outside the script a grid of 0.005 um moved a one-metal case by 0.2 %.

The extraction agrees with Magic's own coefficients to 1 %, but those coefficients put 1.58 times the plates-plus-fringe estimate on the fingers and 1.85 times the field solution. No geometry of two lines in an oxide of er = 4.1 gives 188 to 231 aF/um at 0.21 um, when the plate term is 73 to 85 aF/um and the whole fringe about 56 aF/um. Magic's term grows as c / (s + o), and its c (29 to 50 aF) is two to three times eps t (15 to 18 aF), the slope of the plate term that dominates at this spacing. The fit is not meant for lines at their minimum space. **So signoff's extraction of minimum-pitch fingers reads about 1.8 times high, and we expect about 0.54 times the extracted finger capacitance in silicon.** Magic's own metal corners (hrhc, lrlc) move the coefficients by only ±10 %, and the cap corners of the benches move only the MIM.

The kit file carries the extracted value (finger_capacitance_pf = 10.61 pF a unit), so that the sizer's Ck is the one that signoff's benches simulate and eta_err measures the model rather than this difference. The choice below is also checked at the field value.

**Metal density.** Fingers at 0.2 um and 0.21 um cover 48.8 % of a metal. With the spines they cover 50.8 % of the test cell, 49.2 % of the unit's outline and 48.2 % of its 72 by 72 um pitch on each of Metal1 to Metal4. That is under the 60 % of Mn.k (and M1.k), and above the 35 % of Mn.j, so a bank of them helps the chip reach its minimum density. Metal5 covers 18.9 % of the pitch. The kit's local rule MFil.k (75 % of metal and filler in any 800 um window) leaves room for the chip's filler over a bank. signoff runs the density rules only on cells marked density = true, so none of these figures is checked there.

## The unit

The cell keeps its SKY130 name, bf_mim_unit, where the architecture's leaf-cell table says bf_cmim_unit, so that the netlister and the sign-off configurations name the same cell on both kits. bf_mim_unit draws one cmim of the kit file's mim_side_um (30 um, 900 um2, under the 5,625 um2 of MIM.g) with the kit's PCell. Its fingers (finger_metals = 4, finger_width_um = 0.2, finger_space_um = 0.21) fill the outline, the pitch less 0.6 um on each axis: 71.4 by 71.13 um with 174 fingers on each metal. The count is even, so the lowest finger is TOP's and the highest BOT's, and TOP's spine on the right faces the next unit's BOT spine. A unit's TOP never faces a neighbour's TOP, and adjacent capacitors do not couple plate to plate. The MIM sits at the left, centred in height, with its Metal5 plate (31.2 um square) over the BOT spine and joined to it by Via4. The Metal5 island of TOP keeps the wide-metal space of Mn.f (0.6 um) from the plate and from the next unit's plate. The TopMetal1 strip (3.78 um tall, four TopVia1) ends TM1.b (1.64 um) short of where the next unit's top plate may begin. The pins are TOP on TopMetal1 (126/2 and text on 126/25) at the MIM's centre and BOT on Metal5 (67/2 and 67/25) at the plate's left edge. The schematic is the tool's, `XC1 TOP BOT cap_cmim w=30u l=30u`.

| | value |
|---|---|
| extracted device | `X0 TOP BOT cap_cmim l=30u w=30u`: 1.355 pF by the model (1.5 fF/um2 on 30.053 um square, the perimeter term as an edge bias), 1.219 and 1.490 pF at cap_bcs and cap_wcs |
| extracted wiring TOP to BOT | 10.607 pF |
| Magic's coefficients on the drawn lengths | 10.75 pF (10.74 sidewall on 12,214 um per metal, 0.016 overlaps, mostly the Metal4 TOP fingers under the plate); extracted / coefficients = 0.986 |
| plates plus fringe, field solution | 6.72 pF, 5.76 pF |
| extracted TOP and BOT to the substrate | 0.159 pF, 0.160 pF |
| unit as the sizer counts it | 11.965 pF (11.829 to 12.100 over the cap corners) |
| unit at the field solution | 7.12 pF |

**Which finger net is which.** Both nets run fingers on Metal1, so each has about 0.16 pF to the substrate in a unit. In the block the bottom plate is VSS, which is the substrate. BOT's share is then shorted. TOP's share lies between the top plate and VSS, in parallel with Ck, so it adds about 1.3 % to Ck rather than loading anything. The net joined to the Metal5 plate, and so to VSS, is BOT, as drawn. Were the unit's bottom plate not at VSS, as for the upper unit of a stacked pair (bf_mim_stack2, whose BOT is MID), both nets' substrate share would load the midpoint: about 0.32 pF for each pair of units, or 2.7 % of a unit. The stacked unit of this kit will have to count that.

## The ways out

Each way is sized either to use all of MIM.gR or to reach Ck >= 180 pF at N = 4. eta_F comes from N Ck / (Cp + (N + 1) Ck) with Cp = 180 pF and ideal switches. The N = 8 column splits the same bank into eight capacitors. Every unit is on the kit's 72 by 72 um pitch. In each pair the first value counts the fingers as signoff's extraction does, and the value in brackets at the field solution (0.543 times).

| way | fF/um2 of bank | fF/um2 of MIM | units | Ck, N = 4 | eta_F, N = 4 | Ck, N = 8 | eta_F, N = 8 | MIM um2 (of MIM.gR) | bank um2 | sized by |
|---|---|---|---|---|---|---|---|---|---|---|
| a: MIM alone, 70 um | 1.42 (1.42) | 1.50 | 32 | 58.9 (58.9) | 0.496 (0.496) | 29.4 (29.4) | 0.529 (0.529) | 156,800 (90 %) | 165,888 | all of MIM.gR |
| b: MIM 70 um, fingers under it | 3.46 (2.53) | 3.66 | 32 | 143.6 (104.9) | 0.640 (0.596) | 71.8 (52.5) | 0.695 (0.644) | 156,800 (90 %) | 165,888 | all of MIM.gR |
| d: MIM 30 um, fingers filling the unit | 2.31 (1.37) | 13.29 | 64 | 191.4 (113.9) | 0.673 (0.608) | 95.7 (56.9) | 0.735 (0.658) | 57,600 (33 %) | 331,776 | Ck >= 180 pF |
| e: fingers alone, no MIM | 2.05 (1.11) | - | 68 | 180.4 (98.0) | 0.667 (0.585) | 84.9 (46.1) | 0.719 (0.620) | 0 (0 %) | 352,512 | Ck >= 180 pF |

- **(a) MIM alone inside MIM.gR.** The kit's former unit, a 70 um MIM (7.36 pF), fits 35 times into MIM.gR, so eight to a capacitor at N = 4: Ck = 58.9 pF, eta_F = 0.496, with 90 % of a whole chip's MIM. Ck = Cp would need 490,000 um2 of MIM, 2.8 times MIM.gR.
- **(b) Fingers under the MIM, on the same two plates.** The unit's extracted finger density (10.607 pF on its 5,079 um2 outline) under each 71.2 um plate more than doubles the capacitance per um2 of MIM, to 3.66 fF/um2. With all of MIM.gR, N = 4 reaches eta_F = 0.640, but only 0.596 at the field value, and the bank still takes 90 % of the chip's MIM.
- **(c) A smaller Ck with more stages.** The 35 MIM units of all of MIM.gR (258 pF) give eta_F = 0.513, 0.548, 0.568 and 0.578 at N = 4, 8, 16 and 32, and 0.589 as N grows without bound. 0.58 takes 40 stages, or 27 with the 262 pF of MIM.gR taken as one plate. More stages also break t_seq: N = 8 has 17 slots of 2 us, 34 us against 20 us. This way is out.
- **(d) Both, with fingers beyond the MIM (chosen).** The fingers give 2.05 fF/um2 of bank in signoff's extraction, more than the MIM's 1.42 fF/um2 on the same pitch (1.11 fF/um2 at the field value, less than the MIM). Filling every unit with them, where the bank has area to spare but the chip has little MIM, lets a small MIM per unit carry the device and part of the capacitance. With a 30 um MIM the sizer takes 16 units to a capacitor for Ck >= 180 pF: Ck = 191.4 pF (189.3 to 193.6 pF over the cap corners), eta_F = 0.673 at N = 4 and 0.735 at N = 8. It uses 33 % of MIM.gR and 55 % of the instance's 600,000 um2.
- **(e) Fingers alone.** Seventeen units of fingers alone reach 180.4 pF with no MIM. But such a leaf has no device, which signoff's lvs refuses. Its whole capacitance rests on the extraction that reads 1.8 times high: at the field value eta_F = 0.585, within 0.005 of the row.

**Choice: (d), N = 4, Ck = 180 pF as the case asks, realised as 16 units of 11.965 pF, 191.4 pF.**

- It meets eta_F >= 0.58 with margin in signoff's terms (0.673 with ideal switches), and still at the field value of the fingers (0.608).
- It leaves two thirds of MIM.gR to the rest of the chip. Of the MIM sides whose bank stays within a third of MIM.gR (58,267 um2), 30 um gives the largest Ck at the field value, because the sizer then rounds up to 16 units. At 31 um it takes 15 units, 57,660 um2 of MIM and 108.1 pF at the field value (the script's sweep from 20 to 40 um).
- The bank is 331,776 um2, well inside the 600,000 um2 row with the switches and the rectifier still to come.
- N = 4 keeps t_seq at nine slots, and an N = 8 bank of the same area would give 0.735, but breaks t_seq.
- Every unit holds one cmim, so each leaf passes lvs, and a fifth of Ck at the field value (1.36 of 7.12 pF a unit) is MIM, which the process specification holds to ±10 %.

A bigger MIM per unit buys little. At 38 um the sizer takes 15 units (191.7 pF, 119.0 pF at the field value), and eta_F at the field value rises from 0.608 to 0.614 while the MIM grows to 49.6 % of MIM.gR. At 40 um it takes 14 units and gives 0.609 with 51.3 %. The sweep uses the fingers' extraction of the 30 um unit for every side; that of a 40 um unit was 0.3 % higher.

## What is not settled

- **The finger capacitance in silicon.** signoff simulates Magic's netlist, in which the fingers read about 1.8 times what the kit's own stack gives in a field solution. The SG13G2 rows will therefore show eta_F near 0.67, where we expect about 0.61. Only a field-solver extraction or a measurement can settle it, and bf_finger_test is the structure to measure (385 fF extracted, 209 fF by the field solution). Until then, finger_capacitance_pf should be read as signoff's value, not silicon's.
- **Corners of the fingers.** The sizer's corners move only the MIM (Ck from 189.3 to 193.6 pF), while the fingers' ILD and line widths vary too. Magic's own variants move its coefficients by ±10 %.
- **The rating** is the project's bound, not the kit's (above).
- **The field solution** takes all of the interconnect oxide at er = 4.1 and leaves out the thin nitride layers of the ITF, and it takes the fingers as endless (the tips and spines are 1 % of the facing length).
- **Tiling.** The unit is for unrotated placement on its 72 um pitch. Its TOP pin is on TopMetal1 and its BOT pin on Metal5. The SG13G2 tiler is not written yet.
