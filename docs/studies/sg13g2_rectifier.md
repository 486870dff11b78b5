# SG13G2 rectifier diodes

bf_fbr on SG13G2 has two dantenna diodes from VSS to VP and VN, and two upper dantenna diodes from
VP and VN to VREC. Each upper diode is an n+ cathode in a p-well that nBuLay and an NWell ring
isolate from the substrate, and the p-well's p+ tap ring and the NWell ring's n+ tap are both
wired to the diode's anode, as the deep n-well is on SKY130. All four diodes are 10 um square, the
size in the kit file. This note says why we chose that device, and what signoff's extraction
makes of it.

## Question

The upper diodes conduct forward from the high transducer terminal into VREC. They must not be p+
in an NWell, which is the emitter of a vertical PNP into the substrate (design review R6), and any
isolation must be tied so that no junction to the substrate is forward-biased while the diode
conducts (case C1). We judged the kit's candidates on three counts: whether signoff's Magic
extraction can carry them (R22), their forward drop, and their reverse current at 85 C against
what the block delivers into VREC (R26).

| candidate | device | isolation and its tie | kit's description |
|---|---|---|---|
| isolated | dantenna, n+ to p-well | nBuLay under the p-well, NWell ring around it, both on the anode | SG13G2 Layout Rules Rev. 0.4, sections 5.3 nBuLay and 6.5 nmosi and nmosiHV |
| isolbox | the isolbox's own p-well to nBuLay junction, anode the p-well, cathode VREC | substrate on VSS | SG13G2 Layout Rules Rev. 0.4, section 6.6 isolbox |
| dpantenna | p+ to NWell, cathode the NWell | none, the NWell sits on the substrate | the kit's ngspice diode library, dpantenna entry |
| schottky | the smallest dschottky_nbl1, 0.3 by 1.0 um | its nBuLay cathode over the substrate | SG13G2 Process Specification Rev. 1.2, section 2.10 Schottky_nbl1, and Layout Rules Rev. 0.4, section 6.7 |

We left out two more without simulating them. The emitter-base junction of an npn13G2 breaks down
at 1.0 V at least (Process Specification, section 3.1 npn13g2, NPN13G2_BVEBO), far under the
2.49 V that an upper diode blocks. The ESD diodes are either n+ to substrate, like the lower
diodes, or p+ in an NWell, and Magic extracts neither.

## Runs

`build/venv/bin/python docs/studies/sg13g2_rectifier.py`, after `make
build/cells/sg13g2/bf_isolation_test.gds`, reruns every figure below in about 7 s: one ngspice run
with the kit's typical diode models, on one thread in a folder of its own, and three `signoff
extract` runs of the test cell. pytest `tests/test_sg13g2_rectifier_study.py` checks them.

Outside the script we ran `signoff run --only drc,lvs,pex` on a scratch configuration in build/ that
includes the locked limits file signoff/bigflip_sg13g2_n4.limits.toml and lists the test cell
and bf_fbr. We also ran the kit's own KLayout LVS script on the test cell once.

## Extraction

The test cell bf_isolation_test is one side of the bridge, drawn by the same code as bf_fbr
(cells/sg13g2/diodes.py): a lower diode inside a p+ ring on VSS and an upper diode in its
isolated p-well.

| port | meaning |
|---|---|
| A | anode of the upper diode, cathode of the lower one |
| C | cathode of the upper diode |
| VSS | substrate, through the p+ ring |

The test cell and bf_fbr both pass signoff's DRC, the kit's full KLayout deck with its
recommended rules. LVS fails on one count only. Magic gives the upper diode w = l = 13.2 um, an
area of 174.24 um2 against the 100 um2 drawn and in the schematic. Magic's log says "Can't get capacitor L and W". Magic sizes a
diode by walking the edge of its diffusion, and it counts an edge that faces empty space as one
towards the global substrate. Inside nBuLay the anode is a node of its own, so no edge counts,
and Magic falls back on the square root of the anode region's area, which is the whole square
inside the NWell ring. The kit's Magic technology gives dantenna w and l rather
than area and perimeter, so the fallback reaches LVS. SKY130's diode takes area and perimeter,
which is why the same structure passes there.

| trial on the test cell | signoff extract says |
|---|---|
| as drawn, schematic at 10 um | XD2 is dantenna area=100 in the schematic and area=174.24 in the layout |
| schematic copy with the upper diode at Magic's size | match, with the upper diode's anode on A and the lower diode's on VSS |
| layout copy without nBuLay | the ports A and VSS are shorted (that net is the substrate's) |

So Magic sees the isolation and extracts the diode as dantenna on the right nets, and only its
size is wrong. No drawing brings it within signoff's 1 %, since the isolated p-well must hold its
own tap and keep 0.39 um from the NWell ring (rule nmosi.c), so it is always well over the
diode's area. The kit's isolbox device does not help either. We tried a copy of the test cell
that carries the isolbox's marker layers, with an isolbox in its schematic. signoff then sends
the cell to the kit's KLayout deck for LVS, but its own schematic reader refuses the device ("XI2
uses isolbox, which is neither a defined subcircuit nor a device of the kit"), and its PEX asks
for the project's own netlist. The same copy passed DRC. The kit's KLayout LVS script, run on the test cell alone, extracts both
diodes as dantenna A=100p P=40u on the right nets. Its comparison with our schematic stopped on an
empty reference netlist, which we did not pursue.

bf_fbr is therefore simulated on the project's own extraction, cells/sg13g2/own_extraction.py. It
measures each isolated p-well and its diode in the layout, has signoff extract the cell against a
copy of the schematic with those diodes at Magic's size, which checks every net, port and lower
diode, and writes that netlist back with the upper diodes at their drawn size after checking that
size against the schematic. signoff's PEX accepts it under the `extracted` key. signoff's own LVS
of bf_fbr keeps failing on the two sizes and stands as a 'tool:' row.

## Forward drop

The cathode sits at V_REC,max = 2.0 V and the substrate at 0 V, and the anode is swept in steps of
0.5 mV. Drops in volts:

| candidate | -40 C, 100 nA | -40 C, 1 uA | 27 C, 100 nA | 27 C, 1 uA | 85 C, 100 nA | 85 C, 1 uA |
|---|---|---|---|---|---|---|
| isolated | 0.7248 | 0.7770 | 0.5812 | 0.6479 | 0.4516 | 0.5308 |
| isolbox | 0.7337 | 0.7854 | 0.5904 | 0.6566 | 0.4623 | 0.5408 |
| dpantenna | 0.7381 | 0.7885 | 0.6016 | 0.6661 | 0.4786 | 0.5552 |
| schottky | 0.2626 | 0.3126 | 0.1785 | 0.2428 | 0.1022 | 0.1776 |

The second estimate is the diode equation I = sum of IS (exp(V / N Vt) - 1) over each device's
junctions, with IS, JSW, N, XTI and EG read from the kit's model cards and IS moved from the
card's 27 C by (T / Tnom)^(XTI / N) exp((T / Tnom - 1) EG / N Vt). The simulation differs from it
by the following, in mV, positive where the simulation drops more:

| candidate | 100 nA | 1 uA | what the equation leaves out |
|---|---|---|---|
| isolated | 1.9 to 2.8 | 7.4 to 10.3 | the cards' knee current IK and series resistance |
| dpantenna | 1.3 to 1.9 | 5.3 to 7.3 | the same |
| schottky | 0.2 | 1.3 to 1.8 | its 1.36 kohm series resistor |
| isolbox | -13.3 to 17.8 | -7.0 to 22.4 | IK, and the band gap's own temperature law that its cards select with TLEV = 2 |

At 27 C the isolbox agrees within 7.5 mV as well. The isolated candidate includes its tied
isolation, which carries no forward current, so it drops exactly what a plain dantenna drops. The
kit's diode corners change only the Schottky, so the other three drop the same at every corner.

## Reverse current at 85 C

The anode sits at VSS and the cathode at V_REC,max plus the hot drop, 2.49 V. That is what an
upper diode blocks while its terminal is held at VSS, and a little more. We compare it with the
current that the block delivers into VREC at its bias-flip maximum, bound at V_REC,max, which is
2 f Cp (2 Voc - (V_REC,max + V_D)(1 - eta_F)) = 168.8 nA with piezo_180p, eta_F = 2/3 and
V_D = 0.62 V.

| candidate | reverse current | share of 168.8 nA |
|---|---|---|
| isolated | 0.844 nA | 0.5 % |
| isolbox | 0.029 nA | 0.02 % |
| dpantenna | 0.0075 nA | under 0.01 % |
| schottky | 100.7 nA | 59.7 % |

ngspice adds 1 pS across every junction, and each candidate has three to ten junctions under
2.49 V, so figures of tens of pA are the simulator's floor rather than the model's. The isolated diode's 0.84 nA is the soft tail of the card's reverse breakdown. While the
isolated diode conducts, its nBuLay to substrate junction is reverse-biased by the anode voltage
and passes 0.016 nA, again at the floor.

## What the model remarks mean

The kit's diode library says its dantenna model is made for the reverse direction, and that the
dpantenna and isolbox models leave out the bipolar effect in the forward direction. For a
rectifier that conducts forward this matters in two different ways.

The dantenna's forward current is the model's extrapolation, fitted over a range that reached
1 V forward but weighted to reverse bias. Its forward drops agree with the card's own diode
equation, but nothing in the kit checks them against forward measurements, so we keep the kit
file's rounded 0.8 V cold drop and the 0.2 V margin. The isolation also forms a vertical NPN of
the n+ cathode, the p-well and nBuLay. With nBuLay on the anode, that transistor's collector
current flows from the anode into VREC as well, so whatever bipolar action the model leaves out
can only lower the drop. It cannot divert current to VSS.

In a dpantenna the left-out transistor is the PNP of R6, whose collector is the substrate, so
its figures above overstate what reaches VREC. The same holds for the isolbox junction used as a
diode, whose p-well, nBuLay and substrate are the PNP of C1. In our isolated diode the isolbox
junction has no bias, because the p-well and nBuLay are one net. Its nBuLay to substrate junction
is forward-biased only when the anode sits below VSS, in parallel with the lower diode of the same
side.

## Decision

| count | isolated | schottky |
|---|---|---|
| extraction | Magic carries the nets, the size needs the own netlist | Magic refuses it, the own netlist throughout |
| cold drop at 1 uA | 0.777 V | 0.313 V |
| V_REC,max from it | 2.0 V | 2.4 V |
| reverse current at 85 C | 0.5 % of the harvest | 59.7 % of the harvest |

We chose the isolated dantenna. It drops what the kit file already assumes, so V_REC,max stays
2.0 V, since 3.0 V less 0.777 V less 0.2 V is 2.02 V, rounded down. Had we chosen a device with other
drops, V_REC,max would come again from VDD_HV,min less its drop at -40 C and 1 uA less 0.2 V,
rounded down to 0.1 V, and the typical and hot drops from its drop at the piezo case's 339.3 nA
at 27 and 85 C, as the SG13G2 diode drop study takes them. The Schottky would reach 2.4 V that
way and then lose most of its harvest in its own leakage. The isolbox junction and the dpantenna
drop more than the isolated diode and send current into the substrate that their models leave
out.

The schematic stays as the tool writes it, four dantenna w=10u l=10u, since the isolation is
wiring of each anode. The project's isolation rule (rules/isolation_rule.py, `--kit sg13g2`)
checks that wiring, which LVS cannot see.

## What was not measured

- The vertical NPN and PNP of the isolation, for which the kit has no model.
- The capacitance of the nBuLay to substrate junction, which the isolbox card models and Magic
  does not extract.
- Mismatch, since the kit's diode cards carry no statistics.
