# The bf_switch cell on SKY130

This note characterises the switch cell from ngspice runs on its extracted netlist: on-resistance,
gate-drive energy, off-state leakage and the level shifter, and it records the trial that sized
the gate drivers. The block uses 2N + 2 of these cells, and two of them touch the top plate of
each flying capacitor (SP_k and SN_k).

## The cell

bf_switch is a transmission gate from A to B with its own level-shifted drive. PHI is active
high and swings from VSS to VDD_LV. An inverter on VDD_LV makes PHIB, a cross-coupled level
shifter turns PHI and PHIB into Q and QB on VDD_HV, and two driver inverters make the gates: GN
from QB and GP from Q. With PHI high, GN sits at VDD_HV and GP at VSS, so the switch is closed.
With PHI low the pass NMOS gate is at VSS and the pass PMOS gate at VDD_HV.

| port | direction | domain | meaning |
|---|---|---|---|
| A, B | inout | analog | pass terminals |
| PHI | input | LV | closes the switch when high |
| VDD_HV | supply | HV | level shifter, gate drivers, pass PMOS well |
| VDD_LV | supply | LV | input inverter |
| VSS | supply | | ground, NMOS bulk and substrate |

All devices are sky130_fd_pr__nfet_g5v0d10v5 and pfet_g5v0d10v5. The sizes come from the kit
file, section switch, and the drawing and the schematic both read them from there.

| devices | type | width (um) | length (um) | supply or bulk |
|---|---|---|---|---|
| pass NMOS, gate GN | nfet | 2 fingers of 5 | 0.5 | bulk on VSS |
| pass PMOS, gate GP | pfet | 4 fingers of 5 | 0.5 | bulk on VDD_HV |
| input inverter | nfet, pfet | 1, 2 | 0.5 | VDD_LV |
| level-shifter pull-downs, gates PHI and PHIB | nfet | 4 each | 0.5 | VSS |
| level-shifter cross-coupled pull-ups | pfet | 0.5 each | 1.0 | VDD_HV |
| GN and GP drivers | nfet, pfet | 0.42 each | 0.5 | VDD_HV |

## How the figures were made

Every figure of the cell below comes from one command, run from the repository root on
2026-12-21 after `make all` and `signoff extract signoff/bigflip_sky130_n4.toml bf_switch`, with
the drivers at 0.42 um:

```
python3 benches/switch/characterise.py build/extracted/bf_switch.spice --jobs 3
```

The runner copies a deck from benches/switch/ into build/switch_char/RUN/ for each run, adds the
model line for the corner, the netlist and the parameters, and runs ngspice in batch mode with
one thread. The corners come from the locked limits of bigflip_sky130_n4 and V_REC,max and the
hot diode drop from the kit file. None of the sixteen runs printed a warning or an error. The
section Driver sizes names the runs of its trial separately.

| run | deck | corner | process | VDD_HV | VDD_LV | temperature | CPU |
|---|---|---|---|---|---|---|---|
| ron_tt | ron.sp | tt | tt | 5.0 V | 1.8 V | 27 C | 9.0 s |
| ron_ss_hot | ron.sp | ss_hot | ss | 4.5 V | 1.62 V | 85 C | 8.5 s |
| ron_ff_cold | ron.sp | ff_cold | ff | 5.5 V | 1.98 V | -40 C | 10.6 s |
| ron_sf_cold | ron.sp | sf_cold | sf | 5.5 V | 1.62 V | -40 C | 8.0 s |
| energy_tt | energy.sp | tt | tt | 5.0 V | 1.8 V | 27 C | 12.3 s |
| energy_ss_hot | energy.sp | ss_hot | ss | 4.5 V | 1.62 V | 85 C | 14.5 s |
| energy_ff_cold | energy.sp | ff_cold | ff | 5.5 V | 1.98 V | -40 C | 12.4 s |
| energy_sf_cold | energy.sp | sf_cold | sf | 5.5 V | 1.62 V | -40 C | 13.2 s |
| leak_tt_hot | leak.sp | tt at 85 C | tt | 5.0 V | 1.8 V | 85 C | 10.2 s |
| leak_ss_hot | leak.sp | ss_hot | ss | 4.5 V | 1.62 V | 85 C | 8.9 s |
| leak_ff_hot | leak.sp | ff at 85 C | ff | 5.5 V | 1.98 V | 85 C | 9.6 s |
| leak_sf_hot | leak.sp | sf at 85 C | sf | 5.5 V | 1.62 V | 85 C | 8.6 s |
| shift_tt | shift.sp | tt | tt | 5.0 V | 1.8 V | 27 C | 11.1 s |
| shift_ss_hot | shift.sp | ss_hot | ss | 4.5 V | 1.62 V | 85 C | 12.1 s |
| shift_ff_cold | shift.sp | ff_cold | ff | 5.5 V | 1.98 V | -40 C | 10.6 s |
| shift_sf_cold | shift.sp | sf_cold | sf | 5.5 V | 1.62 V | -40 C | 12.6 s |

Most of each run's time goes into loading the models. The whole set takes about 170 s of CPU,
three runs side by side. The extracted wiring capacitance is the same at every corner.

The R_on and leakage figures below came out the same to the last digit as in the run of
2026-12-20 on the cell with 2 and 4 um drivers, since the drivers sit outside both paths.

## On-resistance

PHI is held at VDD_LV, B is swept from 0 to V_REC,max (3.5 V) in 0.05 V steps, and A sits 10 mV
above B. In the same run a lone finger of each pass device, with its gate and bulk as in the
closed cell, is swept alongside and scaled by its finger count to show which device carries the
current.

Runs ron_tt and ron_ss_hot, deck benches/switch/ron.sp, corners tt and ss_hot, 2026-12-21,
`python3 benches/switch/characterise.py build/extracted/bf_switch.spice --jobs 3`. Resistances in
ohm.

| V_B (V) | tt switch | tt NMOS alone | tt PMOS alone | ss_hot switch | ss_hot NMOS alone | ss_hot PMOS alone |
|---|---|---|---|---|---|---|
| 0.00 | 173.3 | 173.3 | 499 M | 222.4 | 222.4 | 554 M |
| 0.25 | 179.4 | 179.4 | 525 M | 233.4 | 233.4 | 587 M |
| 0.50 | 186.1 | 186.1 | 554 M | 245.9 | 245.8 | 623 M |
| 0.75 | 193.7 | 193.7 | 587 M | 260.5 | 260.5 | 665 M |
| 1.00 | 202.5 | 202.5 | 622 M | 278.2 | 278.2 | 469 M |
| 1.25 | 213.0 | 213.0 | 51 M | 300.3 | 300.3 | 1.6 M |
| 1.50 | 224.6 | 225.7 | 45.8 k | 319.9 | 328.8 | 11.8 k |
| 1.75 | 223.1 | 241.8 | 2.89 k | 319.5 | 367.3 | 2.46 k |
| 2.00 | 219.2 | 262.8 | 1.32 k | 323.0 | 422.2 | 1.37 k |
| 2.25 | 219.1 | 291.3 | 884 | 334.0 | 507.4 | 977 |
| 2.50 | 223.2 | 332.5 | 679 | 354.8 | 657.8 | 770 |
| 2.75 | 232.4 | 397.5 | 560 | 390.6 | 994.5 | 643 |
| 3.00 | 249.0 | 515.4 | 482 | 451.3 | 2.38 k | 557 |
| 3.25 | 277.4 | 794 | 426 | 490.0 | 54.7 k | 494 |
| 3.50 | 327.7 | 2.20 k | 385 | 446.7 | 8.39 M | 447 |

| corner | largest R_on | at V_B | NMOS alone at 0 V |
|---|---|---|---|
| tt | 327.7 ohm | 3.50 V | 173.3 ohm |
| ss_hot | 494.0 ohm | 3.20 V | 222.4 ohm |
| ff_cold | 168.7 ohm | 3.50 V | 135.0 ohm |
| sf_cold | 176.3 ohm | 3.50 V | 135.8 ohm |

The runs ron_ff_cold and ron_sf_cold use the same deck, and their full tables are in the
runner's output. At every corner the runner also requires GN within 10 mV of VDD_HV and GP
within 10 mV of VSS with PHI high. The section Level shifter covers its switching.

Up to about 1.25 V the NMOS alone carries the current. At ss_hot the NMOS alone reaches 1 kohm
near 2.75 V and is off at 3.5 V, where the PMOS carries all of it, so the largest R_on lies
where the NMOS has faded and the PMOS is still weak. The extracted netlist holds wiring
capacitance but no wiring resistance, so the switch R_on at 0 V equals the lone-NMOS figure to
0.1 ohm.

The architecture's first estimate (bigflip architecture, section Leaf cells) asked for R_on
under 925 ohm at ss_hot with about 10 um of NMOS. The drawn cell stays at or below 494 ohm over
the whole range, about half of that. The PMOS is what makes this hold at the top of the range:
10 um of NMOS alone would cross 925 ohm near 2.7 V at ss_hot.

## Gate-drive energy

A and B are held at 1.75 V (half of V_REC,max). PHI rises at 50 ns and falls at 300 ns with
1 ns edges. Each supply's energy is integrated separately over a 250 ns window around each edge,
quiescent current included. The runner also integrates the drain current of the pull-up and
pull-down on each of the four nodes switched between VSS and VDD_HV (GN, GP, Q and QB, found in
the extracted netlist) and splits the VDD_HV charge into the part that charges those nodes and
the crowbar part that flows through a pull-up and pull-down that are on together.

Runs energy_tt, energy_ss_hot, energy_ff_cold and energy_sf_cold, deck
benches/switch/energy.sp, the four corners of the limits, 2026-12-21,
`python3 benches/switch/characterise.py build/extracted/bf_switch.spice --jobs 3`.

| figure | tt | ss_hot | ff_cold | sf_cold |
|---|---|---|---|---|
| VDD_HV, PHI rising | 1.557 pJ | 1.228 pJ | 1.963 pJ | 1.922 pJ |
| VDD_HV, PHI falling | 1.410 pJ | 1.162 pJ | 1.688 pJ | 1.802 pJ |
| VDD_LV, PHI rising | -3.6 fJ | -1.9 fJ | -5.7 fJ | -1.0 fJ |
| VDD_LV, PHI falling | 66.0 fJ | 53.3 fJ | 80.2 fJ | 54.5 fJ |
| VDD_HV quiescent current, PHI low and high | 63.4 pA, 63.4 pA | 158.9 pA, 158.9 pA | 59.7 pA, 59.6 pA | 58.5 pA, 58.5 pA |
| VDD_LV quiescent current, PHI low and high | 4.4 pA, 1.8 pA | 21.7 pA, 1.8 pA | 2.0 pA, 2.0 pA | 1.8 pA, 1.6 pA |

The split of the VDD_HV charge is given at tt and ss_hot, where the metered drain currents
account for the supply charge to within 2 %. On the cell with 2 and 4 um drivers they accounted
for only 81 and 87 % at the cold corners, which we have not traced, so the runner gives those
corners' supply energy alone.

| figure | tt | ss_hot |
|---|---|---|
| VDD_HV per cycle, charging the switched nodes | 2.167 pJ | 1.758 pJ |
| VDD_HV per cycle, crowbar | 0.826 pJ | 0.659 pJ |
| metered charge over supply charge | 1.008 | 1.012 |

The same runs print the charge of every metered device, and we split both parts by node. Per
cycle at tt, in pJ:

| node | charging | crowbar |
|---|---|---|
| GN | 0.549 | 0.068 |
| GP | 0.609 | 0.056 |
| Q | 0.477 | 0.386 |
| QB | 0.531 | 0.316 |

Crowbar current is now 28 % of the VDD_HV energy, and most of it flows in the level shifter.
There a pull-up stays on until the opposite output has risen far enough to turn it off, and that
output is charged by an equal pull-up, so the crowbar charge on Q and QB follows their
capacitance more than the pull-ups' size. The drivers of minimum width conduct only about
0.12 pJ from rail to rail. The VDD_LV energy on the rising edge is negative because the rising
PHI couples charge back into VDD_LV. Quiescent current adds under 2 fJ over a 2 us phase slot.

At N = 4 one flip closes and opens eight phase switches and toggles each ground switch once,
about nine full cycles, or about 27 pJ at tt, 22 pJ at ss_hot, 34 pJ at ff_cold and 34 pJ at
sf_cold. This is arithmetic on the figures above. The flip bench measures 28.3, 23.1, 34.9 and
35.2 pJ on the extracted instance (section Driver sizes), under the e_drv limit of 200 pJ at
every corner and near the 25 pJ of the first estimate in the architecture's section Leaf cells.

## Level shifter

A and B are held at 1.75 V, and PHI rises at 50 ns and falls at 300 ns with 1 ns edges. The
runner measures the delay from PHI crossing half VDD_LV to GN and GP crossing half VDD_HV, and
reads every output of the level shifter and the drivers 240 ns after each edge. It fails a run
whose output misses its rail by more than 10 mV or whose delay exceeds 20 ns, a tenth of the
0.2 us gap between phases. Beside the cell, one pull-down with its gate at VDD_LV and one
pull-up fully on, each alone with its drain held at half VDD_HV, give the currents of the
contest that the latch has to win.

Runs shift_tt, shift_ss_hot, shift_ff_cold and shift_sf_cold, deck benches/switch/shift.sp, the
four corners of the limits, 2026-12-21,
`python3 benches/switch/characterise.py build/extracted/bf_switch.spice --jobs 3`.

| run | GN rise | GP fall | GN fall | GP rise | pull-down | pull-up | ratio |
|---|---|---|---|---|---|---|---|
| shift_tt | 0.78 ns | 1.39 ns | 1.98 ns | 1.41 ns | 438.4 uA | 82.0 uA | 5.35 |
| shift_ss_hot | 1.01 ns | 1.88 ns | 2.74 ns | 1.95 ns | 270.1 uA | 53.5 uA | 5.05 |
| shift_ff_cold | 0.62 ns | 1.03 ns | 1.46 ns | 1.06 ns | 662.9 uA | 127.4 uA | 5.21 |
| shift_sf_cold | 0.78 ns | 1.21 ns | 2.34 ns | 1.93 ns | 449.1 uA | 111.8 uA | 4.02 |

Every output reaches its rail within 0.002 mV at all four corners. The worst case of the limits
is sf_cold, with weak pull-downs driven from 1.62 V against fast pull-ups on 5.5 V. There a
pull-down still sinks four times what the pull-up it fights can source, and the slowest output,
GN falling, crosses mid-supply 2.34 ns after PHI. The largest delay of all, 2.74 ns at ss_hot,
uses 1.4 % of the gap.

## Driver sizes

The drivers were first drawn at 2 um (NMOS) and 4 um (PMOS). Each flip of the N = 8 instance
has 17 phase slots against 9 at N = 4, so at those sizes its driver energy reached 163.1 pJ at
sf_cold against the e_drv row's 200 pJ. The GN and GP drivers conducted most of the crowbar
current, 1.265 and 1.271 pJ per cycle in set A's run energy_tt below, because their inputs Q
and QB move slowly through the level shifter's narrow pull-ups. Their loads are only the pass gates, which swing in a few
nanoseconds against slots of a few hundred, so we tried drivers of the kit's minimum width, and
two level shifters with smaller pull-downs, whose drains load Q and QB. The pass devices stayed
as they are.

| set | input inverter, NMOS and PMOS | shifter pull-downs | shifter pull-ups, W by L | drivers, NMOS and PMOS |
|---|---|---|---|---|
| A (first drawn) | 1, 2 um | 4 um | 0.5 by 1.0 um | 2, 4 um |
| B (chosen) | 1, 2 um | 4 um | 0.5 by 1.0 um | 0.42, 0.42 um |
| C | 1, 2 um | 2 um | 0.5 by 1.0 um | 0.42, 0.42 um |
| D | 1, 2 um | 2 um | 0.42 by 1.5 um | 0.42, 0.42 um |

For each set we wrote its sizes into kits/sky130.toml, ran `make bigflip_sky130_n4
build/extracted/bf_switch.spice build/extracted/bigflip_sky130_n4.spice`, and ran the benches on
copies of the two extracted netlists, on 2026-12-21: `python3 benches/switch/characterise.py
bf_switch.spice --jobs 3` and `python3 benches/flip.py --cell bigflip_sky130_n4 --corner CORNER
--netlist bigflip_sky130_n4.spice` at each corner of signoff/bigflip_sky130_n4.limits.toml. Set B's
copies equal the netlists of the section How the figures were made byte for byte, and its cell
figures are the ones given above.

| figure | A | B | C | D |
|---|---|---|---|---|
| VDD_HV per cycle at tt | 6.589 pJ | 2.967 pJ | 2.998 pJ | 2.951 pJ |
| of which crowbar | 3.431 pJ | 0.826 pJ | 0.900 pJ | 0.835 pJ |
| VDD_LV per cycle at tt | 62.4 fJ | 62.4 fJ | 48.1 fJ | 49.1 fJ |
| VDD_HV per cycle at sf_cold | 9.251 pJ | 3.724 pJ | 3.904 pJ | 3.691 pJ |
| largest R_on at ss_hot | 494.0 ohm | 494.0 ohm | 494.0 ohm | 494.0 ohm |
| slowest shifter output at sf_cold | 2.46 ns | 2.34 ns | 2.45 ns | 2.62 ns |
| pull-down over pull-up at sf_cold | 4.02 | 4.02 | 2.00 | 3.21 |
| e_drv, tt | 61.5 pJ | 28.3 pJ | 28.7 pJ | 28.1 pJ |
| e_drv, ss_hot | 46.3 pJ | 23.1 pJ | 23.4 pJ | 22.8 pJ |
| e_drv, ff_cold | 84.7 pJ | 34.9 pJ | 34.6 pJ | 34.1 pJ |
| e_drv, sf_cold | 86.4 pJ | 35.2 pJ | 36.5 pJ | 35.0 pJ |
| t_seq, ss_hot | 4.03 us | 4.09 us | 4.10 us | 4.03 us |
| eta_f, ss_hot | 0.6808 | 0.6808 | 0.6808 | 0.6808 |

Drivers of minimum width cut the driver energy per flip by 50 to 59 %, and t_seq moves by at
most 0.05 us. The level shifter's sizes then move it by under 4 % either way. Halving the
pull-downs (C) halves the margin at sf_cold, and its crowbar rises from 0.826 to 0.900 pJ per
cycle at tt. Narrowing the pull-ups as well (D) saves at most 0.8 pJ per flip and takes the
margin from 4.02 to 3.21. We kept the level shifter as it was and took set B. The input
inverter draws about 2 % of the cycle's energy from VDD_LV, so we left it too.

Set B's flip bench at N = 4, runs of 2026-12-21 as above:

| corner | eta_f | t_seq | e_drv |
|---|---|---|---|
| tt | 0.6713 | 3.38 us | 28.3 pJ |
| ss_hot | 0.6808 | 4.09 us | 23.1 pJ |
| ff_cold | 0.6592 | 2.93 us | 34.9 pJ |
| sf_cold | 0.6714 | 2.99 us | 35.2 pJ |

We also built the N = 8 instance with set B (`make bigflip_sky130_n8`, then `signoff extract
signoff/bigflip_sky130_n8.toml bigflip_sky130_n8`) and ran its flip bench on 2026-12-21 on a copy
of the extracted netlist with `python3 benches/flip.py --cell bigflip_sky130_n8 --corner CORNER
--limits signoff/bigflip_sky130_n8.limits.toml --netlist bigflip_sky130_n8.spice`. Set A was
extracted and run the same way for comparison.

| set and corner | eta_f | t_seq | e_drv |
|---|---|---|---|
| B, tt | 0.8029 | 6.26 us | 53.2 pJ |
| B, ss_hot | 0.8087 | 7.61 us | 43.5 pJ |
| B, sf_cold | 0.8030 | 5.57 us | 66.3 pJ |
| A, sf_cold | 0.8030 | 5.56 us | 163.1 pJ |

At N = 8 set B needs 7.61 us for the whole sequence at ss_hot, 2.6 times inside the t_seq row of
20 us, and at most 66.3 pJ per flip, a third of the e_drv row. Set A's run at ss_hot stopped in
ngspice with a time step too small near the level shifter of switch SN3 and gave no figure.

## Off-state leakage

PHI is held low and the temperature is 85 C. Three open cells share the supplies. In each, A is
at V_REC,max + V_D = 3.5 V + 0.35 V = 3.85 V (V_D is the kit's hot diode drop), the voltage of a
charged top plate. B is at VSS, at 0.45 V below VSS (the condition of design-review finding R2),
or also at 3.85 V. Currents are into the pin, so a positive current into A drains the capacitor.

Runs leak_tt_hot, leak_ss_hot, leak_ff_hot and leak_sf_hot, deck benches/switch/leak.sp, each
corner of the limits at the leak row's 85 C with its own supplies, 2026-12-21,
`python3 benches/switch/characterise.py build/extracted/bf_switch.spice --jobs 3`.

| run | B at VSS: into A | into B | B at -0.45 V: into A | into B | B at 3.85 V: into A | into B |
|---|---|---|---|---|---|---|
| leak_tt_hot | 0.399 nA | -0.425 nA | 4.28 uA | -4.86 uA | 5.3 pA | 4.0 pA |
| leak_ss_hot | 0.172 nA | -0.182 nA | 2.12 uA | -2.77 uA | 7.3 pA | 6.0 pA |
| leak_ff_hot | 0.950 nA | -1.076 nA | 8.49 uA | -8.95 uA | 3.3 pA | 2.0 pA |
| leak_sf_hot | 2.165 nA | -2.255 nA | 16.53 uA | -16.78 uA | 3.3 pA | 2.0 pA |

sf, with its fast PMOS at the highest VDD_HV, leaks most, more than twice as much as ff. We
have not traced which device carries it. With B below VSS the current out of B exceeds the
current into A by 0.25 to 0.65 uA, which is B's diffusion forward-biased to the substrate. That
part comes from VSS, not from the capacitor.

These figures agree with the design review of the front-end plan, finding R2, which gives
0.39 nA at Vs = 0 and 5.2 uA with the source at -V_D for a 10 um nfet_g5v0d10v5 at 85 C. Our
cell has 10 um of pass NMOS and gives 0.399 nA and 4.28 uA at tt. Finding R11 of the same review
reports 4.4 uA at 85 C for the switch schematic at tt with the source 0.45 V below VSS.

The leak row of the specification allows a flying capacitor to lose 2 % of its charge over a
half period. For 180 pF at 3.85 V that is 0.02 × 180 pF × 3.85 V = 13.9 pC over 3.33 ms, or
4.16 nA. Two switch cells touch the top plate, SP_k and SN_k. In either state of the half period
one of them has the full 3.85 V across it (its far side is the low terminal held at VSS), and
the other has 3.85 V on both pins. The top plate therefore loses I_A(B at VSS) + I_A(B at
3.85 V).

| corner | top-plate leakage | share of 4.16 nA | charge lost per half period |
|---|---|---|---|
| tt at 85 C | 0.404 nA | 10 % | 0.19 % |
| ss_hot | 0.179 nA | 4 % | 0.09 % |
| ff at 85 C, 5.5 V | 0.954 nA | 23 % | 0.46 % |
| sf at 85 C, 5.5 V | 2.168 nA | 52 % | 1.04 % |

The worst corner, sf, uses half of the leak row's budget. The leak bench on the extracted
instance, with its wiring and every other device, loses 0.985 % at sf (docs/bigflip_sky130_n4.md).
With the low terminal at -0.45 V the same capacitor would lose 4.28 uA at tt and 16.5 uA at sf,
a thousand to four thousand times the budget, and would be empty after 162 us and 42 us. This is
why the low terminal must stay at VSS through its ground switch for the whole half period.

## Hand comparisons

Both comparisons are made once, at tt, and the runner fails when a ratio leaves its band. Each
band is narrower than a factor of 2, so an error of 2 in either direction cannot stay inside it.

### On-resistance at 0 V

The square-law estimate for the pass NMOS is R = L / (k' W (Vgs - Vt)) per finger, divided by
the two fingers. Vt is taken from ngspice's operating-point output ([vth]) of the lone NMOS
finger at the 0 V bias point of run ron_tt, together with the effective length and width.
k' = u0 Cox, with u0 from the model card after the card's length and width binning and
Cox = eps_ox / tox from the card's tox.

| quantity | value |
|---|---|
| Vgs (GN at VDD_HV) | 5.00 V |
| Vt | 0.836 V |
| Vgs - Vt | 4.164 V |
| Leff, Weff per finger | 0.347 um, 4.957 um |
| Cox | 2.977 fF/um2 (tox 11.6 nm) |
| u0 | 484 cm2/Vs |
| k' | 144 uA/V2 |
| square law, two fingers | 58.3 ohm |
| simulated R_on at 0 V | 173.3 ohm |
| simulated / square law | 2.97 |
| mobility reduction from the card's ua and ub at Eeff = (Vgs + Vt) / tox | x 1.66 |
| series resistance, rdsw / (1 + prwg (Vgs - Vt)) / Weff plus the contact terms, two fingers | 73.8 ohm |
| hand estimate with both | 170.9 ohm |
| simulated / hand | 1.014, band 0.75 to 1.33 |

The bare square law is three times low, for two reasons that the card states. The vertical
field at 4 V of overdrive on 11.6 nm of oxide cuts the mobility by 1.66, and the drift and
contact regions of this 10 V device add about 74 ohm that does not shrink with gate drive. That
series part is 43 % of R_on at 0 V, so a wider pass NMOS lowers R_on, but a higher gate voltage
would help less than the square law suggests. Using the drawn 0.5 um and 5 um instead of Leff and
Weff would raise the square-law figure by 43 %. The pytest suite runs ron.sp at 0 V on the extracted
netlist and checks this ratio.

### Energy per cycle against C_gate VDD_HV²

Each node switched in the HV domain is charged from VDD_HV once per cycle, so the hand estimate
of the energy of one rising and one falling edge is C_gate VDD_HV². We counted the gates of the
pass devices, of the two driver inverters and of the level shifter's cross-coupled PMOS, each as
Cox W L with drawn sizes plus cgso + cgdo from the card times W. Cox is 2.977 fF/um2 for the
NMOS (tox 11.6 nm) and 2.939 fF/um2 for the PMOS (tox 11.75 nm). The level-shifter NMOS gates
are driven from PHI and PHIB in the LV domain and are left out.

| counted gates | capacitance |
|---|---|
| pass NMOS | 20.39 fF |
| pass PMOS | 37.15 fF |
| driver NMOS | 1.71 fF |
| driver PMOS | 1.56 fF |
| level-shifter PMOS | 3.33 fF |
| C_gate | 64.15 fF |
| C_gate VDD_HV² | 1.604 pJ |
| simulated VDD_HV energy, rise plus fall | 2.968 pJ, ratio 1.85 |
| simulated part that charges the switched nodes | 2.167 pJ, ratio 1.35, band 0.8 to 1.55 |

These are the figures of run energy_tt, with ron_tt for the cards. The total is 1.85 times the
hand figure because of the crowbar current described above, which no capacitance estimate
contains. The node-charging part is 1.35 times the hand figure (1.30 with the first drivers). The hand
count leaves out about 30 fF of extracted wiring on GN, GP, Q and QB and the drain junctions of
the drivers and the level shifter, and it overstates the pass gates, whose channels held at
1.75 V are inverted over only part of the gate swing.

## What was not measured

- Settling of the cell alone (the flip bench measures t_seq on the instance), and the charge
  that opening the switch injects into a flying capacitor.
- The lowest VDD_LV at which the level shifter still flips. Its margin is given as the ratio of
  the pull-down and pull-up currents instead.
- A hand estimate of the level shifter's slowest stage, as the SG13G2 note makes. In the trial
  run of set B at tt that stage, Q falling to QB rising, took 1.72 times C_QB (VDD_HV / 2) over
  the pull-up's current, outside the band of 0.8 to 1.55 that SG13G2 meets, against 1.42 with
  set A. QB then carries only 14 fF, and the estimate leaves out the time the pull-up takes to
  turn on, so the runner makes this comparison on SG13G2 alone.
- The N = 8 instance at ff_cold, and set A's N = 8 instance at ss_hot (the run that stopped).
- The split of the supply charge at ff_cold and sf_cold.
- Leakage at temperatures other than 85 C, and the energy with A and B at any voltage but 1.75 V.
- Mismatch, R_on at large currents, and the schematic netlist (only the extracted one was run).
- Wiring resistance, which the extraction does not produce.
- The hand comparisons at corners other than tt.
- The crowbar split is good to a few percent only: at tt the metered drain currents account for
  100.8 % of the VDD_HV charge, at ss_hot for 101.2 %.
