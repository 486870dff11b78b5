# SKY130 MiM unit: device capacitance and the met4-over-met3 term

bf_mim_unit is one 50 by 50 um sky130_fd_pr__cap_mim_m3_1. The top plate (capm) is joined to a met4 plate of the same 50 um square through a centred 10 um square of mimcapc contacts. The bottom plate is a met3 sheet of 53.0 by 51.0 um, picked up by via3 to a 1 um met4 strip that runs 1 um right of the top plate. Signoff's extraction of the cell adds a capacitor between TOP and BOT on top of the device, about 4.4 % of the unit at the typical corner. The stacked-capacitor row (c_err <= 5 %) will be judged on extracted netlists, so this study settles the device capacitance and that term, each against a second estimate (design review R17).

**The term is an extraction error for 210.1 of its 220.1 fF. Magic counts met4 over met3 at 84.03 aF/um2 across the whole MiM, although in silicon the MiM top plate lies between the two on the TOP net and shields them from each other. The project's own figure for a unit is the model card's device plus at most 10.0 fF for the plate edge and the pickup strip. A check on an extracted netlist subtracts 84.03 aF/um2 times the met4 area over each MiM from the extracted TOP to BOT capacitance.**

| file | what | runs with | time |
|---|---|---|---|
| sky130_mim_capacitance.py | every figure below | `build/venv/bin/python docs/studies/sky130_mim_capacitance.py` after `make build/extracted/bf_mim_unit.spice` (PDK_ROOT set, Magic and ngspice on PATH) | about 3 s |
| ../../tests/test_mim_capacitance_study.py | reruns the script, checks the figures and the script's refusals | `build/venv/bin/python -m pytest tests/test_mim_capacitance_study.py` | about 5 s |

## Runs

We ran `signoff extract signoff/bigflip_sky130_n4.toml bf_mim_unit` once, which wrote build/extracted/bf_mim_unit.spice. The script reads that netlist, the kit's two model cards of the MiM and the coefficients of the kit's Magic technology file, and then makes two kinds of runs in a temporary folder.

- **ngspice.** One deck per capacitor corner (low, typical, high) with the header of benches/ngspice_run.py, tt process at 27 C, one thread. The kit has no resistor-typical file for the high capacitor corner, so each run takes the resistor corner of the same name, as the project's limits file does. The MiM card reads no resistor parameter. Each deck drives 1 A of AC current at 1 MHz into the extracted device alone and into the whole extracted cell, with BOT grounded and 1e15 ohm to ground for the DC point, and takes C = Im(I / V) / omega.
- **Magic.** One session draws ten scratch copies of the unit with draw_mim_unit from cells/sky130/mim.tcl and writes each as GDS. Seven give the met4 over the MiM a centred square of 12 to 50 um, the last being the unit as drawn. Two repeat the 30 and 50 um squares without the capm and its contacts, and one is the drawn unit without the pickup strip's met4 and via3. A second session reads and extracts each with the settings signoff uses (`extract do local`, no resistance, `ext2spice cthresh 0`, the nominal extract style). The copy at 50 um is the unit as drawn and reproduces signoff's figure, and the script refuses a stale netlist that does not.

Tools were Magic 8.3.629 and ngspice-45 with the installed sky130A kit. What silicon does with the capm was reasoned, not simulated. We ran no field solver.

## Extraction

| element | nets | value |
|---|---|---|
| X0, sky130_fd_pr__cap_mim_m3_1 | TOP, BOT | w = 50, l = 50 |
| Cw0 | BOT, TOP | 220.1 fF |
| Cw1 | BOT, untied_substrate | 43.77 fF |
| Cw2 | TOP, untied_substrate | 5.208 fF |

Rsubstrate ties untied_substrate to ground (VSS in the block). Cw1 is met3 over the substrate and is real. It loads the bottom plate's net, not the capacitance between the plates.

## The device

The card that ngspice loads, both through the project's corner header and through the kit's sky130.lib.spice, is the `.subckt sky130_fd_pr__cap_mim_m3_1` of combined/continuous/models_capacitors.spice. It has no perimeter term:

    wc = w + sw_cap_mim_dw * 1e6,  lc = l + sw_cap_mim_dw * 1e6,  C = sw_cap_mim_ca * wc * lc

The mismatch factor is off (MC_MM_SWITCH = 0). The bias is added once to each dimension, half at each edge. The kit's legacy card, the `.subckt` of libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice, is not loaded by sky130.lib.spice or by our header. It splits area and perimeter:

    wc = w + m3_dw + tol_m3,  C = camimc * wc * lc + cpmimc * 2 (wc + lc)

| corner | sw_cap_mim_ca | sw_cap_mim_dw | camimc | cpmimc | tol_m3 |
|---|---|---|---|---|---|
| low | 1.78 fF/um2 | 0.055 um | 1.778 fF/um2 | 0.03 fF/um | 0.0455 um |
| typical | 2.00 fF/um2 | 0.15 um | 2.00 fF/um2 | 0.19 fF/um | 0 |
| high | 2.23 fF/um2 | 0.245 um | 2.231 fF/um2 | 0.35 fF/um | -0.0455 um |

sw_cap_mim_ca and sw_cap_mim_dw come from combined/continuous/parameters_cap_low.spice, parameters_cap_nom.spice and parameters_cap_high.spice, each written as a base plus corner_factor times a step (corner_factor = 1, statistics off). camimc and cpmimc come from combined/rescap/res_X__cap_X__lin.spice and tol_m3 from combined/rescap/res_X__cap_X.spice, with X low, typical or high. m3_dw is -0.025 um (combined/continuous/models_resistors.spice). The legacy card's width bias follows the met3 resistor tolerance, not the capacitor corner.

| corner | extraction | card by hand | ngspice, device | legacy card by hand | ngspice, whole cell |
|---|---|---|---|---|---|
| low | w = l = 50 | 4.4598 pF | 4.4598 pF | 4.4546 pF | 4.6851 pF |
| typical | w = l = 50 | 5.0300 pF | 5.0300 pF | 5.0330 pF | 5.2554 pF |
| high | w = l = 50 | 5.6298 pF | 5.6298 pF | 5.6317 pF | 5.8551 pF |

ngspice matches the hand figure to under 1 ppm at every corner, and the legacy card lies within 0.12 % of it. The whole cell adds 225.31 fF at every corner, which is Cw0 and Cw2 with the substrate grounded. With one bias of 0.15 um at every corner, the sizer's unit sits 0.38 % above the card at the low corner and 0.38 % below it at the high corner. kits/sky130.toml, as read for this run, gives each corner the card's own bias, and the sizer's figure matches the card.

## The met4-over-met3 term

Magic's nominal coefficients (the kit's Magic technology file, extract section) are 84.03 aF/um2 for met4 over met3 (defaultoverlap), 70.52 aF/um for the fringe of a met4 edge onto met3 (defaultsideoverlap) and 94.0 for met4 sidewalls. The same file puts met3 from 2.7861 um with 0.845 um thickness (top at 3.6311 um) and met4 from 4.0211 um, a gap of 0.39 um. A parallel plate in oxide of er = 3.9 across that gap gives 88.54 aF/um2, or 221.4 fF over the unit. Magic's 84.03 amounts to er = 3.70. The installed kit states no dielectric constant, so 3.9 is our assumption. As a coefficient for plain met4 over met3, Magic's figure is sound.

| met4 square over the MiM | met4 area | TOP to BOT, with capm | without capm and its contacts |
|---|---|---|---|
| 12 um | 144 um2 | 15.3 fF | |
| 16 um | 256 um2 | 25.8 fF | |
| 20 um | 400 um2 | 39.0 fF | |
| 25 um | 625 um2 | 59.2 fF | |
| 30 um | 900 um2 | 83.7 fF | 83.7 fF |
| 40 um | 1600 um2 | 145.5 fF | |
| 50 um, as drawn | 2500 um2 | 220.1 fF | 220.1 fF |

A fit over the squares of 12 to 30 um, whose edges lie beyond Magic's 8 um side halo from the pickup strip, gives 84.03 aF/um2 of met4 area plus 67.18 aF/um of met4 edge, with residuals under 0.04 aF. The term is therefore Magic's met4-over-met3 overlap on the met4 area plus a fringe along its edge. Taking out the capm and its contacts changes it by nothing. The technology file explains this. Its planeorder lines put the capm types (plane cap1) at 12, above metal5, while metal3 is 6 and metal4 is 7, with a note that the MiM layers were put out of order on purpose. Magic never finds the capm between the two metals.

At full size the term splits into 210.075 fF of area (84.03 aF/um2 on 2500 um2), 2.31 fF that leaves with the pickup strip's met4, and 7.71 fF of plate edge. The edge part comes to less per um than the sweep's 67.18 aF/um because the met3 reaches only 0.5 um past the plate on three sides, so Magic finds less met3 to fringe onto.

In silicon the capm is the top plate. It sits on met3 (met3 must enclose it by 0.14 um, rule capm.3) over the whole 50 um square, and met4 reaches it through via3, which is how Magic writes the mimcapc contact to GDS. Over the MiM, met3 faces the capm across the MiM dielectric, and that is the device the card counts. The met4 above faces only the capm, on its own net. No field runs from the met4 plate to met3 through that area, so the 84.03 aF/um2 term does not exist there. At the edge, met4 and capm end together. The field from that edge to the met3 margin is of the kind that the card's width bias fits (30.0 fF at the typical corner) and the legacy card's perimeter term holds (38.0 fF). We cannot tell how much of Magic's 7.7 fF the card already holds. The strip's 2.3 fF is real coupling between TOP and BOT in met4, outside any card. On the Magic side the same reading appears in the IHP Open PDK pull request "Corrects the MiM cap layers for parasitic extraction". It treats the MiM layer as the top plate joined to the metal above and gives it a plane of its own. We read that thread and ran nothing of it.

| estimate | per unit | per um2 of MiM |
|---|---|---|
| signoff's extraction | 220.1 fF | 88.04 aF/um2 |
| Magic's overlap on the met4 area | 210.1 fF | 84.03 aF/um2 |
| parallel plate, met4 over met3, no capm, er = 3.9 | 221.4 fF | 88.54 aF/um2 |
| silicon with the capm between, area part (reasoned) | 0 | 0 |
| silicon, plate edge and pickup strip (upper bound) | 10.0 fF | 4.01 aF/um2 |

## Decision

The term's area part is an extraction error, not a capacitance of the silicon. The strongest evidence is that it follows the met4 area at exactly Magic's met4-over-met3 coefficient and does not move when the capm is taken out. An extractor that saw the top plate would drop the area part altogether. Left in, it reads 4.9 % of the unit at the low capacitor corner, 4.38 % at typical and 3.91 % at high, close to the whole c_err budget at low.

The project's own figure leaves it out. A unit is the card's device at its corner, from the table above, plus at most 10.0 fF for the plate edge and the pickup strip, which is 0.20 % at typical. The sizer may carry that 10.0 fF, with this study as its source, or leave it out, and either way it stays far inside the row's budget. A check on an extracted netlist takes the TOP to BOT capacitance less 84.03 aF/um2 times the met4 area over each MiM. For the unit as drawn that is 4.18 % of the device at typical. In the N = 4 instance the bottom plates and the substrate are both VSS, so each unit's Cw0 and Cw2 both land between a top plate and VSS there.
