# SKY130 cut-off comparator: how to sense the end of conduction

bf_cutoff watches one transducer terminal and raises CUT during each conduction into VREC through the rectifier's upper diode. The fall of CUT starts the flip, which should begin at the zero crossing of the source current, within 150 us either way. We chose to compare the terminal with a replica of the rectifier's upper junction, biased from VDD_HV at the current density of 40 nA in one rectifier diode. A replica of one fiftieth of the junction then draws 0.8 nA. With this threshold an ideal comparator lets CUT fall 8 to 41 us before the crossing at the four locked corners, and its input offset may reach 13 mV either way before a fall leaves the limit or CUT rises in the run without flips.

| file | what | runs with | time on one core |
|---|---|---|---|
| cutoff_sky130.py | every figure below, written to tests/cases/cutoff/study_sky130.json | `python3 docs/studies/cutoff_sky130.py` after `make leaves-sky130` and `make bigflip_sky130_n4` (PDK_ROOT set, ngspice on PATH) | about 21 s, of which ngspice 15 s |
| ../../tests/test_cutoff_study.py | holds this note's figures to the committed result | `build/venv/bin/python -m pytest tests/test_cutoff_study.py` | under 1 s |

The pytest check reads only the committed result and runs in CI. The script is run by hand when the bench, the stand-ins or the kit change, and its result is committed with the note.

## Runs

Every run is the cut-off bench's own fixture (benches/cutoff.py): piezo_180p drives the schematic bf_fbr, VREC is an ideal source, and ideal bench switches stand for the flip 1 ms after each zero crossing. The flip sets the new conducting terminal to eta_F (V_REC + V_D), with eta_F = 0.6667 from the N = 4 sizing report and V_D = 0.47 V, the kit file's typical drop, and holds the other terminal on VSS until the next flip. The four switches are conductances of 10 kohm that ramp on and off over 1 us, because an abrupt switch across a terminal stopped ngspice with "timestep too small" at the flip in the runs of the transistor-level cell at ss_hot. Each corner of the locked limits file gets the bench's four runs: one period at V_REC = 1.0, 2.25 and 3.5 V, and one period at 3.5 V without flips, where VN stays on VSS and VP starts from -0.25 V at its lowest point. The script runs that last one again for three periods to find its steady state.

The comparators are ideal. The replica stand-in in tests/cases/cutoff/ loads nothing at VP, so the fall of any threshold can be read off the same VP waveform. The active diode changes the waveform, so it runs on its own stand-in with a pass switch. DC sweeps of the kit's junction (at the rectifier's 100 um2 and 40 um, and drawn smaller) and of the 5 V devices give the thresholds at each corner. The kit's junction has no process corner and no mismatch model, so its thresholds move with temperature alone. We did not model comparator delay, which adds to the late side.

## The terminal at the crossing

The probe in the architecture's Control section, rerun with the bench's flip, gives the same picture. The heights are the same at all three V_REC to 0.01 mV, so the table gives one.

| corner | temperature | VP above VREC at the crossing | junction current at that height | +0.1 V threshold | VP above VREC without flips, first period | same, steady state |
|---|---|---|---|---|---|---|
| tt | 27 C | 401.6 mV | 35.2 nA | 567 us late | 245.8 mV | 246.0 mV |
| ss_hot | 85 C | 259.1 mV | 38.4 nA | 388 us late | 239.2 mV | 243.9 mV |
| ff_cold | -40 C | 555.1 mV | 31.1 nA | 715 us late | 246.5 mV | 246.5 mV |
| sf_cold | -40 C | 555.1 mV | 31.1 nA | 715 us late | 246.8 mV | 246.8 mV |

The height moves by 296 mV from 85 C to -40 C, but the current it stands for moves only from 31 to 38 nA. Near the crossing the junction stops following the source current, because Cp would have to discharge through it faster than the source allows. What is left in the junction at the crossing is set by Cp, the source's slope and the junction's n Vt, and hardly by its saturation current. This is why a threshold that follows the junction's voltage at a fixed current density tracks the crossing over temperature, where any fixed threshold cannot.

Without flips, VP comes within 239 to 247 mV of conducting. At 85 C that is only 15 mV under the height at the crossing, and it is the bound that a threshold lowered by a negative offset must still clear. The bench's one-period run reads 4.7 mV under the steady state there, so the offsets below are taken against the steady state.

## Replica junction

A threshold at VREC plus the junction's voltage at a given current density. The density is given as the current of one rectifier diode at that density. Errors are negative when CUT falls early. ff_cold and sf_cold give the same junction and the same errors. The offset window is the largest input offset, either way, at which every fall at every corner stays within 150 us and CUT stays low without flips.

| density | error at tt (us) | error at ss_hot (us) | error at -40 C (us) | margin without flips at 85 C | offset window |
|---|---|---|---|---|---|
| 10 nA | +162 | +186 | +132 | -38.4 mV | 0.0 mV |
| 20 nA | +84 | +104 | +60 | -10.8 mV | 0.0 mV |
| 30 nA | +27 | +43 | +5 | 5.3 mV | 5.0 mV |
| 35 nA | +1 | +17 | -19 | 11.4 mV | 11.0 mV |
| 40 nA | -23 | -8 | -41 | 16.8 mV | 13.0 mV |
| 45 nA | -46 | -31 | -63 | 21.5 mV | 10.0 mV |
| 50 nA | -68 | -54 | -84 | 25.7 mV | 7.0 mV |
| 60 nA | -109 | -97 | -124 | 32.9 mV | 2.5 mV |
| 70 nA | -149 | -138 | -163 | 39.1 mV | 0.0 mV |

The errors at the three V_REC agree to under 1 us. 35 nA puts the fall within 1 us of the crossing at tt, but leaves only 11.4 mV between the threshold and VP without flips at 85 C. 40 nA gives the widest window, 13.0 mV, bounded by the early fall at -40 C, while VP without flips stays 16.8 mV under the threshold at 85 C. Within 3 mV of no offset the fall moves by at most 6.9 us per mV. Further out it moves faster on the early side, where the terminal's fall before the crossing is slow, and 13 mV takes the fall at -40 C from -41 us to -148 us. The junction's voltage rises by 60 to 92 mV for each decade of current, so a replica bias 30 % high raises the threshold by 7 to 10 mV.

## Active diode

A pass switch of 100 kohm joins the terminal to VREC while its comparator sees the terminal above VREC, so the comparator sees the source current times the switch resistance, 34 mV at the peak. The switch closes at +0.3 V, which keeps it open without flips, and opens at the turn-off level.

| corner | turn-off at -3 mV | turn-off at 0 | turn-off at +3 mV | pass PMOS at V_REC 1.0 V | pass PMOS at V_REC 3.5 V |
|---|---|---|---|---|---|
| tt | +115 us | +20 us | -75 us | 82.9 kohm um | 6.9 kohm um |
| ss_hot | +115 us | +20 us | -75 us | 82.4 kohm um | 8.5 kohm um |
| ff_cold | +115 us | +20 us | -75 us | 101.1 kohm um | 5.4 kohm um |
| sf_cold | +115 us | +20 us | -75 us | 1850.6 kohm um | 6.1 kohm um |

With an ideal 100 kohm switch the fall comes 20 us late, the lag of Cp through the switch, and moves by 31.7 us per mV of offset, so the window is 4.1 mV. The drop across the switch also raises the charge of a half period at 2.25 V and tt from 422.6 pC to 488.1 pC. The real pass device is a 5 V PMOS with its gate on VSS, and its resistance follows its gate drive. Sized to 100 kohm where it is weakest (18.5 um at L = 0.5 um, sf_cold at V_REC = 1.0 V), it is 289 ohm at ff_cold and 3.5 V. The comparator then sees 0.1 mV at the peak current and its offset weighs 10943 us per mV, which no comparator meets. An active diode would need a regulated gate drive or a sense resistor of its own before it could serve as the cut-off, and we did not pursue it.

## Diode-connected NMOS

A sky130_fd_pr__nfet_g5v0d10v5 of W/L = 1/4 um, gate on drain and body on source in an isolated p-well, biased at 37.8 pA so that its fall meets the crossing at tt.

| corner | threshold | against the height at the crossing | error | rise per decade of current |
|---|---|---|---|---|
| tt | 401.6 mV | -0.0 mV | 0 us | 134 mV |
| ss_hot | 296.1 mV | +37.0 mV | -243 us | 142 mV |
| ff_cold | 548.1 mV | -7.0 mV | +38 us | 109 mV |
| sf_cold | 515.7 mV | -39.4 mV | +164 us | 109 mV |

The NMOS drifts 37 mV too high at 85 C and 39 mV too low at sf_cold, so it misses the limit at two corners before any offset. Its threshold moves with the process corner as well as with temperature, where the junction's moves with temperature alone. Its gentler slope makes it less sensitive to its own bias, which does not help with either drift. It saves bias current, 38 pA against 0.8 nA, but not area at these sizes.

## Supply and area

These are estimates, not simulations. Each scheme gets a comparator tail of 1.0 nA from VDD_HV at 5.0 V on top of its own bias. The input pair for a given offset yield grows as the inverse square of the offset window, so it is given relative to the replica's.

| scheme | own bias | supply power | sensing device | input pair |
|---|---|---|---|---|
| replica junction, 40 nA density | 0.80 nA | 9.0 nW | 2.0 um2 of junction | 1 |
| active diode, 100 kohm | none | 5.0 nW and the pass device's gate and well drive | 9.3 um2 of pass PMOS | 10.1 times |
| diode-connected NMOS | 0.04 nA | 5.2 nW | 4.0 um2 of channel | misses the limit |

The replica junction and the NMOS each need an isolated p-well of their own, since their cathode or source sits on VREC, as the rectifier's upper diodes do.

## Drawing the replica

The stand-in scales the rectifier's junction down fifty times in both area and perimeter, to 2 um2 and 0.8 um, and no drawn junction has that shape. A drawn square keeps the rectifier's ratio of area to perimeter, 2.5 um, only at 10 x 10 um or more. The kit's junction model gives its area and its sidewall currents different temperature laws, so a smaller square, with more sidewall for its area, drifts against the rectifier. We bias each junction so that it matches the rectifier's at 35 nA at tt, and the table gives how far it then sits above the rectifier's at the other corners.

| junction | area | perimeter | bias | drift at 85 C | drift at -40 C |
|---|---|---|---|---|---|
| 1 x 1 um | 1 um2 | 4 um | 0.58 nA | -29.4 mV | +12.0 mV |
| 2 x 2 um | 4 um2 | 8 um | 1.81 nA | -19.3 mV | +6.2 mV |
| 5 x 5 um | 25 um2 | 20 um | 9.39 nA | -6.9 mV | +1.7 mV |
| 10 x 10 um | 100 um2 | 40 um | 35.00 nA | 0.0 mV | 0.0 mV |
| the stand-in, scaled down fifty times | 2 um2 | 0.8 um | 0.70 nA | 0.0 mV | 0.0 mV |

The cell therefore uses a 5 x 5 um junction (area 25, perimeter 20) at about 0.6 nA, and a built-in offset in its comparator pair makes up the difference, as the note bf_cutoff: the SKY130 cut-off comparator describes in its section Design. A 10 x 10 um junction at that current sits only 97 mV above VREC when hot, where ngspice-45 steps the kit diode's junction charge and stops the run.

## Choice

We take the replica junction at the density of 40 nA in a rectifier diode. It is the only scheme that follows the crossing at every corner with an ideal comparator, it leaves 13 mV of offset either way, and it needs about 9 nW of the 20 nW budget at tt. The active diode would harvest more, but as a cut-off sensor its signal shrinks with the pass device's resistance, which moves by a factor of more than 300 over corners and V_REC. The NMOS drifts out of the limit with process and temperature.

The bench's stand-in (tests/cases/cutoff/replica.spice) is this choice, scaled down fifty times. On the bench it gives t_err of 22.7, 7.8 and 41.3 us at tt, ss_hot and the two cold corners, and 9.0 nW at tt.

## The loss of a flip away from the crossing

A flip dt after the crossing loses I w dt^2 / 2 of charge, what the source takes back out of Cp before the flip. At 300 us and tt, V_REC = 2.25 V, that is 14.39 pC, 2.0 % of the half period's 2 Cp Voc, and 0.5 % at the 150 us limit. We compared the charge into VREC over VN's half period with the flip at the crossing and 300 us either side of it.

| flip | at the crossing | loss 300 us late | loss 300 us early |
|---|---|---|---|
| the bench's flip, to eta_F (V_REC + V_D) | 569.0 pC | 11.7 pC | 34.0 pC |
| a charge-sharing flip, to eta_F times V_PT before it | 560.5 pC | 23.5 pC | 29.4 pC |

The formula holds for the bench's flip when it is late. The 2.7 pC it comes short is the charge the junction still passes after the crossing, which a flip at the crossing cuts off. A real flip shares charge, so it starts from the lowered V_PT and the next half period must make up eta_F times the loss as well. It loses (1 + eta_F) I w dt^2 / 2 when late (24.0 pC here) and twice the formula when early (28.8 pC), because the source then first charges Cp the wrong way and the following half period has to undo it. The bench's flip early loses 34.0 pC, 5.2 pC more than the doubled formula, a difference we did not trace. At the 150 us limit a real flip therefore loses 0.8 % late and 1.0 % early, not the 0.5 % that the architecture's Control section gives.

After the crossing the terminal falls by I w t^2 / (2 Cp), 0.888 V/ms^2, against the simulated terminal at tt and V_REC = 2.25 V:

| time after the crossing | I w t^2 / (2 Cp) | simulated |
|---|---|---|
| 250 us | 55.5 mV | 77.1 mV |
| 500 us | 222.1 mV | 240.7 mV |
| 750 us | 499.6 mV | 501.6 mV |

The junction keeps draining Cp into VREC for a few hundred microseconds after the crossing, so the terminal first falls faster than the formula. By 750 us the two agree to 2 mV.
