# bigflip_sg13g2_n4 on its extracted netlist

bigflip_sg13g2_n4 is the SG13G2 instance: N = 4 flying capacitors of 16 bf_mim_unit each, ten
switch cells and the rectifier, 578.4 by 632.33 um (docs/layout.md). Each unit is a 30 um cmim
over fingers of its two plates, and the fingers carry most of the capacitance. signoff's
extraction reads them at 10.61 pF a unit, which gives Ck = 191.4 pF, while a field solution of
the kit's stack gives 5.76 pF and Ck = 113.8 pF (study SG13G2 flying capacitors). So every
figure below comes twice: as signoff measures it, and at the fingers' field value from `make
check-fingers`, which is what we expect in silicon.

Every locked row of the specification is stretch in this release. The project's own unloaded
rows bind the configuration, with SG13G2's V_REC,max of 2.0 V. signoff runs the same flip, leak,
power and unloaded benches as on SKY130, on the project's own extraction of the instance, which
gives the rectifier's isolated diodes their drawn size (docs/cells_sg13g2.md).

## Figures per corner

views/bigflip_sg13g2_n4/datasheet.md gives every row at every corner with its limit and margin,
generated from CI's sign-off run and, at the fingers' field value, from `make check-fingers` of the
same run, and this note does not repeat them. The run `signoff run signoff/bigflip_sg13g2_n4.toml
-j 4` on 2026-12-21, on the tree that added the field-value check, with the machine otherwise
idle, ended SIGNOFF OPEN, with only the two LVS rows of signoff/pending open.

Every row holds at every corner. The bias-flip maximum is bound-limited at V_REC,max = 2.0 V at
every corner, between 324 and 339 nW of net power. The baseline is poor on this kit: the
dantenna bridge drops 0.59 V at tt and 0.73 V at -40 C, so bf_fbr alone gives 22.7 nW at tt and
10.3 nW at -40 C, and p_ratio is large at the cold corners for that reason.

## At the fingers' field value

`make check-fingers` (benches/finger_check.py) copies the extracted netlist and takes the
fingers' excess, 16 times (10.61 - 5.76) pF = 77.6 pF, off the capacitor between each plate and
VSS. It confirms from the copy that each plate fell by that amount within 1 %, then runs the flip
bench and the power bench's bias-flip grid on the copy at every corner. Both start the plates at
the steady state of the field value's Ck. The baseline, bf_fbr alone, is not in the copy's
changes, so the check takes it from the sign-off run. Its tests (tests/test_finger_check.py)
lower a copy 10 % too far and 10 % short, and both fail the confirmation, as does a netlist
without the plate capacitors.

The Verilog-A model of this instance carries the fingers at their field value, so the check also
gives the figures that `make check-model` holds the model to. On the same copy it runs the leak
bench at the leak row's 85 C and, with the low terminal one diode drop below VSS, at each corner's
own temperature, and the power bench's point with every phase low at the V_REC of the sign-off
baseline's best point. It writes each corner's power.json in the power bench's shape, with the
baseline from the sign-off run. These runs add about 80 s of CPU. In a local run with four
workers the check took 450 s of ngspice CPU in all, against 365 s for the flip bench and the
bias-flip grid alone in the run before it.

In the run right after that sign-off run, eta_err was measured against the sizer's prediction at
the field value, eta_F = N Ck / (Cp + (N + 1) Ck) with Ck from 111.7 to 116.0 pF over the
capacitor corners, 0.6050 to 0.6105. At the field value eta_f fell by about 0.06 at every corner
and the row still held, p_ratio fell by 5 to 6 %, and eta_err stayed under 0.01, so the model
follows the capacitance that the fingers actually give. The datasheet gives each corner's figures
beside signoff's.

## The power bench on this kit

The bench is the one of docs/bigflip_sky130_n4.md, with three differences that follow the kit.

- **Baseline grid.** It keeps the points of 0.1 to 0.9 V that lie under the bridge's open-circuit
  voltage, Voc - 2 V_D, with V_D the start estimate at the corner's temperature. At -40 C that
  leaves 0.1 to 0.4 V. A point above open circuit only drains the transducer's start charge and
  never settles, as the point at 0.7 V did in an earlier run (2.44 to 0.28 nW over four periods).
- **Retries.** A run that stops with "timestep too small" is tried again with another maximum
  step, slower phase edges (5, 10, then 20 ns) and last a reltol of 1e-4. The dantenna bridge
  at 85 C stopped at every maximum step at the default reltol, and the same deck ran through
  with a slightly different step. At ss_hot the sign-off run needed a later try at seven of
  the nine baseline points, the tight reltol at one of them, and a second try at one bias-flip
  point.
- **Fewer points.** The bias-flip grid is 1.0, 1.5 and 2.0 V. With every phase low the block
  starts at four periods, since it never settled in two, and at -40 C its charge per half period
  scattered by about 3 % at the default reltol, so an unsettled point gets one run at 1e-4.

## Hand comparisons

Each is a pytest case in tests/test_block_benches_sg13g2.py, which runs the bench and the switch
characterisation afresh at tt. The figures are from its run on 2026-12-21.

| figure | bench | second estimate | ratio | how the estimate is made |
|---|---|---|---|---|
| e_drv_pj at tt | 22.54 pJ | 25.40 pJ | 0.89 | nine on-off cycles of one switch cell, each 1.537 pJ of gate charge (141.10 fF of switched gate capacitance times 3.3 V squared), 1.247 pJ of crowbar current from the cell's energy run and 0.039 pJ from VDD_LV |
| loss_pct, tt at 85 C | 0.01537 % | 0.01512 % | 1.02 | the extracted switch cell's off current into A with 2.49 V across (24.64 pA) less that with 2.49 V on both pins (2.61 pA), times 3.333 ms, over 195.13 pF times 2.49 V |
| eta_err inputs | | | | sizing.json equals a fresh `bigflip size --kit sg13g2` run, and its eta_F at each capacitor corner equals N Ck / (Cp + (N + 1) Ck) with that corner's realised Ck to 1e-5 |
| source charge per half period | 719.98 pC | 720.00 pC | 1.000 | 2 Cp Voc, at all seven baseline points |
| p_fbr_uw at tt | 22.70 nW | 18.08 nW | 1.26 | f Cp (Voc - 2 V_D)^2 with V_D = 0.5909 V, the charge-weighted drop of the same run at its best point, 0.5 V |

The source charge is held to 1 % and the other bands are 0.75 to 1.33, as on SKY130. The plate
capacitance of the leak estimate needs care on this kit. The sizer's 191.44 pF already counts
the fingers, and the extraction carries the same fingers as wiring from the plate to VSS, so
the estimate takes the sizer's figure less the fingers (169.76 pF) and adds the plate's
extracted wiring (173.45 pF). Counting the fingers twice would give a ratio of 1.90. The leak
run of the switch cell holds A at 2.49 V here, V_REC,max plus the hot drop, as the leak bench
does. The baseline reads 26 % above its formula, as on SKY130 (25 %), for the same reason: the
kit diode conducts before V_REC + 2 V_D.

## Time per bench and corner

ngspice CPU seconds from CI's run of `.ci/run` on a clean clone at the commit that made the
pytest target build the instance's own extraction, as `make budget` and `make check-fingers`
print them. CI ran the configuration beside the other three and the finger check with eight
workers on the eight cores.

| bench | tt | ss_hot | ff_cold | sf_cold |
|---|---|---|---|---|
| flip | 53.4 | 52.9 | 55.6 | 62.0 |
| leak | 3.4 | 3.3 | 2.6 | 3.4 |
| power | 88.5 | 103.2 | 93.7 | 125.2 |
| unloaded | 20.5 | 18.0 | 18.1 | 29.3 |
| check-fingers flip | 58.3 | 56.6 | 56.9 | 67.4 |
| check-fingers bias-flip grid | 81.8 | 80.0 | 71.9 | 92.1 |

The configuration's benches took 733 s and the finger check 565 s, 21.6 CPU-minutes of ngspice.
Three later CI runs gave 686 and 557 s (at 1e3842d), 743 and 579 s (at 9d8997e) and 649 and 426 s
(at 68dafed), so the two took 17.9 to 22.0 CPU-minutes of ngspice over the four runs. CI does not
measure the CPU time of DRC, LVS, extraction and the faults. In a local run of the configuration
alone they took 276 s, which brings the two to about 22.5 to 26.6 CPU-minutes, over the 25 of the
SG13G2 line in the architecture's budget in three of the four runs. So the line is not met yet,
and signoff/pending says so. CPU seconds on this machine move by up to 40 % with load (the flip
bench took 40 to 46 s of CPU in a run beside few others and 50 to 63 s in CI).

## Verilog-A model

views/bigflip_sg13g2_n4/ holds a Verilog-A model of this instance and its corner cards (docs/views.md).
`make check-model` runs the flip, leak and power benches on it at every corner and holds each
figure to the block's from `make check-fingers`, since the model carries the fingers at their field value. One period of the power bench's bias-flip point at V_REC,max
at tt takes 0.076 s of CPU on the model against 9.37 s on the extracted netlist, a ratio of 123, in the
run of `.ci/run` on a clean clone of afa4c1d (docs/views.md).

## Weak points

- LVS of bf_fbr and of the instance stays open as 'tool:' rows: Magic sizes the isolated diodes
  by their p-wells. PEX uses the project's own extraction.
- The field value is a field solution, not a measurement. bf_finger_test is the structure that
  would settle it.
- At ss_hot the baseline and one bias-flip point need retries. The figures of a retried point
  agree with their neighbours, but the cause inside ngspice is not traced.
