# Sizing the bank

`bigflip size` turns a kit file and a transducer case into the bank of one instance and the
model's predictions for it. The equations live in the crate bigflip-model, which does no I/O;
the command reads the files, checks them, and writes build/INST/sizing.json with a short table
on the terminal. Every later bench compares its figures with this report.

```
bigflip size --kit sky130 --case tests/cases/piezo_180p.toml --stages 4 [--ck PF]
```

Ck comes from the case file's bank table (180 pF in every case) unless `--ck` sets it. A bad
input stops the command with one line naming the file and the key, and nothing is written.

## The first instance

Run `bigflip size --kit sky130 --case tests/cases/piezo_180p.toml --stages 4` (also `make
sizing`) on this commit:

| quantity | value |
|---|---|
| flying capacitance Ck | 180 pF, 36 units of 5.03 pF, 181.1 pF at typ, 160.6 to 202.7 pF over the MiM corners, each with its own width bias |
| stacking | none: the worst plate sees V_REC,max + V_D(-40 C) = 4.3 V under the 5.0 V rating |
| switch cells | 10 |
| eta_F | 0.667 (0.653 to 0.679 with the realised Ck at the MiM corners) |
| FBR maximum | 30.34 nW at 0.530 V |
| bias-flip maximum | 505.89 nW, bound-limited at V_REC,max = 3.5 V |
| steady state | 0.667, 0.500, 0.333 and 0.167 of V_PT before the flip |
| bank area | 396,756 um2 at the kit's unit pitch of 53.5 by 51.5 um |

The predicted power ratio is therefore about 16.7 against the specification's 3. The bias-flip
maximum is bound-limited at N = 2, 4 and 8 and lies inside only at N = 1 (2.765 V).

## What the model computes

| quantity | how | reference |
|---|---|---|
| flip efficiency | eta_F = N Ck / (Cp + (N + 1) Ck) | SSHC optimization paper, section II-B, equation 15 |
| FBR power, piezo | 4 Cp V_REC f (Voc - V_REC - k V_D), k = 2 | two-mode bias-flip paper, equation 2 |
| bias-flip power, piezo | 2 f Cp V_REC (2 Voc - (V_REC + k V_D)(1 - eta_F)), k = 1, maximum at Voc / (1 - eta_F) - k V_D / 2 | the same paper, equations 7 and 10 |
| bias-flip power, triboelectric | f C_T,min V_REC ((eta_F,P eta_F,N - 1)(V_REC + k V_D) + (eta_F,N + 1) V_OC), k = 1, an error at V_REC <= V_OC / (beta - 1) | charge-boosting rectifier paper, equation 3 |
| triboelectric efficiencies | the settled cycle of charge sharing at each V_REC, flip P at C_T,min from V_REC + k V_D and flip N at C_T,max | |
| source | I = 2 pi f C Voc, half-period charge 2 C Voc, the paper's V_OC = 2 Voc | |
| stacking | m = ceil(V_worst / V_rating) units in series of m Ck each, midpoints at V j / m | charge-boosting rectifier paper, section IV-C |
| steady state | the charge sharing repeated from empty capacitors until no top plate moves by more than 1e-13 of V_PT | |

A maximum above V_REC,max is reported at V_REC,max and flagged as bound-limited. The
triboelectric maximum is found on a grid from the validity bound to V_REC,max, refined by a
golden section search. A best point on the validity bound is an error, because the equation
does not hold there.

V_D is the kit's typical drop, 0.47 V, which benches/fbr/diode_drop.py checks against the
extracted bf_fbr diodes at 27 C. That is the drop at the piezo source's current. The
triboelectric source peaks at 11 nA, where the drop is lower, so each bench passes the drop of
its own diode to the model for its comparison.

Where the kit's unit has metal fingers with a field value beside their extracted capacitance
(SG13G2), sizing.json also gives the realised Ck, eta_F at each capacitor corner and the steady
state at the field value, under names ending in `field`. The sizer counts the units at the
extracted value, which is what signoff simulates, and the field value gives the datasheet's
prediction and the starting state of `make check-fingers`.

## Triboelectric cases

Each case's Voc puts the maximum above the validity bound and below V_REC,max, with room for the
sweep's grid of 0.8 to 1.2 times its V_REC. One Voc cannot also keep the diode drop small against
V_REC at every N, so one and two stages have cases of their own (docs/sweep.md). The same
command gives:

| N | case | Voc | V_REC of the maximum | power | eta_F,P | eta_F,N |
|---|---|---|---|---|---|---|
| 1 | teng_b7_sky130_n1 | 1.2 V | 1.843 V | 11.43 nW | 0.176 | 0.460 |
| 2 | teng_b7_sky130_n2 | 0.8 V | 1.774 V | 8.20 nW | 0.203 | 0.813 |
| 4 | teng_b7_sky130 | 0.4 V | 1.394 V | 3.49 nW | 0.220 | 1.338 |
| 8 | teng_b7_sky130 | 0.4 V | 2.642 V | 7.72 nW | 0.232 | 1.948 |

teng_b7_sg13g2 uses Voc = 0.25 V at every N, with SG13G2's V_REC,max of 2.0 V.

`bigflip power` takes a triboelectric case with `--stages N` (and `--ck` for a realised Ck) in
place of `--eta`, and prints the model's power at one V_REC with a given drop, both efficiencies
of the settled cycle there, |V_PT| before the flip at C_T,max, the top-plate voltages after the
flip at C_T,min, and the maximum. The triboelectric bench starts its runs from these voltages.

## How the figures are checked

| figure | check |
|---|---|
| eta_F | cargo test against 1/3, 1/2, 2/3 and 4/5 at Ck = Cp, and against 4/5 and 8/9 at Ck = 1e6 Cp |
| eta_F and the sequence | tests/ideal_flip.sp, 30 flips with ideal switches: the deck agrees with the formula within 1e-5 for N = 1, 2, 4 and 8 at Ck = Cp and at Ck = 4 Cp (pytest tests/test_ideal_flip.py) |
| steady state | N = 1 and 2 worked out in the comments of cargo test `steady_state_by_hand`, and the deck's top plates after 30 flips |
| piezo power and its maximum | the piezo case at N = 4 worked out in the comment of cargo test `piezo_maxima_by_hand`, and equations 2, 7 and 10 written out at k = 2 |
| triboelectric power | one point worked out in cargo test `triboelectric_power_by_hand`, equation 3 written out at V_D = 0, the settled cycle against the review study's stepped simulation (maximum at 2.036 V_OC, eta 0.224 and 1.269), the `bigflip power` figures against equation 3 with the drop in cargo test `triboelectric_point_is_equation_3_with_the_drop`, and the maximum against ngspice at N = 1, 2, 4 and 8 in the sweep (docs/sweep.md) |
| stacked capacitance, bank area | worked out in cargo tests `stacked_capacitance_by_hand` and `bank_area_by_hand` |
| half-period charge | 2 Cp Voc = 720 pC for the piezo case in cargo test `source_of_the_piezo_case`, and the numerical integral of the source current over a half period |

The deck also runs once with the terminal opposite the active phases left floating, as in the
plan before the design review's finding R1. Its efficiency then stays within 1e-7 of zero, so the deck
would see a sequence without a return path.
