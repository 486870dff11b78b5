<!-- bigflip_sky130_stack: written by views/datasheet.py from its sign-off run and the build; do not edit. -->

# bigflip_sky130_stack

bigflip_sky130_stack is a bank of 4 capacitors of 180 pF on SKY130, built alone with no switch. Each capacitor is 2 elements in series, each of 72 MiM units 50 um on a side in parallel, so that a capacitor holds 9 V where one unit is rated for 5 V. The midpoints are pins, so that whoever uses the bank biases them, at 4.5 V for the full 9 V across a capacitor.

The outline is 1301.6 um by 1272.8 um, 1.6567 mm2, with its pins on met3 and met5 (views/bigflip_sky130_stack/bigflip_sky130_stack.lef).

## Ports

The ports stand in the order of the .subckt line and the symbol's pins.

| Port | Direction | Domain | Layer | Function |
|---|---|---|---|---|
| TOP1 .. TOP4 | inout | analog | met5 | top plate of capacitor k |
| MID1 .. MID4 | inout | analog | met5 | midpoint of capacitor k, between its two elements |
| VSS | supply | — | met3 | ground and substrate, and every capacitor's bottom plate |

## Operating conditions on SKY130

| Quantity | Min | Typ | Max |
|---|---|---|---|
| across a capacitor | 0 V | — | 9 V |
| midpoint | — | 4.5 V | — |
| temperature | -40 C | 27 C | 85 C |

| Part | Device | Notes |
|---|---|---|
| capacitors | sky130_fd_pr__cap_mim_m3_1 | 1.78, 2.00 and 2.23 fF/um2 at the low, typical and high capacitor corners, 5 V across the plates (kits/sky130.toml gives the rating's source) |

### Locked corners

signoff/bigflip_sky130_stack.limits.toml locks these corners, and every figure below is given at each.

| Corner | Process | Temperature | Parasitics |
|---|---|---|---|
| tt | tt | 27 C | — |
| ss_hot | ss | 85 C | res high, cap high |
| ff_cold | ff | -40 C | res low, cap low |

## Specification

The table gives every locked row of signoff/bigflip_sky130_stack.limits.toml as signoff measured it on the extracted netlist at every locked corner. The worst entry is the one nearest its limit, and the margin is its distance from the limit, negative where the row is missed. A stretch row gates nothing.

| Row | Figure | Limit | Kind | tt | ss_hot | ff_cold | Worst | Margin | signoff |
|---|---|---|---|---|---|---|---|---|---|
| c_err | `stack.c_err_pct` | at most 5 % | binding | 4.57 | 4.09 | 5.15 | ff_cold | -0.15 | fail, pending |
| v_unit | `stack.v_unit_max` | at most 5 V | binding | 4.518 | — | — | tt, sample 4 | 0.482 | pass |

signoff judges v_unit on 20 mismatch samples at tt alone, which all round to 4.518.

## The project's own rows

signoff/bigflip_sky130_stack.toml adds these rows to the locked ones, and signoff judges them the same way.

| Row | Figure | Limit | Kind | tt | ss_hot | ff_cold | Worst | Margin | signoff |
|---|---|---|---|---|---|---|---|---|---|
| v_unit_corners | `stack.v_unit_max` | at most 5 V | binding | 4.518 | 4.516 | 4.520 | ff_cold | 0.480 | pass |

### What the rows hold

| Row | What it holds |
|---|---|
| c_err | largest error of a stacked capacitor against the sizing tool's value |
| v_unit | largest voltage on one MiM unit with 9.0 V across a stack, midpoint biased |
| v_unit_corners | largest voltage on one MiM unit with 9.0 V across a stack, midpoint biased, at every corner |

## Where the project's own checks stand in

Each 'tool:' line of signoff/pending that applies to this instance says where signoff cannot judge the block as it is, and which of the project's own checks stands in. We quote each line with what signoff found and, where the own check gives figures, its figures beside signoff's.

> `bigflip_sky130_stack:spec:c_err` tool: Magic counts met4 over met3 straight through each MiM's own top plate, 15.13 pF between TOP and MID and again between MID and VSS of every stack that silicon does not have (study SKY130 MiM unit, device capacitance and the met4-over-met3 term). signoff reads c_err 4.57 % at tt, 4.09 % at ss_hot and 5.15 % at ff_cold; on the extracted netlist less that term it is 0.41 %, 0.37 % and 0.47 %, which make check-stack holds to the row at every corner

| Corner | c_err, signoff | c_err, make check-stack |
|---|---|---|
| tt | 4.57 | 0.413 |
| ss_hot | 4.09 | 0.369 |
| ff_cold | 5.15 | 0.465 |

In make check-stack, the worst entry is c_err 0.465 % at ff_cold (margin 4.535 %), and the check passes.

> tool: signoff judges a row that has samples on its samples alone, at tt, and puts no corner's value of its figure in the report. Two rows of the project's own stand in at every corner: eta_f_corners holds flip.eta_f of bigflip_sky130_n4 to the same 0.58, and v_unit_corners holds stack.v_unit_max of the stacked bank to the same 5.0 V.

| Corner | v_unit, signoff | v_unit_corners |
|---|---|---|
| tt | 4.518, worst of 20 samples | 4.518 |
| ss_hot | — | 4.516 |
| ff_cold | — | 4.520 |

## Area

The capacitors alone take 1587024 um2 by the sizer's count (build/bigflip_sky130_stack/sizing.json), 95.8 % of the outline's 1656676 um2.

## CPU time

<!-- cpu -->

CPU times move with the machine's load, so they stand in this block, which the staleness test checks for presence alone. Each is ngspice's CPU time in the same CI run as the figures above.

| Run | CPU |
|---|---|
| signoff's benches of this configuration | 11.9 s |

<!-- /cpu -->

## The run behind these figures

Every figure here comes from one CI run of `make test` on a clean clone. signoff 1.6c judged bigflip_sky130_stack SIGNOFF OPEN with spec open, and make check-stack of that run gave the rest. A committed file cannot hold its own commit's hash, so CI's log gives the commit and the date of that run. report.json names the run by these inputs and their SHA-256:

| Input | SHA-256 |
|---|---|
| `build/bigflip_sky130_stack/../cells/sky130/bf_mim_stack2.spice` | `5853fb528629523073be515451441a5dc4b404c90607cf4877436d487ba0d9ed` |
| `build/bigflip_sky130_stack/bigflip_sky130_stack.lef` | `3814ad6eed31626002143f35edf9991243ac0f8a4a5c83a6bb6de8fb02646ba8` |
| `build/bigflip_sky130_stack/bigflip_sky130_stack.spice` | `ad3ff2b9fd70576423a0912045808979d6a4e1daea9549f92ff2cbc4444d61fd` |
| `build/bigflip_sky130_stack/bigflip_sky130_stack.sym` | `d087ace296e260c5ebaf8dee74162dfca21b756d6a0f6d60d0b9735b512bd779` |
| `build/gds/bigflip_sky130_stack.gds` | `ee125b4f776cdb5cd9d33aec455ec52216f402b83ed8e0262f0990907a6c2d80` |
| `tests/faults/stack_midpoint_shorted.patch` | `f986e9d34df3b9113a2091bba0a25b62e86c65f18e83157615401b5bb1ba2128` |
| `views/bigflip_sky130_stack/bigflip_sky130_stack.lef` | `3814ad6eed31626002143f35edf9991243ac0f8a4a5c83a6bb6de8fb02646ba8` |
| `views/bigflip_sky130_stack/bigflip_sky130_stack.sym` | `d087ace296e260c5ebaf8dee74162dfca21b756d6a0f6d60d0b9735b512bd779` |
