# bigflip

bigflip builds the front end of a vibration harvester: a capacitor-only synchronized bias-flip
rectifier. At each zero crossing of the transducer current, a bank of N on-chip flying
capacitors takes charge off the transducer one capacitor at a time, the transducer is emptied
to ground, and the capacitors give the charge back in reverse order, so the transducer voltage
changes sign without spending the source's own charge. The block holds the flying-capacitor
bank, its switch array with level-shifted drivers, and a passive full-bridge rectifier.

The tool is a Rust workspace. From transducer data and a kit file it sizes the bank, writes the
leaf parameters and schematics, and writes the SPICE netlist, top-cell GDS and LEF of an
instance, tiled from hand-drawn leaf cells.

## Quick start

With the tools below installed and `PDK_ROOT` pointing at the kits:

```
make          # the tool, the leaf cells of both kits and every instance, into build/
make test     # cargo test, the layout rules, pytest with the sweep, sign-off and the own checks
```

`bash .ci/run` does the same from a clean clone, installing what it needs first, and prints the
open rows of signoff/pending, the known misses and the time of each step.

## What a chip team takes

Each instance has a folder views/INST/ with its LEF, its xschem symbol, its Verilog-A model with
the model's corner cards, and its datasheet, which gives every figure of the sign-off run and
names that run. docs/views.md says how to use the model.

## State of each configuration

| configuration | state |
|---|---|
| bigflip_sky130_n4 | SKY130, N = 4, Ck = Cp = 180 pF. Signed off: `signoff run` ends SIGNOFF PASS, every binding row met at every corner on the extracted netlist. |
| bigflip_sky130_n8 | SKY130, N = 8. Signed off, with the project's own unloaded rows binding and every locked row stretch and met. |
| bigflip_sg13g2_n4 | IHP SG13G2, N = 4. Tiled, DRC clean and measured by every bench at every corner; SIGNOFF OPEN, since LVS of the rectifier's isolated diodes and the extraction of the flying capacitors' fingers stand as 'tool:' rows in signoff/pending with the project's own checks in their place. Every locked row is stretch in this release. |
| bigflip_sky130_stack | The stacked bank of four 180 pF capacitors, two MiM units in series each (docs/bigflip_sky130_stack.md). SIGNOFF OPEN on one 'tool:' row, c_err, which `make check-stack` holds on the extracted netlist less Magic's term inside each MiM. |
| bigflip_cutoff_sky130 | The cut-off comparator of the next release's control (docs/cutoff_sky130.md), drawn in Magic, DRC and LVS clean. On the extracted cell every row holds at every locked corner, while two of the 20 mismatch samples fall more than 150 us early and t_err fails at the slow and cold crossing; SIGNOFF OPEN, with that row and the planted fault, which signoff judges only once the row passes, in signoff/pending. |

## Commands

| command | does |
|---|---|
| `make` | builds bigflip_sky130_n4 into build/: the tool, the leaf cells, the sizing report, the netlist, the xschem symbol, the LEF and the merged GDS, and the SG13G2 part below |
| `make bigflip_sky130_nN` | the same for one SKY130 instance, N = 1, 2, 4 or 8 |
| `make bigflip_sky130_stack` | the stacked bank: four 180 pF capacitors of two MiM units in series, sized from tests/cases/stack_9v.toml, tiled alone |
| `make symbols` | the xschem symbols of the four hand-over instances, bigflip_sky130_n4, bigflip_sky130_n8, bigflip_sg13g2_n4 and bigflip_sky130_stack |
| `bigflip symbol` | takes the options of `bigflip netlist` and writes build/INST/INST.sym, the instance's xschem symbol, whose pins follow the .subckt line |
| `make leaves-sky130` | the SKY130 leaf cells and their schematics |
| `make sg13g2` | the SG13G2 leaf cells (`make leaves-sg13g2`), the test cells of the capacitor and rectifier studies, and bigflip_sg13g2_n4 tiled whole |
| `make test` | runs cargo test, the layout rules, pytest with the sweep, `signoff run` on every configuration, the power model check, the stacked bank's and the SG13G2 fingers' own checks, the Verilog-A models' check, `make views`, the datasheets' staleness test, and prints each bench's CPU time per corner |
| `make rules` | runs the project's own layout rules: substrate ties on both kits' switch cells and on the SKY130 cut-off comparator (`make check-ties`) and the isolation ties of both kits' rectifier cells (`make check-isolation`, `make check-isolation-sg13g2`) |
| `make characterise` | characterises both kits' extracted switch cells and the SKY130 rectifier's diode drop |
| `make sim BENCH=flip CORNER=tt` | runs one block bench (flip, leak or power) on the extracted bigflip_sky130_n4 at one corner of its limits, outside signoff |
| `make check-stack` | runs the stack bench on the extracted stacked bank less Magic's met4-over-met3 term inside each MiM, at every corner |
| `make check-fingers` | runs the flip and leak benches and the power bench's idle point and bias-flip grid on the extracted bigflip_sg13g2_n4 with its flying capacitors' fingers at their field value, at every corner, after sign-off |
| `make views` | builds the Verilog-A models of bigflip_sky130_n4, bigflip_sky130_n8 and bigflip_sg13g2_n4 with their corner cards and the symbols, and times one power-bench period on each model against its extracted netlist |
| `make datasheets` | writes views/INST/datasheet.md and its power plot for the three measured instances, the stacked bank's datasheet, and views/sweep_eta.svg, from the runs that `make test` leaves in build/ (views/datasheet.py) |
| `make check-datasheets` | regenerates the datasheets and plots from build/ and fails when a committed one differs outside its CPU block or misses a row of the sign-off report |
| `make check-model` | runs the benches on each Verilog-A model at every corner and holds its figures to the extracted block's, after sign-off and `make check-fingers` |
| `make budget` | prints the ngspice CPU time of each bench and corner in the last sign-off run of every configuration |
| `make sweep` | runs the sweep alone: the tool's eta_F and triboelectric power maximum against ngspice at N = 1, 2, 4 and 8, on SKY130 from the leaf schematics and on SG13G2 from its extracted leaf cells with the fingers at their field value |
| `make teng` | runs the triboelectric bench on the extracted bigflip_sky130_n4 at tt, outside CI |

`bigflip params --kit sky130` reads kits/sky130.toml and writes build/params/sky130.tcl and
.json (read by the leaf generators) and the leaf schematics in build/cells/sky130/. With
`--kit sg13g2` it writes build/params/sg13g2.py for the KLayout generators instead of the Tcl
file.

`bigflip size --kit sky130 --case tests/cases/piezo_180p.toml --stages 4` sizes the bank for a
transducer case and writes the predictions (eta_F, power maxima, steady-state capacitor
voltages, bank area) to build/bigflip_sky130_n4/sizing.json, with a short table on the terminal.
docs/sizing.md describes the model behind it.

`bigflip netlist` and `bigflip tile` take the same options as `bigflip size`. The first writes
build/INST/INST.spice, one subcircuit that includes the leaf schematics, and beside it
build/INST/signal_nets.txt, the nets that meet a pass-device junction or an upper diode, one a
line. The second reads the leaf GDS files from build/cells/KIT/ (or `--leaves DIR`), writes the
top cell build/INST/INST_top.gds and the abstract build/INST/INST.lef, and prints the outline
and its own run time. make then merges the top cell and the leaf cells into build/gds/INST.gds with
cells/merge.py. docs/layout.md describes the floorplan.

`bigflip power --kit sky130 --case tests/cases/piezo_180p.toml --eta ETA --diode-drop VD --vrec V`
prints the model's bias-flip power of a piezoelectric case at one V_REC, and its maximum within
the kit's V_REC,max, as `name = value` lines.

The flip, leak and power benches (benches/flip.py, leak.py and power.py with their decks) are
what signoff runs on the extracted instance at every corner. Each prints its figures as
`name = value` and exits non-zero when a run fails or a figure cannot be made. `make sim
BENCH=power CORNER=ss_hot` runs one of them alone. After sign-off, `make test` runs
`make check-power-model`, which compares the power bench's bias-flip points at tt with `bigflip
power` fed with the flip bench's eta_f, at N = 4 and N = 8. `python3 benches/crossings.py` runs
the benches once at the corner crossings of benches/crossings.toml, outside CI.
docs/bigflip_sky130_n4.md, docs/bigflip_sky130_n8.md and docs/bigflip_sg13g2_n4.md give their
figures for the three instances.

The three measured instances also have a behavioural view. views/INST/INST.va is a Verilog-A
model of the block, and views/INST/INST.cards holds one ngspice `.lib` section per corner card,
each defining `.subckt INST` around the compiled model. benches/model/cards.py fits the cards to
the extracted switch and rectifier cells and the instance's extracted capacitances, and
benches/model/run.py runs the flip, leak and power benches on the model at one corner in about a
second of CPU. `make check-model` (benches/model/compare.py, run by pytest tests/views) holds
each figure to the extracted block at every corner: to the sign-off run on SKY130, and to `make
check-fingers` on SG13G2, since that model carries the fingers at their field value. Its table and
tolerances are in build/model_check/comparison.json. docs/views.md describes the views, how to use
the model, and its figures.

The triboelectric bench (benches/teng.py with teng.sp and the charge-defined source
teng_source.sp) drives an instance from a triboelectric case and prints the harvested power and
both flip efficiencies at each V_REC of a grid. The sweep (benches/sweep.py, run by pytest
tests/test_sweep.py) writes the tool's netlists for N = 1, 2, 4 and 8 on both kits and compares,
at tt, the flip bench's eta_F with the prediction and the triboelectric bench's power maximum
with the model's. `bigflip power` takes a triboelectric case with `--stages` in
place of `--eta` and prints the model's power, both efficiencies and the start voltages of the
flying capacitors at one V_REC. docs/sweep.md gives the sweep's figures.

A bad kit file, case file or option stops any of these commands with one line naming the file, the key
and what was expected, and nothing is written.

## Tools it needs

Magic, netgen, KLayout and ngspice with the SKY130 and IHP SG13G2 kits under `$PDK_ROOT`, a Rust toolchain,
Python 3 with venv, and `signoff`, the sign-off command installed on the machine. `signoff run`
judges each configuration in signoff/, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason.

The tiler writes GDS and LEF with the gds21 and lef21 crates from crates.io.

## Layout of the repository

| folder | holds |
|---|---|
| crates/ | bigflip-model (the equations), bigflip-kit (the kit reader), bigflip-netlist (connectivity and the SPICE writer), bigflip-tile (placement, routing, GDS and LEF) and bigflip (the command line) |
| kits/ | kit files: device names, supplies, capacitor data, leaf sizes |
| cells/sky130/ | Magic Tcl generators of the SKY130 leaf cells |
| cells/sg13g2/ | KLayout Python generators of the SG13G2 leaf cells, which place the kit's SG13_dev PCells, and the capacitor study's test cell |
| cells/merge.py | merges an instance's top cell with its leaf cells (KLayout) |
| views/ | hand-over views, a folder views/INST/ for each of bigflip_sky130_n4, bigflip_sky130_n8, bigflip_sky130_stack and bigflip_sg13g2_n4, holding its LEF and xschem symbol and, but for the stacked bank, its Verilog-A model and corner cards, each of which signoff checks against the rebuilt one |
| rules/ | the substrate-tie and deep n-well rules (KLayout Python) |
| benches/ | ngspice decks and their runners: the flip, leak, power and triboelectric benches of an instance, the sweep, the power model check, the corner crossings, switch and rectifier characterisation, and their shared helpers, besides symbol_check.py, which holds each xschem symbol to the instance's .subckt line |
| signoff/ | sign-off configurations, copies of the locked limits, pending rows |
| tests/ | pytest suites, the ideal-switch flip deck, transducer and rule cases, planted faults, known misses, and in tests/views/ the suite that `make check-model` runs after sign-off |
| docs/ | design review table, studies, cell notes, the sizing model, the instance layout and the instance's figures |

The locked specification is copied into signoff/ from the shared lock when it changes, with
`rsync -rl --exclude pending ../shared/lock/ .`, and is never edited here.
