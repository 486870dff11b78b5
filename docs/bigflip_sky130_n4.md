# bigflip_sky130_n4 on its extracted netlist

bigflip_sky130_n4 is the first instance: SKY130, N = 4 flying capacitors of Ck = Cp = 180 pF
(36 MiM units each), ten switch cells and the on-chip bridge, 644.5 by 682.4 um
(docs/layout.md). This note gives the figures of the flip and leak benches, which signoff runs
on the netlist it extracts from the merged GDS, at the four corners of the locked limits. The
power rows (p_ratio, headroom) come with the power bench and stay in signoff/pending until then.

## The benches

Both benches are Python runners with a plain ngspice deck beside them (benches/flip.py and
flip.sp, benches/leak.py and leak.sp). signoff calls each runner once per corner, and the flip
runner also once per mismatch sample of the eta_f row. The runner copies signoff's model header
and extracted netlist into its run folder, gives the four rectifier diodes rs_int = 0 in that
copy and changes nothing else (design-review finding R15), writes the sources and start voltages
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

## Figures per corner

Run: `signoff run signoff/bigflip_sky130_n4.toml -j 8` on 2026-12-20, on the tree of the
commit that adds this note, 432 s of wall time and 1015 s of CPU for the whole configuration,
faults included. Margins are against the limits in the locked specification.

| figure | tt | ss_hot | ff_cold | sf_cold | limit | worst margin |
|---|---|---|---|---|---|---|
| eta_p | 0.6713 | 0.6808 | 0.6594 | 0.6713 | | |
| eta_n | 0.6714 | 0.6812 | 0.6592 | 0.6715 | | |
| eta_f | 0.6713 | 0.6808 | 0.6592 | 0.6713 | at least 0.58 | 0.079 at ff_cold |
| eta_err | 0.0040 | 0.0018 | 0.0053 | 0.0040 | at most 0.05 | 0.045 at ff_cold |
| t_seq_us | 3.38 | 4.03 | 2.94 | 3.00 | at most 20 us | 16.0 us at ss_hot |
| e_drv_pj | 61.5 | 46.3 | 84.7 | 86.4 | at most 200 pJ | 114 pJ at sf_cold |
| loss_pct at 85 C | 0.183 | 0.072 | 0.487 | 0.985 | at most 2 % | 1.01 % at sf |
| flip bench CPU | 19.0 s | 18.2 s | 17.4 s | 20.1 s | | |
| leak bench CPU | 2.4 s | 1.8 s | 1.5 s | 1.6 s | | |

The sizer predicts eta_F = 0.6673, 0.6789 and 0.6539 at the typical, high and low MiM
densities. The block flips a little better than that at tt because the extracted plates carry
about 8.2 pF of wiring capacitance each on top of the MiM (docs/layout.md), which the sizer
does not count. Every row is met at every corner.

The 20 mismatch samples of the eta_f row, at tt, give eta_f from 0.671283 to 0.671298. The
flip efficiency is a ratio of capacitances and the switches settle fully in each slot, so
device mismatch moves it by a few parts per million. Each sample's run took 17.5 to 24.8 s of
CPU while other runs shared the machine.

In every flip the held terminal dips below VSS. When a switch joins the active terminal to a
plate, the step couples through Cp into the held terminal faster than its ground switch can
hold it, and the lower rectifier diode clamps it at about -0.5 V (lowest VN over the tt run
-0.533 V, -0.567 V at ff_cold) for some tens of nanoseconds. The bench's figures include this.
It is the reason settling is read on V_PT.

## Hand comparisons

Each was run once on 2026-12-20 and is also a pytest case (tests/test_block_benches.py), which
runs the bench and the switch characterisation afresh at tt.

| figure | bench | second estimate | ratio | how the estimate is made |
|---|---|---|---|---|
| e_drv_pj at tt | 61.5 pJ | 50.3 pJ | 1.22 | nine on-off cycles of one switch cell, each 2.097 pJ of gate charge (83.89 fF of switched gate capacitance times 5.0 V squared), 3.431 pJ of crowbar current measured in the cell's energy run, and 0.062 pJ from VDD_LV |
| loss_pct, tt at 85 C | 0.1835 % | 0.1849 % | 0.99 | the extracted switch cell's off current into A with 3.85 V across (0.3989 nA) and with none (5.3 pA), times 3.333 ms, over 189.26 pF (the sizer's 181.08 pF plus the plate's extracted wiring capacitance) times 3.85 V |
| eta_err inputs | | | | sizing.json as the bench reads it equals a fresh `bigflip size` run, and its eta_F at each capacitor corner equals N Ck / (Cp + (N + 1) Ck) with that corner's realised Ck to 1e-5 |

The test bands are 0.75 to 1.33, so a factor of 2 either way fails. The driver energy reads
22 % above the estimate. The estimate counts only gate capacitance; the switch cell's own run
finds 2.730 pJ of node charging per cycle against the 2.097 pJ of gate capacitance, so drain
junctions and wiring add about 5.7 pJ per flip, and the pass devices' junctions to the VDD_HV
n-wells, which the moving terminals charge and discharge, add the rest (by reasoning, not
measured apart).

## Record runs

These runs were made once, outside signoff, with the runner's own functions at tt, to show how
far the bench's choices move its figures. Each changed one thing against the signed-off bench.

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

| fault | patch | row | faulty figure | clean figure |
|---|---|---|---|---|
| switch_width_tenth | both pass-device widths in kits/sky130.toml divided by ten | t_seq | 26.9 us at ss_hot | 4.03 us |
| phases_swapped | SP_k on PHI_Nk and SN_k on PHI_Pk in the netlister | eta_f | -0.00004 at tt and in all 20 samples | 0.6713 |
| flip_stage_term | (N + 1) written as N in the flip-efficiency function | eta_err | 0.137 at ss_hot | 0.0018 |

## Weak points

- The switches have more margin than the architecture's sizing rule asks for: t_seq is 4.03 us
  at ss_hot against 20 us, where the rule asks for about a factor of two. The tenfold narrower
  switch of the fault still meets t_seq at three corners and misses it by 34 % at ss_hot. We
  tried a pass gate of half the width (one NMOS finger and two PMOS fingers of 5 um): t_seq at
  ss_hot, then read on the switched terminal, rose only from 3.5 to 5.1 us, and with its width
  divided by ten the flip bench stopped with
  "timestep too small". There the held terminal rests near -0.1 V through its weakened ground
  switch, where the kit diode's sidewall junction, with php = 0.2 V and the default fcs of 0.5,
  changes its capacitance formula, and ngspice fails to step across. A copy of the diode with
  fcs = 0.9 ran to the end (by experiment, in a scratch copy, not in the project). Any bench
  that leaves a lower diode near 0.1 V of forward bias can meet the same stop.
