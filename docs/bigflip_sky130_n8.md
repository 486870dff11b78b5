# bigflip_sky130_n8 on its extracted netlist

bigflip_sky130_n8 is the second SKY130 instance: N = 8 flying capacitors of Ck = Cp = 180 pF (36
MiM units each), 2N + 2 = 18 switch cells and the on-chip bridge, 858.5 by 1005.8 um. The sizer
and the tiler build it from the same leaf cells and the same code as bigflip_sky130_n4, with
nothing but `--stages 8` changed. A flip has 2N + 1 = 17 slots against 9, and the model's
eta_F = N Ck / (Cp + (N + 1) Ck) rises from 0.667 to 0.800.

Every locked row of the specification is stretch, so the project's own unloaded rows bind the
configuration, as at N = 4, with V_REC,max = 3.5 V. signoff runs the same flip, leak, power and
unloaded benches as at N = 4 (docs/bigflip_sky130_n4.md, section The benches), which read N and
the start voltages from build/bigflip_sky130_n8/sizing.json. The power bench's flips start at
every zero crossing with 17 slots of 2 us.

## Figures per corner

`signoff run signoff/bigflip_sky130_n8.toml -j 3` on 2026-12-21, on the tree with the
minimum-width gate drivers (docs/switch_sky130.md), beside the N = 4 run with `-j 5`. It ended
SIGNOFF PASS after 405 s of wall time and 1078 s of CPU, 18.0 CPU-minutes against the 25 of its
line in the architecture's budget.

| row | limit | tt | ss_hot | ff_cold | sf_cold | worst margin |
|---|---|---|---|---|---|---|
| eta_f (stretch) | at least 0.72 | 0.8029 | 0.8087 | 0.7952 | 0.8030 | 0.075 at ff_cold |
| eta_err (stretch) | at most 0.05 | 0.0025 | 0.0004 | 0.0048 | 0.0025 | 0.045 at ff_cold |
| t_seq (stretch) | at most 20 us | 6.26 us | 7.61 us | 5.44 us | 5.57 us | 12.4 us at ss_hot |
| leak at 85 C (stretch) | at most 2 % | 0.183 % | 0.072 % | 0.487 % | 0.985 % | 1.01 % at sf_cold |
| e_drv (stretch) | at most 200 pJ | 53.2 pJ | 43.5 pJ | 65.7 pJ | 66.3 pJ | 134 pJ at sf_cold |
| p_ratio (stretch) | at least 3 | 14.70 | 9.68 | 25.62 | 25.91 | 6.68 at ss_hot |
| headroom (stretch) | at least 0.2 V | 1.023 V | 0.654 V | 1.383 V | 1.383 V | 0.454 V at ss_hot |
| unloaded_headroom | at least 0.2 V | 1.028 V | 0.653 V | 1.388 V | 1.388 V | 0.453 V at ss_hot |
| unloaded_vrec | at most 3.5 V | 3.4987 V | 3.4988 V | 3.4986 V | 3.4987 V | 1.2 mV at ss_hot |
| area (stretch) | at most 900,000 um2 | 863,479 um2 | | | | 36,521 um2 |

CI's run of `.ci/run` on a clean clone at 9d8997e gave the same figures in its sign-off report,
to every digit.

Every row is met at every corner, the stretch row eta_F >= 0.72 with 0.075 to spare at ff_cold.
The bias-flip maximum is bound-limited at V_REC,max at every corner, 569 to 595 nW of net power
(590 nW at tt). The area keeps its margin of 4 %. The leak is the same as at N = 4 to three
digits, because each plate meets the same two open switches whatever N is.

## N = 4 beside N = 8

Both columns come from the two sign-off runs of 2026-12-21 on the same tree, with the
minimum-width drivers. Where a row has four corners the worst is given with its corner.

| figure | N = 4 | N = 8 |
|---|---|---|
| eta_f, worst | 0.6592 at ff_cold | 0.7952 at ff_cold |
| t_seq, worst | 4.09 us at ss_hot | 7.61 us at ss_hot |
| e_drv, worst | 35.2 pJ at sf_cold | 66.3 pJ at sf_cold |
| e_drv at tt | 28.3 pJ | 53.2 pJ |
| leak at 85 C, worst | 0.985 % at sf_cold | 0.985 % at sf_cold |
| p_ratio, worst | 8.37 at ss_hot | 9.68 at ss_hot |
| p_ratio at tt | 12.50 | 14.70 |
| p_flip at tt | 0.502 uW | 0.590 uW |
| area | 439,807 um2 | 863,479 um2 |

t_seq and e_drv grow with the 17 slots against 9, a little under twice. With the first gate
drivers (2 and 4 um) the N = 4 instance drew 46 to 86 pJ per flip, and the N = 8 one 163 pJ at
sf_cold in the driver study, 82 % of the row. The drivers at the kit's minimum width bring that
to 66 pJ, and t_seq at ss_hot moves only from 4.03 to 4.09 us at N = 4, so the switches keep the
factor of about two over the t_seq row at N = 8 that the architecture asks for (7.61 us against
20 us).

Eight stages give 18 % more net power at tt than four. The model put the bias-flip power at
V_REC,max near 0.61 uW at N = 8 against 0.51 uW at N = 4, and the bench gives 0.612 and 0.514 uW
into VREC before the drivers, or 0.590 and 0.502 uW net.

## The power model at N = 8

`make check-power-model` runs benches/power_model.py on both SKY130 configurations. At N = 8 it
feeds `bigflip power` with the flip bench's eta_f at tt (0.802932) and the drop each bias-flip
point measured. On the sign-off run above the bench reads 0.69 to 0.74 % above the model, and
both put the maximum at V_REC,max, bound-limited.

| V_REC | bench | model | deviation |
|---|---|---|---|
| 2.0 V | 382.3 nW | 379.5 nW | +0.74 % |
| 2.5 V | 464.4 nW | 461.0 nW | +0.72 % |
| 3.0 V | 541.1 nW | 537.3 nW | +0.71 % |
| 3.5 V | 612.4 nW | 608.2 nW | +0.69 % |

## Time per bench and corner

One extracted flip at tt took 64.5 s of CPU and one 150 Hz period of the block 14.8 s, timed
with the first gate drivers before the grids were fixed, while CI ran beside them. The grids and period counts are those of
N = 4. ngspice CPU seconds of the sign-off run, as `make budget` prints them:

| bench | tt | ss_hot | ff_cold | sf_cold |
|---|---|---|---|---|
| flip | 85.3 | 89.9 | 88.5 | 79.8 |
| leak | 3.8 | 3.9 | 4.5 | 3.2 |
| power | 150.4 | 138.5 | 131.8 | 107.1 |
| unloaded | 19.1 | 21.1 | 18.4 | 19.7 |

The benches took 965 s. DRC, LVS, extraction, the LEF and the two layout faults took the rest
of the 1078 s.

## Verilog-A model

views/bigflip_sky130_n8/ holds a Verilog-A model of this instance and its corner cards (docs/views.md).
`make check-model` runs the flip, leak and power benches on it at every corner and holds each
figure to the block's from its sign-off run. One period of the power bench's bias-flip point at V_REC,max
at tt takes 0.273 s of CPU on the model against 17.7 s on the extracted netlist, a ratio of 65, in the
run of `.ci/run` on a clean clone of afa4c1d (docs/views.md).

## Weak points

- The configuration runs the two layout faults of the leaf cells (switch ties and the rectifier's
  well), not the three spec faults of N = 4. Each of those rebuilds and extracts the instance and
  reruns a bench at every corner, which took about 500 s of wall time at N = 4, and would push
  this configuration past its budget. They act on the same code and leaf cells as at N = 4.
- With the first gate drivers, the N = 8 flip bench at ss_hot stopped with "timestep too small"
  in the driver study. With the drivers at minimum width it runs at every corner, but the cause of
  that stop was not traced.
- eta_f has no mismatch samples at N = 8; the specification asks for none here.
