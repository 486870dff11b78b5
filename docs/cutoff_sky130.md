# bf_cutoff: the SKY130 cut-off comparator

bf_cutoff watches one transducer terminal. Its output CUT rises during each conduction into VREC
through the rectifier's upper diode, well after the terminal starts to conduct, and falls near its
end. Only the falling edge is timed, and it is the cut-off that starts the next flip. The block
gets two, one on VP and one on VN. The cell compares the terminal with a replica of the rectifier's
upper junction biased at a small current, plus a built-in offset of its input pair, so that its
threshold follows the junction's conduction level at every corner. The study behind the choice is
the SKY130 cut-off study (sections Replica junction and Drawing the replica).

The schematic is cells/sky130/bf_cutoff.spice and the layout cells/sky130/bf_cutoff.tcl, a Magic
generator. The cell is 205.16 x 111.67 um, DRC clean in Magic's and KLayout's full decks and equal
to its schematic in LVS. On the extracted cell every row holds at every locked corner. The samples
do not all hold: two of the twenty mismatch samples at tt put the fall more than 150 us early, and
signoff/pending lists that row and the planted fault, which signoff cannot judge until the row
passes.

## Ports

| port | direction | domain | meaning |
|---|---|---|---|
| T | input | analog | the terminal watched, from one diode drop below VSS to V_REC,max + V_D |
| VREC | input | analog | rectified output |
| CUT | output | LV | rises during the conduction, well after T starts to conduct, and falls near its end; only the falling edge is timed |
| VDD_HV | supply | HV | bias, replica, comparator and second stage |
| VDD_LV | supply | LV | output inverter only |
| VSS | supply | | ground and substrate |

Every bias is made inside the cell from VDD_HV. CUT needs no other input, and nothing blanks it
during a flip; the sequencer does that.

## Design

| group | devices | what they do |
|---|---|---|
| bias | XMP1, XMP2, XMN1, XMN2, XR1 | a beta multiplier in weak inversion, NMOS 1 : 4 at l = 1.5 um over 15 mm of xhigh_po (about 90 Mohm), 0.66 and 0.90 nA in its two branches at tt |
| start-up | XMS1 to XMS6 | six diode-connected NMOS from the PMOS gate node to the NMOS gate node, which pull the multiplier out of its zero-current state and carry 14 pA once it runs |
| replica | XMP3, XMP3C, XMNB, XDR | 0.62 nA from a cascoded PMOS into a 5 x 5 um diode_pw2nd_05v5 from RR to VREC, so RR sits one small-current junction drop above VREC; XMNB sets the cascode of the RR-side input |
| reference hold | XCR | 800 fF of MiM from RR to VREC |
| comparator | XMN3, XMN4, XMN4C, XMN5, XMP4, XMP5 | NMOS pair, T on a 10 um device and RR on a 90 um one, both at l = 1.5 um with their bodies on the common source, a 1.14 nA tail and a PMOS mirror load |
| tail clamp | XMNK | keeps the tail fed from VDD_HV while T sits below VREC |
| second stage | XMP6, XMN6 | PMOS common source with a mirrored NMOS sink, rail to rail in the HV domain |
| output | XMN7, XMP7 | inverter on VDD_LV at l = 4 um; a 5 V PMOS takes its HV gate swing |

The threshold is RR plus the pair's offset. RR is the 5 x 5 junction's drop at 0.62 nA, and the pair
balances when T stands n Vt ln 9 above RR, since the RR-side device is nine times wider. The
rectifier's drop at a few tens of nanoamperes lies above the replica's by n Vt times the log of
the ratio of their current densities, which is proportional to absolute temperature, and so is
the pair's offset. RR plus the offset therefore follows the rectifier's drop at a fixed current
over temperature, although each drop alone falls as it warms. The junction current left at the
zero crossing of the source current is 31 to 38 nA at every corner (the study's section on the
terminal at the crossing). We put the threshold 22 to 32 mV above the terminal's height at the
crossing (section Hand comparisons), and the comparator's lag takes most of that back.

Three choices are not what one would draw first.

- The replica is 5 x 5 um, not the rectifier's 10 x 10 um at a lower density. The kit's area and
  sidewall currents follow different temperature laws, so only the rectifier's ratio of area to
  perimeter tracks exactly. In the study's table a 5 x 5 drifts by -6.9 mV at 85 C and +1.7 mV at
  -40 C. A 10 x 10 at 0.62 nA would sit at 0.1 V at 85 C, where ngspice-45 steps the kit diode's
  junction charge, and the runs stopped there.
- The pair is at l = 1.5 um. At 3 to 4 um the kit's 5 V NMOS loses subthreshold slope when hot, so
  its offset stops scaling with temperature. Its bodies sit on the common source, so n does not
  move with V_REC. In layout both need isolated p-wells.
- RR is a node of about 50 Mohm, and the wide input device couples it to the common source at
  every swing of T. The MiM capacitor to VREC holds it; without it, three of twenty mismatch
  samples stopped ngspice at the bench's flip.
- The extraction added junction and wiring capacitance to the high-impedance nodes of the pair and
  the second stage. On the first layout CUT fell 100 to 216 us late at the four corners, and the
  output inverter, driven by the second stage's slow edge, drew as much again from VDD_LV as the
  cell drew from VDD_HV. We doubled the tail, widened the RR-side device from seven to nine times
  the T side to raise the threshold against the lag, and gave the inverter 4 um channels.

The replica diode must be simulated with rs_int = 0, as every kit diode in our benches is (design
review R15). With the kit's default series resistance the DC operating point put RR at VSS and CUT
high with T below VREC.

## Figures

On the extracted cell and signoff's extraction of bf_fbr, from `signoff run
signoff/bigflip_cutoff_sky130.toml` on the tree that brought the layout, 2026-12-21, which ended
SIGNOFF OPEN. Errors are negative when CUT falls before the zero crossing. The cut-off bench is
benches/cutoff.py; the study's section Runs describes its fixture and its ideal flip.

| corner | error at 1.0 V | at 2.25 V | at 3.5 V | t_err | p_nw | highest VP over VREC without flips | CUT rises without flips |
|---|---|---|---|---|---|---|---|
| tt | -19.8 us | -28.9 us | -44.7 us | 44.7 us | 18.68 nW | 243.4 mV | 0 |
| ss_hot | +60.5 us | +55.3 us | +40.1 us | 60.5 us | 15.87 nW | 237.9 mV | 0 |
| ff_cold | -59.8 us | -69.8 us | -84.8 us | 84.8 us | 22.24 nW | 244.1 mV | 0 |
| sf_cold | +19.1 us | +10.2 us | -4.8 us | 19.1 us | 18.68 nW | 244.3 mV | 0 |

| row | limit | worst | where | margin |
|---|---|---|---|---|
| t_err, 20 mismatch samples at tt | 150 us | 189.8 us | sample 13 | -39.8 us, not met |
| t_err_corners | 150 us | 84.8 us | ff_cold | 65.2 us |
| power | 40 nW | 22.24 nW | ff_cold | 17.76 nW |
| power_tt | 20 nW | 18.68 nW | tt | 1.32 nW |
| cut_without_conduction | 0 | 0 | every corner | |

Over the twenty samples CUT falls from 189.8 us early to 55.2 us late, and samples 13 and 10 fall
189.8 and 164.9 us early. The samples draw 16.1 to 23.5 nW, which no row holds. The planted fault
(tests/faults/cutoff_replica_shorted.patch) shorts the replica in both the schematic and the
layout, which puts the threshold at VREC plus the pair's offset. Before the layout signoff's fault
run found t_err failing with it; on the extracted cell signoff does not judge it while t_err
misses without it.

## Hand comparisons

**Bias against power.** A DC operating point of the schematic at tt, with T 0.25 V under VREC and
again 0.55 V over it, draws 3.50 and 3.35 nA from VDD_HV and 2 pA from VDD_LV, 17.5 and 16.8 nW.
The branches add up to it: 0.66 and 0.90 nA in the multiplier, 0.62 nA in the replica, 1.14 nA in
the tail and 0.14 nA in the second stage's sink while O2 is high. The bench's p_nw on the extracted
cell at tt is 18.68 nW, 7 to 11 % above the static figure; the rest is the second stage and the
output inverter crossing over once a period each way, and the swings of the internal nodes.

**Timing against the terminal.** A DC sweep of T at V_REC = 1.0 V puts the threshold 433.3, 281.3,
583.2 and 577.3 mV above VREC at tt, ss_hot, ff_cold and sf_cold, 22 to 32 mV above the terminal's
height at the crossing (401.6, 259.1, 555.1 and 555.1 mV). In the bench on the extracted cell CUT
falls with the terminal at 405.3, 245.0, 564.2 and 551.7 mV, 19 to 36 mV under the threshold,
which is the comparator's lag at its nanoampere currents, largest at ss_hot. After the crossing the
terminal falls by I w t^2 / (2 Cp), 0.888 V/ms^2, which at ss_hot gives 3.3 mV in the 60.5 us of
the error, against the 14.1 mV the bench shows. The junction still drains Cp into VREC for a few
hundred microseconds after the crossing, as the study found at 250 us (77.1 mV simulated against
55.5 mV).

**Timing against the loss.** A flip dt away from the crossing loses (w dt)^2 / 4 of the half
period's 2 Cp Voc, and a charge-sharing flip twice that when early (the study's section on the
loss). The worst corner, ff_cold at 84.8 us early, costs 0.16 % by the first and 0.32 % by the
second. The worst sample, 189.8 us early, costs 0.80 % and 1.6 %.

## Time

On the extracted cell one bench invocation takes 21 to 27 s of ngspice CPU, against 1.4 s on the
schematic. Loading the devices takes 3 of the 4.5 s of one transient. The 75 segments of the
resistor, each a voltage-dependent body with two parasitic capacitors in the kit's model, are most
of those devices, but we have not timed them alone. In the run above the benches took 485 s,
8.1 CPU-minutes, and the fault reruns the twenty samples. In the run of .ci/run on a clean clone
of 099d8d1, on one worker, the benches took 556 s of ngspice CPU and the fault check 407 s of wall
time, so the configuration takes about 16 CPU-minutes against the 10 of its line in the
architecture's budget. signoff/pending holds no budget, so this note says it.

## Where it is weak

- t_err also fails at the slow and cold crossing (ss, -40 C, VDD_HV 4.5 V, VDD_LV 1.62 V), because
  the comparator is slowest there. At V_REC = 3.5 V CUT does not rise at all in the half period,
  so there is no fall to start the flip. We ran the cut-off bench outside signoff on d4e92fe with
  `--limits tests/cases/cutoff/slow_cold.toml --corner ss_cold`, which holds that crossing at the
  typical capacitor corner. CUT rose 1.6 to 1.7 ms after the terminal started to conduct and fell
  70.1 and 55.2 us late at 1.0 and 2.25 V. At 3.5 V the conduction starts latest, and the bench
  stopped on the missing fall. signoff runs the bench at the four locked corners only,
  so its report cannot show this.
- Two of the twenty samples put the fall more than 150 us early. The input pair, the mirror load
  and the replica's mirror all carry mismatch, and the pair would need more area, which adds
  capacitance and lag. We have not traced which one dominates.
- The margin at tt on power is 1.3 nW, and the comparator's lag, not its threshold, sets the error
  at ss_hot.
- The configuration takes about 16 CPU-minutes against its 10.
- Without flips at 85 C the terminal comes to 238 mV over VREC, 43 mV under the threshold there.
  The row cut_without_conduction is judged at the corners only, not over the samples.
- The numbers of the pair are close to an edge of ngspice. Widths of 50 and 80 um stopped runs
  with "timestep too small" at the crossing before the reference hold was added, and the bench's
  flip needed ramped switches.
- The threshold has no hysteresis. The bench's waveforms have no noise, so they cannot show chatter
  near the threshold.
