# bigflip_sky130_n4 on its extracted netlist

bigflip_sky130_n4 is the first instance: SKY130, N = 4 flying capacitors of Ck = Cp = 180 pF
(36 MiM units each), ten switch cells and the on-chip bridge, 644.5 by 682.4 um
(docs/layout.md). This note gives the figures of the flip, leak and power benches, which
signoff runs on the netlist it extracts from the merged GDS, at the four corners of the locked
limits. Every binding row of the block is measured and met, and `signoff run` ends with SIGNOFF
PASS for this configuration.

## The benches

The benches are Python runners with a plain ngspice deck beside them (benches/flip.py and
flip.sp, leak.py and leak.sp, power.py and power.sp). signoff calls each runner once per
corner, and the flip runner also once per mismatch sample of the eta_f row. The runner copies
signoff's model header and extracted netlist into its run folder, gives every rectifier diode
rs_int = 0 in that copy and changes nothing else (design-review finding R15), writes the sources and start voltages
of the run, runs ngspice with one thread and works out the figures from the waveforms ngspice
writes. `make sim BENCH=flip CORNER=ss_hot` runs the same runner outside signoff, on
build/extracted/bigflip_sky130_n4.spice.

**Flip bench.** Cp is a bench capacitor between VP and VN, VREC sits at 3.0 V, and V0 = 3.0 V
plus the sizer's typical diode drop of 0.47 V. The four top plates start at the steady state the
tool predicts (2/3, 1/2, 1/3 and 1/6 of V0). Before each flip an ideal bench switch holds the
high terminal at V0 for 1.8 us, standing for the conduction half period, while the low terminal
stays on its ground switch. Six flips of alternating sign follow at the operating timing (2.0 us
slots, 1.8 us on, 0.2 us gap, 1 ns phase edges) and then one more with 50 us windows. eta_p and
eta_n are the last flip of each sign and must agree with the flip before them to 0.002, or the
bench prints nothing and fails. eta_err compares eta_f with the sizer's prediction at the
corner's capacitor density (sizing.json, `eta_f_by_corner`). t_seq_us adds, over the nine slots
of the window flip, the time from the phase edge until V_PT stays within 1 % of its step, plus
the gap. We read V_PT rather than the switched terminal, because the switched terminal settles in
nanoseconds while the held one, pulled below VSS through Cp, is still recovering through its
ground switch. e_drv_pj is the energy from VDD_HV and VDD_LV over the 18 us of a flip,
quiescent current included, the larger of the last two flips.

**Leak bench.** Two copies of the block share one run, one with VP high and one with VN high.
Every top plate and the high terminal start at V_REC,max plus the kit's hot diode drop, 3.5 V +
0.35 V = 3.85 V, VREC sits at 3.5 V, the ground switch holds the low terminal and every other
phase is low. After 3.33 ms (half a period at 150 Hz) loss_pct is the largest change of any
plate's charge, a gain counting as well as a loss. The leak row holds at 85 C, so signoff runs
this bench at every corner's process and supplies with the temperature set to 85 C.

**Power bench.** benches/power.py with benches/power.sp drives the cell under test from the
piezo case piezo_180p (a 339.3 nA sine at 150 Hz beside Cp = 180 pF) and holds VREC with an
ideal source whose current it integrates over whole periods. The baseline is the extracted
bf_fbr alone, at the values of V_REC from 0.1 to 0.9 V in 0.1 V steps that lie under the bridge's
open-circuit voltage Voc - 2 V_D, with V_D estimated at the corner's temperature: all nine at tt
and 85 C, seven at -40 C. Its maximum is the vertex of a parabola
through the best point and its two neighbours, and a best point at either end of the grid stops
the bench as undecided. The block with every phase low is run once, at the baseline's best grid
point, and printed as p_idle_uw beside it. The bias-flip grid has four points, 2.0 to 3.5 V,
with flips that start at every zero crossing of the source in the corrected sequence and the low
terminal on its ground switch between flips. P_flip is the power into VREC less the average
power from VDD_HV and VDD_LV, and p_ratio is the best P_flip over the baseline's maximum. A
bias-flip maximum at V_REC,max is bound-limited and reported so. The flying capacitors and the
terminals start at the voltages the model predicts, with the diode drop the baseline measured at
the same corner. Each point runs two periods, and if they differ by more than 1 % it runs again
from the start with four, whose last two must agree. A point that still differs gets one more run
of four periods at a reltol of 1e-4 before the bench fails. v_headroom is VDD_HV
less the highest voltage, over every block run of the bench, of the nets in
build/bigflip_sky130_n4/signal_nets.txt, which the netlister writes: VP, VN, VREC and the four
top plates.

Every point is one ngspice run with TSTEP 10 ns and a maximum step of 20 us, and the phase
sources' breakpoints resolve the flips. Before we fixed the grids and period counts we timed the
extracted block at tt in trial runs: 5.8 s of CPU per period with a 20 us maximum step and 8.7 s
with 5 us, whose powers differ by 0.02 %. Four copies of the block side by side in one deck took
133 s for three periods, against 18 s for one copy alone, so every point runs alone. A point
that stops with "timestep too small" runs again with a maximum step of 15 us and then 25 us,
because the kit diode's junction charge steps at 0.1 V of forward bias in ngspice-45
(docs/rectifier_sky130.md). No point of the signed-off run needed another maximum step.

**Unloaded run.** The same runner with `--unloaded` puts 100 nF on VREC in place of the source,
starting one half period's rise below V_REC,max. It takes that rise as 2 Cp Voc / 100 nF =
7.2 mV, the whole charge of a half period, which no flip can exceed. A bench phase source samples
V_REC 2 us before each zero crossing and from the first crossing at which V_REC plus the rise
would pass V_REC,max it holds every phase input low for the rest of the run, three periods in
all. The run prints the highest V_REC and VDD_HV less the highest signal net. Two rows of the
project's own configuration hold them: vrec_max at most 3.5 V and v_headroom at least 0.2 V.

## Figures per corner

views/bigflip_sky130_n4/datasheet.md gives every row at every corner with its limit and margin,
generated from CI's sign-off run, and this note does not repeat them. The benches print more
than the rows read. These are the other figures of the run `signoff run
signoff/bigflip_sky130_n4.toml -j 5` on 2026-12-21, on the tree with the minimum-width gate
drivers (docs/switch_sky130.md), which ended SIGNOFF PASS after 1301 s of CPU.

| figure | tt | ss_hot | ff_cold | sf_cold |
|---|---|---|---|---|
| eta_p | 0.6713 | 0.6808 | 0.6594 | 0.6714 |
| eta_n | 0.6714 | 0.6812 | 0.6592 | 0.6715 |
| p_fbr_uw | 0.0401 | 0.0614 | 0.0222 | 0.0222 |
| vrec_fbr (V) | 0.609 | 0.754 | 0.453 | 0.453 |
| p_idle_uw | 0.0282 | 0.0587 | 0.0175 | 0.0177 |
| p_flip_uw | 0.502 | 0.514 | 0.478 | 0.487 |
| vrec_flip (V) | 3.5, bound-limited | 3.5, bound-limited | 3.5, bound-limited | 3.5, bound-limited |

The sizer predicts eta_F = 0.6673, 0.6793 and 0.6535 at the typical, high and low MiM
densities, with the model card's width bias at each (0.055, 0.15 and 0.245 um,
docs/bigflip_sky130_stack.md, section Sizing). The block flips a little better than that
because the extracted plates carry about 8.2 pF of wiring capacitance each on top of the MiM
(docs/layout.md), which the sizer does not count. Every row is met at every corner.

The gate drivers at the kit's minimum width halve the driver energy against the first drivers
of 2 and 4 um, which drew 61.5, 46.3, 84.7 and 86.4 pJ per flip in the first signed-off run, and
raise p_flip by 1.6 to 3.2 %. t_seq at ss_hot rises by 1.5 %. The flip efficiencies, the
leak and the baseline read as before to the digits shown.

Two rows hold eta_f. The locked row eta_f carries 20 mismatch samples, and signoff judges a row
with samples on its samples alone, at tt, so that row holds eta_f over mismatch. The project's
row eta_f_corners in signoff/bigflip_sky130_n4.toml holds the same figure to the same 0.58 at
tt, ss_hot, ff_cold and sf_cold, without samples, and the datasheet gives both. A change that
pulled eta_f under 0.58 at one corner alone now fails the run.

The 20 mismatch samples, at tt, gave eta_f from 0.671288 to 0.671302 in a run of the spec group
alone (`signoff run signoff/bigflip_sky130_n4.toml --only spec -j 2`) on the tree that added
eta_f_corners. The flip efficiency is a ratio of capacitances and the switches settle fully in each slot, so
device mismatch moves it by a few parts per million. Each sample's run took 13.6 to 23.5 s of CPU
while CI shared the machine.

The power bench made 23 ngspice runs at tt and ss_hot and 19 at each cold corner. Eight of the
nine baseline points at tt, all nine at ss_hot and six of the seven at -40 C needed the second
try with four periods, the block with every phase low took one or two runs,
and every bias-flip point agreed to 1 % within two periods. No run stopped on the diode's
charge step, so no point needed a second maximum step. The highest signal net is the high
terminal during conduction at V_REC,max, one diode drop above VREC (3.977 V at tt, 3.846 V at
ss_hot, 4.117 V at -40 C). The block with every phase low delivers 70 % of the baseline at tt,
about 80 % at -40 C and 96 % at ss_hot, and draws 7.6 to 33.1 nW from its supplies meanwhile. In the
unloaded run the block flips at the first crossing and the phase source holds every phase low
from the second on, so V_REC ends 2 to 2.4 mV under V_REC,max.

In every flip the held terminal dips below VSS, lowest at the start of the slot in which both
ground switches close. Cp then still holds V_PT, about 1.1 V in this bench, and empties through
S0P and S0N in series, so the held terminal heads for minus half of V_PT until the lower
rectifier diode clamps it. Its closed ground switch then sees more than VDD_HV from gate to
channel. In `make sim BENCH=flip` at each locked corner on 4ae0f1e and d4e92fe, which differ
only in documents, with the bench's 1 ns phase edges, every flip's lowest held terminal falls 2
to 4 ns into that slot, from -0.491 V at ss_hot to -0.557 V at ff_cold, and stays under -0.3 V
for 37 to 74 ns of the slot. Each plate switch's closing couples a smaller step through Cp,
under -0.3 V for 16 to 37 ns. The bench's figures include all of this. It is the reason settling
is read on V_PT.

## Hand comparisons

Each was run once on 2026-12-20 and is also a pytest case (tests/test_block_benches.py), which
runs the bench and the switch characterisation afresh at tt.

| figure | bench | second estimate | ratio | how the estimate is made |
|---|---|---|---|---|
| e_drv_pj at tt | 61.5 pJ | 50.3 pJ | 1.22 | nine on-off cycles of one switch cell, each 2.097 pJ of gate charge (83.89 fF of switched gate capacitance times 5.0 V squared), 3.431 pJ of crowbar current measured in the cell's energy run, and 0.062 pJ from VDD_LV |
| loss_pct, tt at 85 C | 0.1835 % | 0.1849 % | 0.99 | the extracted switch cell's off current into A with 3.85 V across (0.3989 nA) and with none (5.3 pA), times 3.333 ms, over 189.26 pF (the sizer's 181.08 pF plus the plate's extracted wiring capacitance) times 3.85 V |
| eta_err inputs | | | | sizing.json as the bench reads it equals a fresh `bigflip size` run, and its eta_F at each capacitor corner equals N Ck / (Cp + (N + 1) Ck) with that corner's realised Ck to 1e-5 |
| source charge per half period | 719.98 pC | 720.00 pC | 1.000 | 2 Cp Voc, the current source's integral over the first half of the last period |
| p_fbr_uw at tt | 40.15 nW | 32.11 nW | 1.25 | f Cp (Voc - 2 V_D)^2 with V_D = 0.4547 V, the charge-weighted drop of the same run at its best point, 0.6 V |

The source charge is held to 1 % and the other test bands are 0.75 to 1.33, so a factor of 2
either way fails. The two power comparisons are pytest cases in tests/test_power_bench.py, which
run the baseline afresh on the extracted bf_fbr at tt. The baseline reads 25 % above f Cp
(Voc - 2 V_D)^2. That formula takes the bridge as two ideal diodes that conduct only at
V_REC + 2 V_D, while the kit diode's current rises exponentially, so the bridge starts to conduct
at a lower voltage than the charge-weighted drop, and less of the source's charge goes into
swinging Cp. Fitted to the bench, the formula needs a drop of 0.39 V, which the diode shows at
about 25 nA (extrapolated from the 100 nA figure of docs/rectifier_sky130.md at 23 mV for each
halving of the current). The driver energy reads
22 % above the estimate. The estimate counts only gate capacitance; the switch cell's own run
finds 2.730 pJ of node charging per cycle against the 2.097 pJ of gate capacitance, so drain
junctions and wiring add about 5.7 pJ per flip, and the pass devices' junctions to the VDD_HV
n-wells, which the moving terminals charge and discharge, add the rest (by reasoning, not
measured apart).

## The power model

`make check-power-model` runs benches/power_model.py after sign-off. It feeds `bigflip power`
with the flip bench's eta_f at tt (0.671292) and, for each bias-flip point of the power bench at
tt, the diode drop that point measured, and compares the model's power with the bench's power
into VREC before the drivers are taken off. Within 10 % at every point passes, and the model's
maximum must lie at the bench's best V_REC, both bound-limited or both not. On the signed-off
run the bench reads 0.84 to 0.89 % above the model at all four points, and both put the maximum
at V_REC,max, bound-limited.

| V_REC | bench | model | deviation |
|---|---|---|---|
| 2.0 V | 347.4 nW | 344.4 nW | +0.88 % |
| 2.5 V | 411.9 nW | 408.3 nW | +0.89 % |
| 3.0 V | 467.5 nW | 463.4 nW | +0.88 % |
| 3.5 V | 513.9 nW | 509.6 nW | +0.84 % |

The power bench's own flips read eta 0.673 to 0.676, a little above the flip bench's 0.6713.
Fed with those, the model rises by 0.2 to 0.5 %, so half of the 0.9 % or more has another
cause, which we have not traced.

## Triboelectric bench

`make teng` ran the triboelectric bench (docs/sweep.md) once on the extracted block at tt,
outside CI, on 2026-12-21 on the tree that added the bench: teng_b7_sky130 (C_T from 30 to
231 pF, Voc = 0.4 V, 150 Hz) at five V_REC around the model's maximum, each from the model's
settled cycle and run six periods, all of which settled to 0.2 %. It took 159 s of CPU.

| V_REC | P | eta_F,P | eta_F,N | V_D |
|---|---|---|---|---|
| 1.118 V | 3.770 nW | 0.2295 | 1.2460 | 0.390 V |
| 1.258 V | 3.917 nW | 0.2259 | 1.2905 | 0.386 V |
| 1.398 V | 3.988 nW | 0.2229 | 1.3327 | 0.381 V |
| 1.538 V | 3.984 nW | 0.2203 | 1.3729 | 0.376 V |
| 1.677 V | 3.906 nW | 0.2180 | 1.4112 | 0.368 V |

The maximum lies at 1.461 V and 3.996 nW. The model, at the bench's drop of 0.381 V, puts it at
1.442 V and 3.725 nW, so ngspice reads 1.3 % higher in V_REC and 7.3 % higher in power. On the
schematic the sweep finds 1.458 V and 3.952 nW, so extraction adds 1.1 % of power here.

## Corner crossings

`python3 benches/crossings.py --jobs 2` ran the flip, leak, power and unloaded benches once at the
four crossings of benches/crossings.toml, outside CI, on 2026-12-21 on the same tree as the
signed-off run. Each crossing is a locked corner moved in temperature, supplies or capacitor
corner. The leak bench ran at 85 C as in sign-off, the others at the crossing's temperature.

| crossing | process | VDD_HV, VDD_LV | temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 4.5 V, 1.62 V | -40 C | high, high |
| ff_hot_low | ff | 4.5 V, 1.62 V | 85 C | low, low |
| ff_cap_high | ff | 5.5 V, 1.98 V | -40 C | high, high |
| ss_cap_low | ss | 4.5 V, 1.62 V | 85 C | low, low |

| row | limit | ss_cold | ff_hot_low | ff_cap_high | ss_cap_low |
|---|---|---|---|---|---|
| eta_f | at least 0.58 | 0.6815 | 0.6571 | 0.6815 | 0.6583 |
| eta_err | at most 0.05 | 0.0026 | 0.0032 | 0.0026 | 0.0043 |
| t_seq (us) | at most 20 | 3.35 | 3.63 | 3.04 | 3.83 |
| leak (%) | at most 2 | 0.072 | 0.491 | 0.390 | 0.090 |
| e_drv (pJ) | at most 200 | 43.5 | 50.9 | 84.6 | 46.3 |
| p_ratio | at least 3 | 22.37 | 7.26 | 21.55 | 7.96 |
| headroom (V) | at least 0.2 | 0.383 | 0.654 | 1.383 | 0.654 |
| unloaded headroom (V) | at least 0.2 | 0.389 | 0.653 | 1.389 | 0.653 |
| unloaded V_REC (V) | at most 3.5 | 3.498 | 3.498 | 3.498 | 3.498 |

Every row is met at every crossing, so none comes into CI. The closest is the headroom at
ss_cold, 0.383 V against 0.2 V, where the lowest VDD_HV meets the largest diode drop. The block
kept working at all four.

## Record runs

These runs were made once, outside signoff, with the runner's own functions at tt and the first
gate drivers (2 and 4 um), to show how far the bench's choices move its figures. Each changed
one thing against the signed-off bench.

| run | eta_f | t_seq_us | e_drv_pj | CPU |
|---|---|---|---|---|
| the bench's settings (TMAX 250 ns, rs_int = 0, 1 ns edges) | 0.671292 | 2.830 | 61.53 | 15.2 s |
| TMAX 20 ns | 0.671293 | 2.833 | 61.62 | 48.4 s |
| rs_int = 100, a series resistance of about 1 ohm | 0.671292 | 2.836 | 61.52 | 15.2 s |
| phase edges of 10 ns | 0.671295 | 2.880 | 98.97 | 14.7 s |

These runs read t_seq on the switched terminal, before the bench moved to V_PT, so their t_seq
is lower than the 3.38 us of the signed-off bench at tt and compares only within this table.
TMAX moves no figure by more than 0.15 % and costs three times the CPU, and rs_int moves none by
more than 0.2 %. Slow phase edges cost 61 % more driver energy, because each input inverter and
level shifter conducts from rail to rail for longer, so the sequencer must give edges of a few
nanoseconds at most (docs/front-end.md).

## Faults

signoff plants each fault in a copy of the project, rebuilds the instance with `make
bigflip_sky130_n4`, extracts it and runs the one row the fault must fail.

The clean figures are in the datasheet.

| fault | patch | row | faulty figure |
|---|---|---|---|
| switch_width_tenth | both pass-device widths in kits/sky130.toml divided by ten | t_seq | 26.9 us at ss_hot |
| phases_swapped | SP_k on PHI_Nk and SN_k on PHI_Pk in the netlister | eta_f | -0.00003 at tt and in all 20 samples |
| flip_stage_term | (N + 1) written as N in the flip-efficiency function | eta_err | 0.138 at ss_hot |

## Verilog-A model

views/bigflip_sky130_n4/ holds a Verilog-A model of this instance and its corner cards (docs/views.md).
`make check-model` runs the flip, leak and power benches on it at every corner and holds each
figure to the block's from its sign-off run. One period of the power bench's bias-flip point at V_REC,max
at tt takes 0.121 s of CPU on the model against 5.51 s on the extracted netlist, a ratio of 46, in the
run of `.ci/run` on a clean clone of afa4c1d (docs/views.md).

## Weak points

- The switches have more margin than the architecture's sizing rule asks for: t_seq at ss_hot
  is about a fifth of its 20 us, where the rule asks for about a factor of two. The tenfold narrower
  switch of the fault still meets t_seq at three corners and misses it by 34 % at ss_hot. We
  tried a pass gate of half the width (one NMOS finger and two PMOS fingers of 5 um): t_seq at
  ss_hot, then read on the switched terminal, rose only from 3.5 to 5.1 us, and with its width
  divided by ten the flip bench stopped with
  "timestep too small". There the held terminal rests near -0.1 V through its weakened ground
  switch, where the kit diode's junction charge steps in ngspice-45 (fcs times php, see
  docs/rectifier_sky130.md), and ngspice fails to step across. A copy of the diode with
  fcs = 0.9 ran to the end (by experiment, in a scratch copy, not in the project). Any bench
  that leaves a lower diode near 0.1 V of forward bias can meet the same stop.
- The power bench gets past that charge step by running each point alone and, if it stops,
  again with another maximum step. This works round a simulator fault and does not remove it.
  A point that stops at all three maximum steps fails the bench, and a change to the block or
  the corners can make that happen.
- The baseline reads 25 % above its hand formula, inside the band of 0.75 to 1.33 but near its
  upper edge. The reason given above is reasoning, not a separate run.
- p_idle_uw is taken at one V_REC, the baseline's best grid point, not over a grid of its own.
- The unloaded run starts one half period's rise under V_REC,max, so the block flips once before
  the hold. It shows the decision and the bound, not a long charge-up, and its decision is made
  by an ideal bench sampler, not by the sequencer of the next release. The rise it assumes is the
  whole charge of a half period (7.2 mV), more than any flip delivers, so a sequencer that
  assumes less will run V_REC closer to V_REC,max.
- The tightest crossing is the headroom at ss_cold, 0.383 V against 0.2 V. It is not a corner of
  CI, since it is met.
