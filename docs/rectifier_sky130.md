# The bf_fbr cell on SKY130

bf_fbr is the passive full-bridge rectifier of the front end. The block's flip network works
with it, and the same cell alone is the baseline that the block's power is measured against.
This note describes the cell, how its isolation is checked, and the forward drop of its diodes,
which sets V_REC,max.

## The cell

| port | direction | meaning |
|---|---|---|
| VP, VN | inout | transducer terminals |
| VREC | inout | rectified output |
| VSS | supply | ground and substrate |

All four diodes are sky130_fd_pr__diode_pw2nd_05v5, n+ diffusion in a p-well, 10 um square
(area 100 um2, perimeter 40 um). The sides come from the kit file, section rectifier, which the
drawing and the schematic both read.

| diode | anode | cathode | where |
|---|---|---|---|
| lower, VP side | VSS | VP | substrate, inside one p+ tap ring on VSS |
| lower, VN side | VSS | VN | same ring |
| upper, VP side | VP | VREC | isolated p-well over a deep n-well of its own |
| upper, VN side | VN | VREC | isolated p-well over a deep n-well of its own |

Each upper diode sits in a p-well enclosed by a deep n-well and its n-well ring. A p+ tap ring
contacts the p-well and an n+ tap ring in the n-well ring contacts the deep n-well, and both are
wired to the diode's anode on met1. The p-well and the deep n-well are then one net, so no PNP
can form between the p-well, the deep n-well and the substrate. Had the deep n-well been tied to
VREC, that PNP's emitter junction would be forward-biased by V_D whenever the diode conducts.
The junction between the deep n-well and the substrate is then a diode from VSS to VP (or VN),
in parallel with the lower diode on the same side.

Every net rises in a met1 column to one met2 strap per net (VP, VN, VREC) along the top of the
cell, where the pins are. VSS is a met1 rail under the lower diodes' ring. The outline is 73.3
by 27.5 um, and signoff gives 2,016 um2 as bf_fbr.area_um2 (run `signoff run
signoff/bigflip_sky130_n4.toml --only drc,lvs,pex`, 2026-12-20).

## Checks

signoff's DRC (Magic and KLayout decks), LVS and PEX pass on the cell. Magic extracts each upper
diode as diode_pw2nd_05v5 whose anode is its isolated p-well, so LVS matches the anodes to VP
and VN. With the deep n-wells left out, the p-wells join the substrate and LVS fails with VP,
VN and VSS shorted (a trial run on a copy of the cell).

LVS cannot tell which net a deep n-well is on, because no extracted device has it as a
terminal. A copy of the cell whose n-tap rings are wired to the cathode column instead passes
signoff's DRC and LVS unchanged. The project's own rule, rules/isolation_rule.py (`make
check-isolation`), traces the wiring with KLayout and passes a deep n-well only when its n-well
ring and its isolated p-well are one net and it holds exactly one n+ diode. It prints
`isolation rule: 2 deep n-wells, 0 failing` on the cell. Its cases are in
tests/cases/isolation, and the fault fbr_well_on_vrec plants the miswired copy, which signoff's
faults check requires the rule to fail.

## Diode drop

We sweep each diode forward on the extracted netlist and read the voltage at which its junction
current reaches 100 to 500 nA, the range of the piezo source's current. The other terminal of an
upper diode sits at VREC = 3.0 V, and a lower diode's cathode is pulled below VSS.

Run `make characterise`, which calls `python3 benches/fbr/diode_drop.py --netlist
build/extracted/bf_fbr.spice` with deck benches/fbr/diode_drop.sp, at processes tt, ss, ff and sf,
2026-12-20. Drops in volts:

| temperature | 100 nA | 200 nA | 300 nA | 400 nA | 500 nA |
|---|---|---|---|---|---|
| -40 C | 0.5854 | 0.6034 | 0.6140 | 0.6214 | 0.6272 |
| 27 C | 0.4365 | 0.4597 | 0.4732 | 0.4828 | 0.4903 |
| 85 C | 0.2972 | 0.3249 | 0.3410 | 0.3525 | 0.3614 |

The four diodes have one size and one model card, so they give the same figures, and the card's
current law does not change between tt, ss, ff and sf. The runner takes the largest drop of all
diodes, currents and processes at -40 C.

### V_REC,max

V_REC,max may not exceed VDD_HV,min minus the largest drop at -40 C minus the 0.2 V margin,
rounded down to 0.1 V. With 4.5 V, 0.627 V and 0.2 V that is 3.673 V, or 3.6 V, so the kit's
3.5 V holds. The kit derives its 3.5 V from a cold drop of 0.8 V, the figure of the architecture,
which leaves 0.17 V more than the measured drop. The kit's hot drop of 0.35 V lies inside the
measured 85 C range of 0.297 to 0.361 V, and its typical drop of 0.47 V, which the sizer uses as
V_D, inside the 27 C range of 0.437 to 0.490 V. The runner checks all four, and pytest runs it
on the extracted cell at tt.

### Hand comparison

The Shockley law with the card's parameters gives the drop as n Vt ln(I / I_s + 1), with
I_s = js A + jsw P moved from the card's reference temperature (tref = 30 C) to the simulated one
with xti = 2 and eg = 1.05 eV. The card has js = 2.75e-15 A/um2, jsw = 6e-16 A/um and n = 1.2928.

| point | hand | simulated | difference |
|---|---|---|---|
| 27 C, 500 nA | 0.4901 V | 0.4903 V | 0.2 mV |
| -40 C, 500 nA | 0.6252 V | 0.6272 V | 2.0 mV |
| 85 C, 500 nA | 0.3710 V | 0.3614 V | -9.6 mV |

A factor of 2 in area or current moves the drop by n Vt ln 2, 23 mV at 27 C, and the runner
fails when the 27 C point differs by more than 10 mV. Ignoring tref and taking 27 C as the
reference instead puts the hand figure 11 mV low. We have not traced the 10 mV at 85 C.

## A simulation hazard

The card gives the diode a series resistance of 981e-12 ohm divided by the area in um2, so at
these sizes a diode is joined to its terminal through about 1e-11 ohm. One unit of double
precision in a terminal voltage of a few volts then stands for tens of microamps through that
resistance, and ngspice resolves the current of a voltage source in series with the diode only
in steps of about 61 uA. In a trial sweep with VREC at 3.0 V, the source
current read zero up to 0.60 V and then jumped in multiples of 61 uA, while the junction current
was 13.3 uA at 0.60 V and 59.3 uA at 0.65 V. An operating point that forced 300 nA into the
cell from current sources did not converge within two minutes (gmin and source stepping both
failed). Our deck therefore drives the terminals from voltage sources and reads the junction's
own current (`@d...[id]`). The power bench sets rs_int = 0 on every diode_pw2nd_05v5 (design
review R15), which removes the inner node and this quantisation with it.

A second hazard remains with rs_int = 0. Above fcs times php, 0.1 V of forward bias for this
card, ngspice-45 computes the sidewall's depletion charge with the bottom junction's F1
coefficient instead of the sidewall's, so the junction charge steps as the diode passes 0.1 V.
A ramp across one diode at tt shows a step of 0.49 fC in one 1 us time step where its
neighbours carry 0.03 fC (pytest `test_the_kit_diode_charge_steps_at_a_tenth_of_a_volt`, which
will fail once ngspice joins the two pieces). The step does no harm to a figure, since it is
a millionth of the charge a half period carries, but Newton cannot converge across it when the
time step happens to be small just there, and the run then stops with "timestep too small".
Every diode of the bridge passes 0.1 V twice a period. The power bench therefore runs each grid
point alone, which makes such a stop rare, and runs a point that stops again with the next
maximum step of a fixed list (benches/power.py). In trial runs of bf_fbr at the four corners,
decks with nine values of V_REC side by side stopped in 13 of 24 cases (maximum steps of 5, 10
and 20 us, trapezoidal and Gear integration), while single points stopped in one case of 180
(five maximum steps from 10 to 30 us). We did not loosen any tolerance to get past the step.

## What was not measured

- Reverse leakage of the diodes, the junction capacitance, and the diodes' behaviour at
  currents outside 100 to 500 nA.
- The deep n-well to substrate junction and the PNP of the design review's case C1: the kit has
  no model for either.
- Mismatch between the diodes.
