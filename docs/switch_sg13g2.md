# The bf_switch cell on SG13G2

This note sizes the SG13G2 switch cell and characterises it from ngspice runs on its extracted
netlist. It covers on-resistance, gate-drive energy, off-state leakage and the level shifter at
every locked corner, each compared with a hand estimate or a second simulation, and it is the twin of
the note The bf_switch cell on SKY130. The block uses 2N + 2 of these cells, and two of them
touch the top plate of each flying capacitor (SP_k and SN_k).

## The cell

The circuit is the one of the SKY130 cell. bf_switch is a transmission gate from A to B with its
own level-shifted drive. PHI is active high and swings from VSS to VDD_LV. An inverter on VDD_LV
makes PHIB, a cross-coupled level shifter turns PHI and PHIB into Q and QB on VDD_HV, and two
driver inverters make the gates, GN from QB and GP from Q. With PHI high, GN sits at VDD_HV and
GP at VSS, so the switch is closed.

| port | direction | domain | meaning |
|---|---|---|---|
| A, B | inout | analog | pass terminals |
| PHI | input | LV | closes the switch when high |
| VDD_HV | supply | HV | level shifter, gate drivers, pass PMOS well |
| VDD_LV | supply | LV | input inverter |
| VSS | supply | | ground, NMOS bulk and substrate |

All devices are sg13_hv_nmos and sg13_hv_pmos. The sizes live in the switch section of the kit
file, which the drawing and the schematic both read.

| devices | type | width (um) | length (um) | supply or bulk |
|---|---|---|---|---|
| pass NMOS, gate GN | nmos | 2 fingers of 5 | 0.45 | bulk on VSS |
| pass PMOS, gate GP | pmos | 6 fingers of 5 | 0.45 | bulk on VDD_HV |
| input inverter | nmos, pmos | 1, 2 | 0.45 | VDD_LV |
| level-shifter pull-downs, gates PHI and PHIB | nmos | 4 each | 0.45 | VSS |
| level-shifter cross-coupled pull-ups | pmos | 0.5 each | 1.0 | VDD_HV |
| GN and GP drivers | nmos, pmos | 2, 4 each | 0.45 | VDD_HV |

## Sizing

The bigflip architecture (section Leaf cells) asks for the switches to settle with about a
factor of two of margin at the slow corner. We size the pass gate so that its largest R_on at
ss_hot, over the whole range a terminal can reach (0 V to V_REC,max + V_D = 2.0 V + 0.8 V), is
about that of the SKY130 cell (494 ohm), because the transducer capacitance is the same 180 pF
on both kits and the flying capacitors nearly so (the sizer realises 191.4 pF on SG13G2 and
181.1 pF on SKY130). A slot then settles in about the same time, and the margin against the 1.8
us on-time is about the same.

The slowest slot is the short, where Cp discharges through S0P and S0N in series. With the
largest R_on of 475 ohm measured below, the time constant is at most 2 x 475 ohm x 180 pF = 171
ns, and 99 % settling takes 4.6 time constants, 0.79 us, a factor of 2.3 inside the on-time
(0.82 us on SKY130). A sharing slot puts Ck and Cp in series (92.8 pF) behind two switches and
settles in at most 0.41 us. Summed over the nine slots with their 0.2 us gaps, that bounds t_seq
at about 5.8 us against the 20 us limit. In practice it is shorter, because R_on is well under
its largest value over most of the swing. The 50 us settling windows of the t_seq measurement
are far longer than any of these.

At full gate drive the SG13G2 HV PMOS conducts only about a quarter as well as the NMOS of the
same width (at ss_hot, 30 um of PMOS alone measure 281.6 ohm at 2.8 V, where 10 um of NMOS alone
measure 192.8 ohm at 0 V). The NMOS fades out around 2 V, while the PMOS only takes over from
about 1.5 V, so the largest R_on sits in the middle of the range, near 1.9 V, where both devices
are weak. Both devices set it there, and we give the PMOS three times the NMOS width (30 um
against 10 um). A narrower NMOS would raise R_on at the low end and in the middle, a narrower
PMOS in the middle and at the top.

The level shifter's worst case is sf_cold. Its pull-downs see only 1.08 V of gate drive from
VDD_LV and have to overpower fast PMOS pull-ups on 3.6 V. The pull-downs are 4 um wide against
0.5 um by 1 um pull-ups, the proportions of the SKY130 cell. The drivers and the input inverter
have the sizes that the SKY130 cell was first drawn with. All delays come out under 5 ns against
the 0.2 us gap, so nothing needs to be wider, and gate energy and off-leakage stay small.

## How the figures were made

Every SG13G2 figure in this note comes from one command, run from the repository root on
2026-12-20 on the extracted netlist build/extracted/sg13g2/bf_switch.spice (Magic extraction
through signoff extract with --to build/extracted/sg13g2, SHA-256 beginning c0feab7c):

```
python3 benches/switch/characterise.py --kit sg13g2 build/extracted/sg13g2/bf_switch.spice --jobs 2
```

The runner copies each deck into build/switch_char/sg13g2/RUN/ and puts the corner's model
sections (cornerMOShv, cornerCAP, cornerRES and cornerDIO of the kit) above it. The start-up
file of each run folder loads the kit's compiled PSP model and the other OSDI models, as signoff
does. The corners are the locked ones of bigflip_sg13g2_n4, and V_REC,max and the diode drops
come from the kit file. ngspice runs in batch mode with one thread. None of the sixteen runs
printed a warning or an error.

| run | deck | corner | process, res, cap | VDD_HV | VDD_LV | temperature | CPU |
|---|---|---|---|---|---|---|---|
| ron_tt | ron_sg13g2.sp | tt | tt, typ, typ | 3.3 V | 1.2 V | 27 C | 0.3 s |
| ron_ss_hot | ron_sg13g2.sp | ss_hot | ss, wcs, wcs | 3.0 V | 1.08 V | 85 C | 0.3 s |
| ron_ff_cold | ron_sg13g2.sp | ff_cold | ff, bcs, bcs | 3.6 V | 1.32 V | -40 C | 0.3 s |
| ron_sf_cold | ron_sg13g2.sp | sf_cold | sf, typ, typ | 3.6 V | 1.08 V | -40 C | 0.3 s |
| energy_tt | energy.sp | tt | tt, typ, typ | 3.3 V | 1.2 V | 27 C | 13.6 s |
| energy_ss_hot | energy.sp | ss_hot | ss, wcs, wcs | 3.0 V | 1.08 V | 85 C | 14.2 s |
| energy_ff_cold | energy.sp | ff_cold | ff, bcs, bcs | 3.6 V | 1.32 V | -40 C | 13.9 s |
| energy_sf_cold | energy.sp | sf_cold | sf, typ, typ | 3.6 V | 1.08 V | -40 C | 14.6 s |
| leak_tt_hot | leak_sg13g2.sp | tt at 85 C | tt, typ, typ | 3.3 V | 1.2 V | 85 C | 0.4 s |
| leak_ss_hot | leak_sg13g2.sp | ss_hot | ss, wcs, wcs | 3.0 V | 1.08 V | 85 C | 0.4 s |
| leak_ff_hot | leak_sg13g2.sp | ff at 85 C | ff, bcs, bcs | 3.6 V | 1.32 V | 85 C | 0.4 s |
| leak_sf_hot | leak_sg13g2.sp | sf at 85 C | sf, typ, typ | 3.6 V | 1.08 V | 85 C | 0.4 s |
| shift_tt | shift_sg13g2.sp | tt | tt, typ, typ | 3.3 V | 1.2 V | 27 C | 6.5 s |
| shift_ss_hot | shift_sg13g2.sp | ss_hot | ss, wcs, wcs | 3.0 V | 1.08 V | 85 C | 6.7 s |
| shift_ff_cold | shift_sg13g2.sp | ff_cold | ff, bcs, bcs | 3.6 V | 1.32 V | -40 C | 6.9 s |
| shift_sf_cold | shift_sg13g2.sp | sf_cold | sf, typ, typ | 3.6 V | 1.08 V | -40 C | 6.6 s |

The whole set takes about 85 s of CPU and 47 s of wall time with two runs side by side. The kit
has diode corners for ss and ff only, so tt and sf use the typical diodes, as signoff does.

## On-resistance

PHI is held at VDD_LV, B is swept from 0 to V_REC,max + V_D = 2.8 V in 0.05 V steps, and A sits
10 mV above B. A lone finger of each pass device, with its gate and bulk as in the closed cell,
is swept alongside and scaled by its finger count.

Runs ron_tt and ron_ss_hot. Resistances in ohm. A lone device marked off conducts less than
1 uS, or its 10 mV reading is lost in junction leakage.

| V_B (V) | tt switch | tt NMOS alone | tt PMOS alone | ss_hot switch | ss_hot NMOS alone | ss_hot PMOS alone |
|---|---|---|---|---|---|---|
| 0.00 | 141.3 | 141.3 | off | 192.8 | 192.8 | off |
| 0.25 | 150.4 | 150.4 | off | 210.9 | 210.9 | off |
| 0.50 | 162.3 | 162.3 | off | 235.5 | 235.5 | off |
| 0.75 | 178.4 | 178.4 | off | 271.1 | 271.1 | off |
| 1.00 | 201.8 | 201.8 | off | 327.4 | 327.4 | off |
| 1.25 | 235.9 | 238.0 | 26.5 k | 411.3 | 427.6 | 10.8 k |
| 1.50 | 247.8 | 301.0 | 1.40 k | 440.0 | 649.5 | 1.36 k |
| 1.75 | 257.6 | 433.2 | 636 | 463.8 | 1.43 k | 686 |
| 2.00 | 279.1 | 839.2 | 418 | 463.6 | 18.2 k | 476 |
| 2.25 | 300.5 | 5.26 k | 319 | 378.1 | off | 378 |
| 2.50 | 261.6 | off | 262 | 322.6 | off | 323 |
| 2.75 | 224.1 | off | 224 | 287.3 | off | 287 |
| 2.80 | 218.1 | off | 218 | 281.6 | off | 282 |

| corner | largest R_on, 0 to 2.0 V | largest R_on, 0 to 2.8 V | NMOS alone at 0 V |
|---|---|---|---|
| tt | 279.1 ohm at 2.00 V | 300.5 ohm at 2.25 V | 141.3 ohm |
| ss_hot | 475.2 ohm at 1.90 V | 475.2 ohm at 1.90 V | 192.8 ohm |
| ff_cold | 155.2 ohm at 2.00 V | 191.9 ohm at 2.60 V | 101.3 ohm |
| sf_cold | 185.2 ohm at 2.00 V | 223.5 ohm at 2.45 V | 112.1 ohm |

The full tables of ron_ff_cold and ron_sf_cold are in the runner's output. At every corner the
runner also requires GN within 10 mV of VDD_HV and GP within 10 mV of VSS with PHI high.

Below about 1.2 V the NMOS carries all the current, and above about 2.3 V the PMOS does. At
ss_hot the hand-over is poor. The NMOS alone is at 1.4 kohm by 1.75 V and the PMOS alone does
not fall below 500 ohm until about 2 V, so the largest R_on of 475 ohm lies between them. The
extracted netlist holds wiring capacitance but no wiring resistance, so the switch R_on at 0 V
equals the lone-NMOS figure.

## Gate-drive energy

A and B are held at 1.0 V (half of V_REC,max). PHI rises at 50 ns and falls at 300 ns with 1 ns
edges. Each supply's energy is integrated over a 250 ns window around each edge, quiescent
current included. The runner also integrates the drain current of the pull-up and pull-down on
each of the four nodes switched between VSS and VDD_HV (GN, GP, Q and QB) and splits the VDD_HV
charge into the part that charges those nodes and the crowbar part that flows through a pull-up
and a pull-down that are on together.

Runs energy_tt, energy_ss_hot, energy_ff_cold and energy_sf_cold.

| figure | tt | ss_hot | ff_cold | sf_cold |
|---|---|---|---|---|
| VDD_HV, PHI rising | 1.287 pJ | 1.036 pJ | 1.665 pJ | 1.953 pJ |
| VDD_HV, PHI falling | 1.136 pJ | 0.959 pJ | 1.388 pJ | 1.993 pJ |
| VDD_LV, PHI rising | -3.1 fJ | -1.9 fJ | -4.7 fJ | -2.1 fJ |
| VDD_LV, PHI falling | 42.0 fJ | 33.9 fJ | 51.2 fJ | 35.6 fJ |
| VDD_HV per cycle, charging the switched nodes | 1.261 pJ | 1.022 pJ | 1.536 pJ | 1.530 pJ |
| VDD_HV per cycle, crowbar | 1.247 pJ | 1.047 pJ | 1.611 pJ | 2.514 pJ |
| metered charge over supply charge | 1.035 | 1.037 | 1.031 | 1.025 |
| VDD_HV quiescent current, PHI low and high | 1.3 pA, 1.2 pA | 20.6 pA, 20.6 pA | 5.3 pA, 2.5 pA | 0.8 pA, 0.5 pA |
| VDD_LV quiescent current, PHI low and high | 0.04 pA, 0.10 pA | 0.41 pA, 2.05 pA | under 0.01 pA | under 0.01 pA |

Unlike on SKY130, the metered drain currents account for the VDD_HV charge to within 4 % at
every corner, the cold ones included, so the split is given at all four. About half of the
VDD_HV energy is crowbar current, and at sf_cold, where the strong PMOS pull-ups fight the weak
pull-downs longest, 62 % of the metered charge. The VDD_LV energy on the rising edge is negative
because the rising PHI couples charge back into VDD_LV. Quiescent current adds well under 1 fJ
over a 2 us slot.

At N = 4 one flip closes and opens eight phase switches and toggles each ground switch once,
about nine full cycles. With both supplies that is about 22 pJ at tt, 18 pJ at ss_hot, 28 pJ at
ff_cold and 36 pJ at sf_cold, against the e_drv limit of 200 pJ per flip. This is arithmetic on
the figures above, not a run of the flip bench.

## Off-state leakage

PHI is held low and the temperature is 85 C. Three open cells share the supplies. In each, A is
at V_REC,max + V_D = 2.0 V + 0.8 V = 2.8 V, the worst voltage of a charged top plate (V_D is the
kit's cold diode drop). B is at VSS, at 0.49 V below VSS (the kit's hot diode drop, the
condition of design-review finding R2), or also at 2.8 V. Currents are into the pin, so a
positive current into A drains the capacitor.

Runs leak_tt_hot, leak_ss_hot, leak_ff_hot and leak_sf_hot, each corner of the limits at the
leak row's 85 C with its own supplies.

| run | B at VSS: into A | into B | B at -0.49 V: into A | into B | B at 2.8 V: into A | into B |
|---|---|---|---|---|---|---|
| leak_tt_hot | 29.35 pA | -47 pA | 26.97 uA | -26.29 uA | -1.72 pA | -1.78 pA |
| leak_ss_hot | 5.91 pA | -14 pA | 11.09 uA | -10.81 uA | -0.67 pA | -0.77 pA |
| leak_ff_hot | 149.27 pA | -258 pA | 54.26 uA | -52.92 uA | -2.78 pA | -2.82 pA |
| leak_sf_hot | 11.59 pA | -63 pA | 17.80 uA | -17.34 uA | -2.64 pA | -2.71 pA |

The off pass NMOS carries nearly all of the current into A (see the comparison with the lone
fingers below), so ff, with its fast NMOS at the highest VDD_HV, leaks most. sf leaks little
here, unlike on SKY130, because its NMOS is the slow one. With both pins at 2.8 V the current
into A is slightly negative. The pass PMOS drains sit 0.2 to 0.8 V below their well on VDD_HV
and draw a little current from it.

The leak row of the specification allows a flying capacitor to lose 2 % of its charge over a
half period. For 180 pF at 2.8 V that is 0.02 x 504 pC = 10.1 pC over 3.33 ms, or 3.02 nA. As on
SKY130, in either state of the half period one of the two cells on a top plate has the full
2.8 V across it and the other has 2.8 V on both pins, so the top plate loses I_A(B at VSS) +
I_A(B at 2.8 V).

| corner | top-plate leakage | share of 3.02 nA | charge lost per half period |
|---|---|---|---|
| tt at 85 C | 27.6 pA | 0.9 % | 0.018 % |
| ss_hot | 5.2 pA | 0.2 % | 0.004 % |
| ff at 85 C, 3.6 V | 146.5 pA | 4.8 % | 0.097 % |
| sf at 85 C, 3.6 V | 9.0 pA | 0.3 % | 0.006 % |

The worst corner, ff, uses under 5 % of the leak row's budget. With the low terminal at 0.49 V
below VSS the same capacitor would lose 27 uA at tt and 54 uA at ff, about nine to eighteen
thousand times the budget, and would be empty after 19 us and 9 us. The low terminal must
therefore stay at VSS through its ground switch for the whole half period, as on SKY130.

## Level shifter

The cell is held with A and B at 1.0 V, and PHI rises at 50 ns and falls at 300 ns with 1 ns
edges. The runner measures the delay from PHI crossing half VDD_LV to GN and GP crossing half
VDD_HV, and reads GN, GP, Q and QB 240 ns after each edge. A run fails when any of the eight
levels is more than 10 mV from its rail or any delay exceeds 20 ns, a tenth of the 0.2 us gap.

Runs shift_tt, shift_ss_hot, shift_ff_cold and shift_sf_cold.

| run | GN rise | GP fall | GN fall | GP rise | furthest level from its rail |
|---|---|---|---|---|---|
| shift_tt | 0.66 ns | 1.78 ns | 2.89 ns | 1.63 ns | under 10 nV |
| shift_ss_hot | 1.04 ns | 2.80 ns | 4.81 ns | 2.84 ns | under 10 nV |
| shift_ff_cold | 0.49 ns | 1.21 ns | 1.87 ns | 1.04 ns | under 10 nV |
| shift_sf_cold | 0.99 ns | 1.97 ns | 3.51 ns | 2.42 ns | under 10 nV |

The level shifter flips at all four corners, sf_cold included, and every output reaches its
rail. The largest delay, GN falling at ss_hot, is 4.81 ns, 2.4 % of the gap. GN falling opens
the switch, so the slowest edge is an opening one, and it still leaves the gap almost whole for
non-overlap. In every run the slow edges are GP falling and GN falling. Each waits for a
cross-coupled pull-up to charge Q or QB after the opposite node has been pulled down.

## Hand comparisons

Each comparison is made once, at tt, except the leakage one, which holds at every corner. The
runner fails when a ratio leaves its band, and each band is narrower than a factor of 2, so an
error of 2 in either direction cannot stay inside it.

### On-resistance at 0 V

The PSP model has no BSIM card to read, so the runner puts its own mobility and series-resistance
terms into a hand formula with the local parameters that ngspice prints for the lone NMOS finger of run
ron_tt (after geometry scaling and the corner factors), together with the finger's operating
point. The square law for the pass NMOS is R = Leff / (k' Weff (Vgs - Vth)) per finger, divided
by the two fingers, with k' = uo Cox from the card's uo and oxide thickness. PSP divides the
mobility by 1 + (mue E_eff)^themu, with E_eff in MV/cm equal to 1e-8 Cox / eps_si times the
depletion charge plus feta / 2 times the inversion charge (both in volts), and adds a series
resistance of rs on each side, reduced by 1 + rsg (Vgs - Vth).

| quantity | value |
|---|---|
| Vgs (GN at VDD_HV) | 3.30 V |
| Vth, from the operating point | 0.647 V |
| Vgs - Vth | 2.653 V |
| Leff, Weff per finger | 0.350 um, 4.940 um |
| Cox | 4.650 fF/um2 (tox 7.43 nm) |
| uo | 467 cm2/Vs |
| k' | 217 uA/V2 |
| square law, two fingers | 61.5 ohm |
| simulated / square law | 2.30 |
| depletion charge, gamma sqrt(2 phi_F) with the card's neff | 0.294 V |
| E_eff | 0.770 MV/cm |
| mobility reduction, 1 + (0.914 x 0.770)^2.551 | x 1.407 |
| series resistance, 2 x 64.2 ohm / (1 + 0.110 x 2.653), two fingers | 49.7 ohm |
| hand estimate with both | 136.3 ohm |
| simulated R_on at 0 V | 141.3 ohm |
| simulated / hand | 1.037, band 0.75 to 1.33 |

As on SKY130 the bare square law is well over a factor of 2 low. The vertical field at 2.65 V of
overdrive on 7.4 nm of oxide raises the channel resistance by 41 %, and the source and drain
resistance is 35 % of R_on at 0 V. The pytest suite runs this deck at 0 V on the extracted
netlist and checks the ratio.

### Energy per cycle against C_gate VDD_HV²

We count the gates of the pass devices, of the two driver inverters and of the level shifter's
cross-coupled PMOS, each as Cox W L with drawn sizes plus the model's overlap capacitance per
width, as on SKY130. Cox is 4.650 fF/um2 for the NMOS and 4.972 fF/um2 for the PMOS (tox
6.945 nm). The overlap is 0.590 fF/um for the NMOS and 0.347 fF/um for the PMOS, the card's
source and drain overlap of the lone 5 um finger of run ron_tt divided by its width.

| counted gates | capacitance |
|---|---|
| pass NMOS | 26.83 fF |
| pass PMOS | 77.54 fF |
| driver NMOS | 10.73 fF |
| driver PMOS | 20.68 fF |
| level-shifter PMOS | 5.32 fF |
| C_gate | 141.10 fF |
| C_gate VDD_HV² | 1.537 pJ |
| simulated VDD_HV energy, rise plus fall | 2.423 pJ, ratio 1.58 |
| simulated part that charges the switched nodes | 1.261 pJ, ratio 0.821, band 0.8 to 1.55 |

The node-charging part lies just inside the band, and only because two errors of the hand count
nearly cancel. The count overstates the pass gates. With A and B at 1.0 V the pass NMOS channel
forms only over the upper half of the GN swing, and the pass PMOS, with its source at 1.0 V and
its well on VDD_HV, is barely inverted at all, yet the count books its 77.5 fF in full. Against
that, it leaves out the 31 fF of extracted wiring on GN, GP, Q and QB and the drain junctions of
the drivers and the level shifter. On SKY130, with the drivers it was first drawn with, the
same count came out at 1.30, with a smaller PMOS share of C_gate (44 % against 55 % here). The
total is 1.6 times the hand figure because of the crowbar current, which no capacitance count
contains.

### Leakage against the lone pass fingers

The leakage deck also biases one finger of each pass device alone, off as in the open cell, with
its drain at 2.8 V and its source at VSS. The runner scales each by its finger count and
compares the sum with the current into A of the open cell with B at VSS.

| run | cell, into A | lone fingers, NMOS and PMOS, scaled | simulated / lone |
|---|---|---|---|
| leak_tt_hot | 29.35 pA | 31.2 pA and -1.9 pA, sum 29.30 pA | 1.002 |
| leak_ss_hot | 5.91 pA | 6.7 pA and -0.8 pA, sum 5.89 pA | 1.005 |
| leak_ff_hot | 149.27 pA | 152.1 pA and -2.9 pA, sum 149.20 pA | 1.001 |
| leak_sf_hot | 11.59 pA | 14.4 pA and -2.8 pA, sum 11.52 pA | 1.006 |

The band is 0.75 to 1.33. The cell leaks what its two pass NMOS fingers leak, less the small
current the pass PMOS drains take from their well. The extracted wiring and the drain areas of
the drawn fingers change the figure by well under 1 %.

### Slowest level-shifter stage

At tt, once Q has fallen to half VDD_HV after PHI falls, the pull-up whose gate is Q charges QB
to half VDD_HV. We estimate that stage as C_QB (VDD_HV / 2) / I_p, where I_p is the current of a
lone pull-up of the same size, fully on with its drain at half VDD_HV, in the same run. C_QB is
the extracted wiring on QB plus the drawn gates on QB (the GN driver pair and the opposite
pull-up), counted as in the energy estimate.

| quantity | value |
|---|---|
| wiring on QB, extracted | 9.64 fF |
| gates on QB | 18.36 fF |
| I_p, lone pull-up at Vsg = 3.3 V, Vsd = 1.65 V | 46.2 uA |
| hand estimate | 1.000 ns |
| simulated, Q at half VDD_HV to QB at half VDD_HV | 1.352 ns |
| simulated / hand | 1.352, band 0.8 to 1.55 |

The stage is slower than the hand figure because the pull-up is not fully on until Q has fallen
further, and the estimate leaves out the drain junctions on QB.

## What was not measured

- The flip bench figures on the instance (t_seq, e_drv) with these switches. The settling figures
  in the section on sizing are estimates from the largest R_on, not runs.
- The margin of the level shifter against narrower pull-downs on the extracted cell.
- Switching at the fs corner, which is not among the locked corners. There the input inverter's
  slow PMOS on VDD_LV would be weakest.
- The charge that opening the switch injects into a flying capacitor.
- Leakage at temperatures other than 85 C, and the energy with A and B at any voltage but 1.0 V.
- Mismatch, R_on at large currents, and wiring resistance, which the extraction does not produce.
- The hand comparisons at corners other than tt, except the leakage one.
