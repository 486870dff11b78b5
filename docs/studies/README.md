# Studies

Short studies behind the design. The first two run the bias-flip front end with ideal switches: where the triboelectric power maximum lies when the flying capacitors carry charge between two unequal flips, and what an unloaded storage capacitor does in bias-flip mode and what the V_REC,max rule changes. The SG13G2 ones settle how that kit's flying capacitors can be built at all (sg13g2_capacitors.md, which has a note of its own), the diode drop behind its V_REC,max, and which of the kit's devices serve as the rectifier's upper diodes (sg13g2_rectifier.md, also with a note of its own). The SKY130 MiM study (sky130_mim_capacitance.md, also with a note of its own) settles the unit's capacitance per corner and finds Magic's met4-over-met3 term inside the MiM to be an extraction error. The SKY130 cut-off study (cutoff_sky130.md, with a note of its own) chooses how the control's comparator senses the end of conduction.

| file | runs with | time on one core |
|---|---|---|
| tribo_flip_steady_state.py | `python3 tribo_flip_steady_state.py` (numpy only) | about 8 s |
| storage_overcharge.sp | `ngspice -b storage_overcharge.sp` | about 4 s |
| sg13g2_capacitors.py | `build/venv/bin/python docs/studies/sg13g2_capacitors.py` after `make leaves-sg13g2` | about 15 s |
| sg13g2_diode_drop.py | `python3 docs/studies/sg13g2_diode_drop.py` | under 1 s |
| sg13g2_rectifier.py | `build/venv/bin/python docs/studies/sg13g2_rectifier.py` after `make build/cells/sg13g2/bf_isolation_test.gds` | about 7 s |
| sky130_mim_capacitance.py | `build/venv/bin/python docs/studies/sky130_mim_capacitance.py` after `make build/extracted/bf_mim_unit.spice` | about 3 s |
| cutoff_sky130.py | `python3 docs/studies/cutoff_sky130.py` after `make leaves-sky130 bigflip_sky130_n4` | about 21 s |

## Triboelectric maximum with steady-state flip efficiencies

The script steps the transducer charge through whole cycles at N = 4, Ck = 180 pF and C_T from 30 to 231 pF (beta = 7.7), with ideal switches and an ideal clamp at +-V_REC (V_D = 0). C_T is charge-defined and follows C_T,min + (C_T,max - C_T,min)(1 + cos 2 pi f t)/2 while the source current is I sin 2 pi f t. The flip from negative to positive V_PT therefore runs at C_T,max and the one from positive to negative at C_T,min. The flying capacitors keep their voltages from one flip to the next. All voltages are in units of the paper's V_OC, defined by Q_SC = C_T,min V_OC, which is twice the Voc of our case files. Power is in units of f C_T,min V_OC^2.

Each V_REC runs 200 cycles from empty capacitors, and the run fails unless the largest change of any flying-capacitor voltage (in V_OC) and of the harvested charge per cycle (in Q_SC) over the last cycle is below 1e-9. In a trial at four V_REC the change was already below 1e-10 after 50 cycles. The grid runs from 0.05 to 4.0 V_OC in steps of 0.001. Within each half period the clamp margin is monotonic in time, so the clamp at the step ends is exact, and 10 or 400 steps per half period gave the same figures to all printed digits.

Three checks run as asserts. With C_T fixed at 180 pF and at 30 pF, both flips start at V_REC and the settled efficiency must equal N Ck / (Cp + (N + 1) Ck), which is 0.666667 and 0.774194, and each half period must deliver Q_SC - Cp V_REC (1 - eta_F). Above the validity bound V_OC / (beta - 1) the simulated power must equal equation 3 fed with the simulated pair at the same V_REC. The stop at zero V_PT on the wrong side, which the held terminal and its bridge diode would impose, must never act.

The second check holds because in that region V_PT never reaches -V_REC while C_T rises. All charge is harvested in the half period that ends at C_T,min, and the flip at C_T,max starts from (eta_F,P V_REC + V_OC) / beta rather than from V_REC. This is why the two flips see different voltages and settle to such different efficiencies.

| V_REC / V_OC | eta_F,P | eta_F,N | P / (f C_T,min V_OC^2) |
|---|---|---|---|
| 0.5 | 0.327 | 0.795 | 0.712 |
| 1.0 | 0.259 | 0.973 | 1.225 |
| 1.5 | 0.236 | 1.127 | 1.539 |
| 2.0 | 0.225 | 1.260 | 1.653 |
| 2.5 | 0.218 | 1.376 | 1.567 |
| 3.0 | 0.214 | 1.479 | 1.282 |
| 3.5 | 0.210 | 1.571 | 0.798 |

| maximum | V_REC / V_OC | peak P | simulated P at that V_REC |
|---|---|---|---|
| simulated | 2.036 | 1.653 | 1.653 |
| equation 3, pair 0.224 / 1.269 held | 1.585 (-22.1 %) | 1.798 (+8.8 %) | 1.572 (-4.9 %) |
| equation 3, pair 0.667 / 0.667 held | 1.500 (-26.3 %) | 1.250 (-24.4 %) | 1.539 (-6.9 %) |

The claim holds. The maximum lies at 2.04 V_OC with eta_F,P = 0.224 and eta_F,N = 1.269. Equation 3 with that pair held constant puts it at 1.59 V_OC, 22 % low, and with 0.667 for both at 1.50 V_OC, where it predicts a peak power 24 % below the simulated one. Running the circuit at either of those V_REC costs only 5 to 7 % of the true maximum, because the curve is flat near its top. A check that puts the maximum's V_REC within 10 % of equation 3 fed with one simulated pair would miss by 22 % here even with the pair taken at the maximum, so the model needs efficiencies that depend on V_REC.

## Unloaded storage capacitor

The deck drives piezo_180p (Cp = 180 pF, f = 150 Hz, I = 339.3 nA) into four 180 pF flying capacitors through ngspice `sw` switches (100 ohm on, 1e12 ohm off). The phases follow the 9-slot sequence on the source's zero crossings with 2.0 us slots, and the low terminal is held by its ground switch between flips. VREC carries 2 nF with no load, starting at 3.0 V, and the bank starts at the steady state of a flip from 3.5 V. Two copies share the phases in one transient of 80 periods. Xflip flips throughout. Xrule has a behavioural source that holds every switch open once its V_REC exceeds 3.5 V, which leaves the passive bridge.

The bridge is a plain diode with the kit's forward law for sky130_fd_pr__diode_pw2nd_05v5 at 50 um2 and 30 um perimeter (IS = 1.555e-13 A from js and jsw, N = 1.2928), about 0.48 V at 300 nA. The kit's own subcircuit at the same size left millivolt noise on the terminals of this deck, and the transient was still at 133 us after ten minutes, so we stopped it and used the plain diode.

| figure | value | meaning |
|---|---|---|
| periods | 80 | |
| vrec_end_flip | 11.45 V | V_REC after 80 periods of bias-flip mode |
| climb_last_period | 7.8 mV | still rising in the last period |
| q_half_pc | 430 pC | charge of the half period in which V_REC passes 3.5 V |
| vd_end | 0.41 V | high terminal over V_REC at the end of the last half period |
| vrec_end_rule | 3.67 V | V_REC of the copy with the rule |
| rule_terminal_peak | 3.92 V | highest terminal of that copy in the last period |

By the plan's bias-flip equation each half period delivers Cp (2 Voc - (V_REC + k V_D)(1 - eta_F)). With k = 1, V_D = 0.5 V, V_REC = 3.5 V and eta_F = 2/3 this is 180 pF (4.0 V - 4.0 V / 3) = 480 pC, or 144 nA at 300 half periods per second. Delivery stops only when (V_REC + V_D)(1 - eta_F) = 2 Voc, at V_REC + V_D = 12 V. The deck's 430 pC is lower because the small storage capacitor rises by about 0.2 V per half period, so the flying capacitors lag and eta_F near 3.5 V reads 0.63 to 0.64. Near 10.6 V it reads 0.66, and V_REC + V_D reaches 11.86 V after 80 periods, still rising. The claim holds. Nothing in the block stops the charging before the terminals pass VDD_HV and the MiM rating, which in silicon would forward-bias the PMOS drains into VDD_HV.

With the rule the charging stops, but V_REC does not fall to the FBR open-circuit value of Voc - 2 V_D, about 1.1 V. That value is what the passive bridge charges an empty capacitor to, not a limit that pulls a charged one down. Without a load V_REC stays where the rule left it. It reaches 3.65 V, because the bridge keeps conducting through two drops for the rest of the half period in which the rule acts. It then creeps up by 25 mV over the remaining 78 periods through the diode's soft knee, as the peaks of V_PT touch V_REC + 2 V_D, and ends at 3.67 V. With a storage capacitor of a microfarad or more the overshoot would be under a millivolt. The terminals stay below 4 V, inside VDD_HV,min.

## SG13G2 diode drop

V_REC,max is VDD_HV,min less the rectifier diode's drop at -40 C and a 0.2 V margin, rounded down to 0.1 V (kits/sg13g2.toml). The SG13G2 rectifier cell is not drawn yet, so the script runs the kit's typical dantenna model at the 10 um side that the kit file gives both rectifier diodes, over the rectifier's current range at -40, 27 and 85 C.

| current | -40 C | 27 C | 85 C |
|---|---|---|---|
| 100 nA | 0.725 V | 0.581 V | 0.452 V |
| 339.3 nA | 0.751 V | 0.615 V | 0.492 V |
| 1000 nA | 0.777 V | 0.648 V | 0.531 V |

The cold drop stays under 0.8 V up to 1 uA, so V_REC,max = 3.0 - 0.8 - 0.2 = 2.0 V as planned. The drops at the piezo case's 339.3 nA peak give the kit file's typical drop (0.62 V) and hot drop (0.49 V). pytest `test_sg13g2_diode_drops_behind_the_kit_file` reruns the script and checks the kit file against it. Once bf_fbr is drawn for SG13G2, its extracted diodes take this place, as on SKY130.
