# bf_cutoff: the SKY130 cut-off comparator

bf_cutoff watches one transducer terminal. Its output CUT is high while the terminal conducts into
VREC through the rectifier's upper diode, and its falling edge is the cut-off that starts the next
flip. The block gets two, one on VP and one on VN. The cell compares the terminal with a replica of
the rectifier's upper junction biased at a small current, plus a built-in offset of its input pair,
so that its threshold follows the junction's conduction level at every corner. The study behind
the choice is the SKY130 cut-off study (sections Replica junction and Drawing the replica).

The cell exists as a schematic, cells/sky130/bf_cutoff.spice, and meets every row on it. It has no
layout yet, so DRC, LVS and extraction have not run, and signoff/pending lists its rows.

## Ports

| port | direction | domain | meaning |
|---|---|---|---|
| T | input | analog | the terminal watched, from one diode drop below VSS to V_REC,max + V_D |
| VREC | input | analog | rectified output |
| CUT | output | LV | high while T conducts into VREC |
| VDD_HV | supply | HV | bias, replica, comparator and second stage |
| VDD_LV | supply | LV | output inverter only |
| VSS | supply | | ground and substrate |

Every bias is made inside the cell from VDD_HV. CUT needs no other input, and nothing blanks it
during a flip; the sequencer does that.

## Design

| group | devices | what they do |
|---|---|---|
| bias | XMP1, XMP2, XMN1, XMN2, XR1 | a beta multiplier in weak inversion, NMOS 1 : 4 at l = 1.5 um over 15 mm of xhigh_po (about 90 Mohm), about 0.66 nA a branch at tt |
| start-up | XMS1 to XMS6 | six diode-connected NMOS from the PMOS gate node to the NMOS gate node, which pull the multiplier out of its zero-current state and carry 14 pA once it runs |
| replica | XMP3, XMP3C, XMNB, XDR | 0.62 nA from a cascoded PMOS into a 5 x 5 um diode_pw2nd_05v5 from RR to VREC, so RR sits one small-current junction drop above VREC; XMNB sets the cascode of the RR-side input |
| reference hold | XCR | 800 fF of MiM from RR to VREC |
| comparator | XMN3, XMN4, XMN4C, XMN5, XMP4, XMP5 | NMOS pair, T on a 10 um device and RR on a 70 um one, both at l = 1.5 um with their bodies on the common source, a 0.59 nA tail and a PMOS mirror load |
| tail clamp | XMNK | keeps the tail fed from VDD_HV while T sits below VREC |
| second stage | XMP6, XMN6 | PMOS common source with a mirrored NMOS sink, rail to rail in the HV domain |
| output | XMN7, XMP7 | inverter on VDD_LV; a 5 V PMOS takes its HV gate swing |

The threshold is RR plus the pair's offset. RR is the 5 x 5 junction's drop at 0.62 nA, and the pair
balances when T stands n Vt ln 7 above RR, since the RR-side device is seven times wider. Both
terms are proportional to absolute temperature at a fixed current ratio, like the rectifier's own
drop at a fixed current, so the sum follows the rectifier's drop at about 37 nA in its 10 x 10 um
junction. That is the junction current left at the zero crossing of the source current at every
corner (31 to 38 nA, the study's section on the terminal at the crossing).

Three choices are not what one would draw first.

- The replica is 5 x 5 um, not the rectifier's 10 x 10 um at a lower density. The kit's area and
  sidewall currents follow different temperature laws, so only the rectifier's ratio of area to
  perimeter tracks exactly, and a 5 x 5 drifts by -6.9 mV at 85 C and +1.7 mV at -40 C. A 10 x 10
  at 0.62 nA would sit at 0.1 V at 85 C, where ngspice-45 steps the kit diode's junction charge,
  and the runs stopped there.
- The pair is at l = 1.5 um. At 3 to 4 um the kit's 5 V NMOS loses subthreshold slope when hot, so
  its offset stops scaling with temperature. Its bodies sit on the common source, so n does not
  move with V_REC. In layout both need isolated p-wells.
- RR is a node of about 50 Mohm, and the 70 um input device couples it to the common source at
  every swing of T. The MiM capacitor to VREC holds it; without it, three of twenty mismatch
  samples stopped ngspice at the bench's flip.

The replica diode must be simulated with rs_int = 0, as every kit diode in our benches is (design
review R15). With the kit's default series resistance the DC operating point put RR at VSS and CUT
high with T below VREC.

## Figures

On the schematic with signoff's extraction of bf_fbr, from `signoff run
signoff/bigflip_cutoff_sky130.toml` on the tree that brought the cell, 2026-12-21. Errors are
negative when CUT falls before the zero crossing. The cut-off bench is benches/cutoff.py; the
study's section Runs describes its fixture and its ideal flip.

| corner | error at 1.0 V | at 2.25 V | at 3.5 V | t_err | p_nw | highest VP over VREC without flips | CUT rises without flips |
|---|---|---|---|---|---|---|---|
| tt | -5.1 us | -14.8 us | -24.8 us | 24.8 us | 16.49 nW | 243.5 mV | 0 |
| ss_hot | +70.3 us | +65.2 us | +50.2 us | 70.3 us | 12.85 nW | 238.0 mV | 0 |
| ff_cold | -34.8 us | -44.8 us | -54.8 us | 54.8 us | 20.66 nW | 244.2 mV | 0 |
| sf_cold | +20.2 us | +15.2 us | +5.2 us | 20.2 us | 14.60 nW | 244.5 mV | 0 |

| row | limit | worst | where | margin |
|---|---|---|---|---|
| t_err, 20 mismatch samples at tt | 150 us | 94.1 us | sample 20 | 55.9 us |
| t_err_corners | 150 us | 70.3 us | ss_hot | 79.7 us |
| power | 40 nW | 20.66 nW | ff_cold | 19.34 nW |
| power_tt | 20 nW | 16.49 nW | tt | 3.51 nW |
| cut_without_conduction | 0 | 0 | every corner | |

Over the twenty samples t_err runs from 10.2 to 94.1 us. The planted fault (tests/faults/
cutoff_replica_shorted.patch) shorts the replica, which puts the threshold at VREC plus the pair's
offset, and signoff's fault run found t_err failing.

## Hand comparisons

**Bias against power.** A DC operating point of the schematic at tt, with T 0.25 V under VREC and
again 0.55 V over it, draws 2.95 and 2.80 nA from VDD_HV and 2 to 4 pA from VDD_LV, 14.7 and
14.0 nW. The branches add up to it: 0.66 and 0.90 nA in the multiplier, 0.62 nA in the replica,
0.59 nA in the tail and 0.14 nA in the second stage's sink while O2 is high. The bench's p_nw at
tt is 15.8 to 16.5 nW, 8 to 12 % above the static figure; the rest is the second stage and the
output inverter crossing over once a period each way, and the swings of the internal nodes.

**Timing against the terminal.** A DC sweep of T at V_REC = 1.0 V puts the threshold 418.8, 264.8,
572.2 and 566.3 mV above VREC at tt, ss_hot, ff_cold and sf_cold, 5 to 17 mV above the terminal's
height at the crossing (401.6, 259.1, 555.1 and 555.1 mV). So with no delay CUT would fall a little
early at every corner. In the bench it falls with the terminal 11 to 22 mV under that threshold,
which is the comparator's lag at its nanoampere currents, largest at ss_hot. After the crossing
the terminal falls by I w t^2 / (2 Cp), 0.888 V/ms^2, and at ss_hot that gives 4.4 mV in the
70.3 us of the error, against the 16.6 mV the bench shows. The junction still drains Cp into
VREC for a few hundred microseconds after the crossing, as the study found at 250 us (77.1 mV
simulated against 55.5 mV).

**Timing against the loss.** A flip dt away from the crossing loses (w dt)^2 / 4 of the half
period's 2 Cp Voc, and a charge-sharing flip (1 + eta_F) times that when late (the study's section
on the loss). The worst corner, 70.3 us late, costs 0.11 % by the first and 0.18 % by the second;
the worst sample, 94.1 us, costs 0.20 % and 0.33 %.

## Time

The bench runs its four transients in one ngspice process, 1.4 s of CPU at tt and 1.4 to 2.3 s at
the other corners. In the run above the 24 runs of the rows took 42.4 s of ngspice CPU, the spec
check 33 s and the fault 26 s of wall time on two workers, under 2 of the configuration's 10
CPU-minutes.

## Where it is weak

- No layout. DRC in both decks, LVS, extraction and the rows on the extracted cell are pending,
  and so is everything the layout adds: the isolated p-wells of the pair and of XMNB, the replica's
  deep n-well, the resistor's 15 mm and the LV well's spacing from the HV wells.
- The margin at tt on power is 3.5 nW, and the comparator's lag, not its threshold, sets the error
  at ss_hot.
- Without flips at 85 C the terminal comes to 238 mV over VREC, 27 mV under the threshold there.
  An input offset of that size, or a replica bias of about half its value, would let CUT rise without
  conduction, and the row cut_without_conduction is judged at the corners only, not over the
  samples.
- The numbers of the pair are close to an edge of ngspice. Widths of 50 and 80 um stopped runs
  with "timestep too small" at the crossing, and the bench's flip needed ramped switches.
- The threshold has no hysteresis. The bench's waveforms have no noise, so they cannot show chatter
  near the threshold.
