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

views/bigflip_sky130_n8/datasheet.md gives every row at every corner with its limit and margin,
generated from CI's sign-off run, and this note does not repeat them. The run `signoff run
signoff/bigflip_sky130_n8.toml -j 3` on 2026-12-21, on the tree with the minimum-width gate drivers
(docs/switch_sky130.md), beside the N = 4 run with `-j 5`, ended SIGNOFF PASS after 405 s of wall
time and 1078 s of CPU, 18.0 CPU-minutes against the 25 of its line in the architecture's budget.

Every row is met at every corner, the stretch row eta_F >= 0.72 included. The bias-flip maximum is bound-limited at V_REC,max at every corner, 569 to 595 nW of net power
(590 nW at tt). The leak is the same as at N = 4 to three
digits, because each plate meets the same two open switches whatever N is.

## N = 4 beside N = 8

Both instances' figures are in their datasheets. Taken from the two sign-off runs of 2026-12-21
on the same tree, with the minimum-width drivers, N = 8 against N = 4 reads:

| figure | N = 8 against N = 4 |
|---|---|
| eta_f, worst corner | 0.136 higher |
| t_seq, worst corner | 1.86 times |
| e_drv, worst corner and at tt | 1.88 times |
| leak at 85 C | the same to three digits |
| p_ratio, worst corner | 1.16 times |
| net bias-flip power at tt | 1.18 times |
| area | 1.96 times |

t_seq and e_drv grow with the 17 slots against 9, a little under twice. With the first gate
drivers (2 and 4 um) the N = 4 instance drew 46 to 86 pJ per flip, and the N = 8 one 163 pJ at
sf_cold in the driver study, 82 % of the row. The drivers at the kit's minimum width bring that
to a third of the row, and t_seq at ss_hot rises by only 1.5 % at N = 4, so the switches keep the
factor of about two over the t_seq row at N = 8 that the architecture asks for.

Eight stages give 18 % more net power at tt than four. The model put the bias-flip power at
V_REC,max near 0.61 uW at N = 8 against 0.51 uW at N = 4, and the bench gives 0.612 and 0.514 uW
into VREC before the drivers, or 0.590 and 0.502 uW net.

## The power model at N = 8

`make check-power-model` runs benches/power_model.py on both SKY130 configurations. At N = 8 it
feeds `bigflip power` with the flip bench's eta_f at tt (0.802932) and the drop each bias-flip
point measured. On the sign-off run above the bench reads a little above the model at every point,
and both put the maximum at V_REC,max, bound-limited; the datasheet gives the worst deviation.

| V_REC | bench | model |
|---|---|---|
| 2.0 V | 382.3 nW | 379.5 nW |
| 2.5 V | 464.4 nW | 461.0 nW |
| 3.0 V | 541.1 nW | 537.3 nW |
| 3.5 V | 612.4 nW | 608.2 nW |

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
