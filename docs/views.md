# Hand-over views

A chip team takes one folder per instance, views/INST/. Every file in it is generated and
committed with its generator. signoff's rebuilt check holds the LEF, the symbol and the model to the
files CI builds, and `make check-datasheets` holds the datasheet and its plot to CI's run.

| file | what it is | written by |
|---|---|---|
| INST.lef | the abstract: outline, pins, obstructions | `bigflip tile` |
| INST.sym | the xschem symbol | `bigflip symbol` |
| INST.va | the Verilog-A model of the block | benches/model/cards.py |
| INST.cards | the model's corner cards, one ngspice `.lib` section per card | benches/model/cards.py |
| datasheet.md | the datasheet, from the sign-off run and the project's own checks | views/datasheet.py |
| power.svg | net bias-flip power against V_REC at every corner, with the baseline and the model | views/datasheet.py |

bigflip_sky130_n4, bigflip_sky130_n8 and bigflip_sg13g2_n4 have all six, and views/sweep_eta.svg,
eta_F against N from the sweep on both kits, stands beside their folders. The stacked bank has the
LEF, the symbol and a shorter datasheet.

## The datasheet

`make datasheets` runs views/datasheet.py, which reads what `make test` leaves in build/ and
writes every datasheet and plot. It needs all of its inputs, so it comes after the runs below, and an
input that is missing, garbled or at odds with another stops it before anything is written.

| input | written by |
|---|---|
| build/signoff/INST/report.json and spec/values.csv, and per corner spec/power/CORNER/power.json and spec/flip/CORNER/command.log | `make signoff` |
| build/INST/sizing.json and build/INST/INST.spice | the instance's build |
| build/benches/power_model/INST.json, for bigflip_sky130_n4 and bigflip_sky130_n8 | `make check-power-model` |
| build/benches/check_stack/report.json | `make check-stack` |
| build/benches/check_fingers/report.json and power_CORNER/power.json | `make check-fingers` |
| build/model_check/comparison.json | `make check-model` |
| build/model_check/speed/speed.json | `make views` |
| build/sweep/results.json | the sweep, in `make pytest` or `make sweep` |
| signoff/INST.limits.toml, signoff/INST.toml, signoff/pending, kits/KIT.toml, views/INST/INST.lef, tests/known_misses.md | the repository |
| target/release/bigflip | `make tool`, for the model's power curve |

The datasheet checks its inputs against each other: every row of the limits and the project's own
rows must stand in report.json and values.csv and no other, each row must have a value at every
locked corner, signoff's worst figure must be the one we find, and the LEF's pins must come in the
.subckt line's order. Figures print with a fixed number of significant digits per kind of figure
(DIGITS in the generator), and each margin to the decimals of its value, so a datasheet changes only
when a figure moves beyond its printed digits. On SG13G2 the plot and the stand-in figures come from
`make check-fingers`, at the fingers' field value.

`make check-datasheets` (tests/datasheets, after `make views` in `make test`) writes everything again
into a temporary folder. It fails when a committed datasheet differs outside its CPU block, when that
block is missing, when a row of report.json or values.csv has no figures in the datasheet, or when a
plot differs by a byte. CPU times move with the machine's load, so each datasheet keeps them between
`<!-- cpu -->` and `<!-- /cpu -->`, which the test checks for presence alone. A committed datasheet
cannot hold its own commit's hash, so it names its run by signoff's verdict and the input hashes of
report.json, and CI's log gives the commit and the date. The plots are matplotlib SVG with their text
left as text, a fixed svg.hashsalt and no date, so one build gives one file byte for byte.

To write or check the views from another checkout's build, such as a copy of CI's, we pass
`--root` to the generator or set `DATASHEET_ROOT` for the test.

## The symbol

The tool writes the symbol from the same port list as the netlister, so its pins come in the
.subckt line's order and xschem's @pinlist follows it. VP, VN and VREC sit on the left, VDD_HV and
VDD_LV on top, VSS at the bottom and the phase inputs on the right, each with its direction. The
symbol is a subcircuit whose definition comes from the model's card or the extracted netlist, so it
carries a spice_sym_def comment and xschem does not look for a schematic under it.

tests/test_symbol.py (with benches/symbol_check.py) places each symbol in a testbench, netlists it
with xschem in batch mode and holds the instance line's nets to the .subckt line of
build/INST/INST.spice, pin by pin. A copy with two pins swapped fails.

## Using the model

The model needs no kit models. Compile it once and load it before the netlist is read, then include
the card of the corner and instantiate the subcircuit as the block:

```
openvaf views/bigflip_sky130_n4/bigflip_sky130_n4.va -o bigflip_sky130_n4.osdi
```

```
* .spiceinit
osdi bigflip_sky130_n4.osdi
```

```
.lib views/bigflip_sky130_n4/bigflip_sky130_n4.cards tt
.temp 27
Xfront vp vn vrec 0 vdd_hv vdd_lv phi_p1 phi_p2 phi_p3 phi_p4 phi_n1 phi_n2 phi_n3 phi_n4 phi_0p phi_0n bigflip_sky130_n4
```

A card holds at the temperature its header names and nowhere else. The cards are the locked
corners of the instance's limits at their own temperature, named like the corner, and the same
corners at the leak row's 85 C, named like `tt_85c`. The flying capacitors take the realised
capacitance of the corner's capacitor density. On SG13G2 that is the fingers' field value (design
review R21), so the SG13G2 model is the silicon estimate, not signoff's extraction.

## What the model holds

The subcircuit wraps one Verilog-A device whose extra pins are the top plates, so a bench can
start a plate with `.ic v(xdut.plate1)` as it does on the extracted block. Inside it:

| part | law | from |
|---|---|---|
| flying capacitors | a capacitor from each top plate to VSS | the sizer's realised Ck plus every extracted capacitor on the plate net |
| terminal wiring | a capacitor from VP, VN and VREC to VSS | every extracted capacitor on the net |
| closed channel | conductance against the common-mode voltage, linear between points 0.2 V apart | bf_switch closed, 10 mV across, common mode swept |
| open channel | the logarithm of I / (1 - exp(-Vds / 25 mV)) in a table over the lower pin (-0.6 to 0 V) and Vds (0.05 to 4.5 V), bilinear, falling past VSS | bf_switch open, the lower pin swept and the step to the higher pin swept |
| pass terminal junctions | an exponential per pin, A and B apart, since the pass devices' fingers give them diffusions of different size | bf_switch open, one pin swept under VSS with the other just above it |
| pass terminal leakage | a constant and a conductance per pin, and 1 fS more so that an isolated plate has a DC path | bf_switch open, both pins at one voltage |
| drain leakage | the current VDD_HV feeds each open pass terminal, linear in its logarithm over the terminal's voltage | VDD_HV's current with both pins at one voltage |
| gate drive | each phase edge charges an inner gate node from VDD_HV in about 2 ns, and the switch conducts in proportion to that node | the charge VDD_HV gives one edge of a toggled switch |
| static supply current | VDD_HV and VDD_LV, open and closed | the operating point of an open and a closed switch |
| rectifier | an exponential into VREC from each terminal, one from VSS into each terminal (the kit diode and the deep n-well's junction together), and the reverse leakage of both | bf_fbr swept forward and reverse |

The switch laws come from one ngspice run of benches/model/card.sp per kit and card on the
extracted bf_switch and bf_fbr, about 8 s of CPU each and 14 runs in all. cards.py prints the worst
error of each fit over its range.

## How it is held to the block

benches/model/run.py runs the project's flip, leak and power benches on the model, with the same
runners and decks as on the extracted block. The leak runs twice, held at 85 C as the leak row
asks and with the low terminal one diode drop under VSS at the corner's own temperature. The power
bench runs the block with every phase low and its bias-flip grid. The bf_fbr baseline is not
compared, since that bench runs the extracted bf_fbr on both sides, so the point with every phase
low takes the baseline maximum's V_REC from the block's own record.

`make check-model` (benches/model/compare.py through pytest tests/views) holds every figure at
every locked corner to the extracted block. On SKY130 the block's figures come from the sign-off run,
whose leak_below bench prints the leak with the low terminal under VSS. On SG13G2 they come from
`make check-fingers`, which runs the same benches on the extracted netlist with the fingers at their
field value.

| figure | tolerance |
|---|---|
| flip.eta_f | 0.01 |
| flip.t_seq_us | 15 % |
| flip.e_drv_pj | 10 % |
| leak.loss_pct, held and with the low terminal under VSS | 20 % |
| every bias-flip point's net power | 3 % |
| power into VREC and supply draw with every phase low | 3 % |

Two patches in tests/faults, each applied to a copy of the tt card of bigflip_sky130_n4, show that
the comparison has teeth: R_on ten times too high fails t_seq, and the drivers' charge halved fails
e_drv. tests/faults/make_model_patches.py rewrites both from the committed cards.

## Figures

The figures below come from `.ci/run` on a clean clone of afa4c1d, which ended green with
bigflip_sky130_n4 and bigflip_sky130_n8 signed off. Each entry is the worst error over the four
corners, model against block, with the corner where it falls. Every figure is within its tolerance
but the SG13G2 supply draw with every phase low at 27 C and -40 C (see Weak points).

| figure | bigflip_sky130_n4 | bigflip_sky130_n8 | bigflip_sg13g2_n4 |
|---|---|---|---|
| eta_f | +0.0002, sf_cold | +0.0001, ff_cold | -0.0074, ss_hot |
| t_seq | +1.07 %, sf_cold | +0.92 %, ss_hot | -1.11 %, ss_hot |
| e_drv | -2.90 %, ss_hot | -2.33 %, ss_hot | -1.97 %, ff_cold |
| leak, held at 85 C | +0.57 %, ss_hot | +0.57 %, ss_hot | -9.49 %, sf_cold |
| leak, low terminal under VSS | +0.11 %, ff_cold | +0.11 %, ff_cold | -0.02 %, sf_cold |
| bias-flip net power, every point | +0.18 %, ff_cold | +0.11 %, ff_cold | +2.27 %, ff_cold |
| power into VREC, every phase low | -0.38 %, sf_cold | -0.75 %, sf_cold | +1.96 %, sf_cold |
| supply draw, every phase low | +0.12 %, tt | +0.11 %, tt | -16.4 %, sf_cold |

The model's benches take 5.9, 12.7 and 4.2 s of ngspice CPU for the four corners of the three
instances, and the 14 characterisation runs behind the cards 204 s, in that run. With the timing
of `make views` (33 s of wall time) and xschem's pin test, the hand-over views took about 4.4
CPU-minutes against the 5 of their line in the architecture's budget.

`make views` times one period of the power bench's bias-flip point at V_REC,max at tt, on the
model and on the extracted netlist, with benches/model/speed.py. CPU times move with the machine's
load, so the ratio is the figure to read. In the same CI run:

| instance | model | extracted netlist | ratio of CPU time |
|---|---|---|---|
| bigflip_sky130_n4 | 0.121 s | 5.51 s | 46 |
| bigflip_sky130_n8 | 0.273 s | 17.7 s | 65 |
| bigflip_sg13g2_n4 | 0.076 s | 9.37 s | 123 |

## Weak points

- On SG13G2 the block's supply draw with every phase low is not reproducible to 3 % at 27 C and
  -40 C. Its VDD_HV current swings within each period by about 70 to 280 times its mean, and the
  four period means of one run spread by more than the tolerance. The model's figure lies inside
  that spread, and the three cases stand in tests/known_misses.md.
- The model leaves out the charge VDD_LV gives at each phase edge, which is 6 to 11 % of VDD_HV's,
  so e_drv reads 1 to 3 % low. It also leaves out the level shifter's delay of a few nanoseconds.
- The closed channel is a conductance at the common-mode voltage, so a closed switch with volts
  across it does not saturate. The flip figures hold all the same, since the slots settle on the
  small-signal tail.
- The SG13G2 flying capacitors at ss_hot come out 0.007 lower in eta_f than the block, the largest
  eta_f error of the three models. The sizer's high capacitor density for cmim is the one thing the
  model takes from it at that corner, and the block's eta_err there is also the largest of its
  corners, so we suspect that density; we have not run a test of it.
- Outside the characterised ranges the laws extrapolate: a pass terminal under -0.6 V, above
  VDD_HV less 0.3 V, or a temperature other than the card's.
