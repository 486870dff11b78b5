<!-- bigflip_sky130_n4: written by views/datasheet.py from its sign-off run and the build; do not edit. -->

# bigflip_sky130_n4

bigflip_sky130_n4 is the front end of a vibration harvester on SKY130: a synchronized bias-flip rectifier with N = 4 flying capacitors of 180 pF, each of 36 sky130_fd_pr__cap_mim_m3_1 units 50 um on a side, 10 switch cells with level-shifted drivers, and a passive full-bridge rectifier. At each zero crossing of the transducer current the bank takes charge off the transducer one capacitor at a time, the transducer is emptied to ground, and the capacitors give the charge back in reverse order, so the transducer's voltage changes sign without spending the source's own charge. The bottom plate of every flying capacitor is tied to VSS. The bank is sized for the piezoelectric case piezo_180p: Cp = 180 pF, 150 Hz and Voc = 2 V.

The outline is 644.5 um by 682.4 um, 0.4398 mm2, with its pins on met3 and met4 (views/bigflip_sky130_n4/bigflip_sky130_n4.lef).

## Ports

The ports stand in the order of the .subckt line and the symbol's pins.

| Port | Direction | Domain | Layer | Function |
|---|---|---|---|---|
| VP | inout | analog | met4 | transducer terminal |
| VN | inout | analog | met4 | transducer terminal |
| VREC | inout | analog | met3 | rectified output, to the storage capacitor |
| VSS | supply | — | met4 | ground and substrate, and every capacitor's bottom plate |
| VDD_HV | supply | HV | met4 | switch drivers and the pass devices' wells |
| VDD_LV | supply | LV | met4 | level-shifter inputs |
| PHI_P1 .. PHI_P4 | input | LV | met3 | closes SP_k, top plate k to VP |
| PHI_N1 .. PHI_N4 | input | LV | met3 | closes SN_k, top plate k to VN |
| PHI_0P | input | LV | met3 | closes S0P, VP to VSS |
| PHI_0N | input | LV | met3 | closes S0N, VN to VSS |

### Driving the phases

The phase inputs are active high and swing from VSS to VDD_LV. Nothing inside the block makes them. When VP is high, a flip closes PHI_P1 to PHI_P4 in turn with PHI_0N held, then both ground switches for one slot, then PHI_N4 down to PHI_N1 with PHI_0P held, and PHI_0P stays high until the next zero crossing. The mirror flip exchanges P and N. That is 9 slots of 2 us, each ending in a gap of 0.2 us in which every PHI_Pk and PHI_Nk is low.

The block has no limiter. Whoever drives the phases decides at each zero crossing, before a flip starts, and holds every phase low from the first crossing at which V_REC plus one half period's rise would pass V_REC,max, 3.5 V. Waiting until V_REC reaches V_REC,max is too late, since the half period under way still delivers its charge. VREC needs a storage capacitor of at least 100 nF, on which one half period of piezo_180p raises V_REC by at most 7.2 mV. The rows unloaded_vrec and unloaded_headroom check the duty in a run with that capacitor unloaded and a phase source that keeps it, where V_REC peaks at 3.498 V and the highest signal net stays 0.653 V under VDD_HV at the worst corner.

## Operating conditions on SKY130

| Quantity | Min | Typ | Max |
|---|---|---|---|
| VDD_HV | 4.5 V | 5 V | 5.5 V |
| VDD_LV | 1.62 V | 1.8 V | 1.98 V |
| V_REC | 0 V | — | 3.5 V |
| temperature | -40 C | 27 C | 85 C |

V_REC,max is VDD_HV,min less the rectifier's drop at the coldest corner, 0.8 V, and 0.2 V of margin, so the high terminal, one diode drop above V_REC, stays under VDD_HV. Every node of the block stays under VDD_HV, since the PMOS wells sit on VDD_HV. The transducer terminals go about one diode drop below VSS, the low terminal whenever the rectifier's lower diode conducts and the held terminal in the slot of each flip where both ground switches close, when the held ground switch sees more than VDD_HV from gate to channel.

| Part | Device | Notes |
|---|---|---|
| switches | sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 | L at least 0.5 um |
| flying capacitors | sky130_fd_pr__cap_mim_m3_1 | 1.78, 2.00 and 2.23 fF/um2 at the low, typical and high capacitor corners, 5 V across the plates (kits/sky130.toml gives the rating's source) |
| rectifier diodes | sky130_fd_pr__diode_pw2nd_05v5 | drop 0.47 V typical, 0.8 V at the cold bound |

### Locked corners

signoff/bigflip_sky130_n4.limits.toml locks these corners, and every figure below is given at each.

| Corner | Process | VDD_HV | VDD_LV | Temperature | Parasitics |
|---|---|---|---|---|---|
| tt | tt | 5 V | 1.8 V | 27 C | — |
| ss_hot | ss | 4.5 V | 1.62 V | 85 C | res high, cap high |
| ff_cold | ff | 5.5 V | 1.98 V | -40 C | res low, cap low |
| sf_cold | sf | 5.5 V | 1.62 V | -40 C | — |

Row leak runs at 85 C at every corner.

## Specification

The table gives every locked row of signoff/bigflip_sky130_n4.limits.toml as signoff measured it on the extracted netlist at every locked corner. The worst entry is the one nearest its limit, and the margin is its distance from the limit, negative where the row is missed. A stretch row gates nothing. The area row stands under Area below.

| Row | Figure | Limit | Kind | tt | ss_hot | ff_cold | sf_cold | Worst | Margin | signoff |
|---|---|---|---|---|---|---|---|---|---|---|
| eta_f | `flip.eta_f` | at least 0.58 | binding | 0.6713 | — | — | — | tt, sample 8 | 0.0913 | pass |
| eta_err | `flip.eta_err` | at most 0.05 | binding | 0.0040 | 0.0014 | 0.0058 | 0.0040 | ff_cold | 0.0442 | pass |
| t_seq | `flip.t_seq_us` | at most 20 us | binding | 3.38 | 4.09 | 2.93 | 2.99 | ss_hot | 15.91 | pass |
| leak | `leak.loss_pct` at 85 C | at most 2 % | binding | 0.183 | 0.0723 | 0.487 | 0.985 | sf_cold | 1.015 | pass |
| e_drv | `flip.e_drv_pj` | at most 200 pJ | binding | 28.3 | 23.1 | 34.9 | 35.2 | sf_cold | 164.8 | pass |
| p_ratio | `power.p_ratio` | at least 3 | binding | 12.5 | 8.37 | 21.5 | 21.9 | ss_hot | 5.37 | pass |
| headroom | `power.v_headroom` | at least 0.2 V | binding | 1.02 | 0.654 | 1.38 | 1.38 | ss_hot | 0.454 | pass |

signoff judges eta_f on 20 mismatch samples at tt alone, which all round to 0.6713.

## The project's own rows

signoff/bigflip_sky130_n4.toml adds these rows to the locked ones, and signoff judges them the same way.

| Row | Figure | Limit | Kind | tt | ss_hot | ff_cold | sf_cold | Worst | Margin | signoff |
|---|---|---|---|---|---|---|---|---|---|---|
| eta_f_corners | `flip.eta_f` | at least 0.58 | binding | 0.6713 | 0.6808 | 0.6592 | 0.6714 | ff_cold | 0.0792 | pass |
| unloaded_headroom | `unloaded.v_headroom` | at least 0.2 V | binding | 1.03 | 0.653 | 1.39 | 1.39 | ss_hot | 0.453 | pass |
| unloaded_vrec | `unloaded.vrec_max` | at most 3.5 V | binding | 3.498 | 3.498 | 3.498 | 3.498 | ss_hot | 0.002 | pass |
| leak_below | `leak_below.loss_pct` | none | stretch | 36.5 | 73.8 | 5.80 | 16.8 | — | — | measured |

### What the rows hold

| Row | What it holds |
|---|---|
| eta_f | flip efficiency, worse of the two flip directions, steady state |
| eta_err | \|eta_F predicted - eta_F simulated\| |
| t_seq | full flip sequence, 2N + 1 settled phases with their gaps |
| leak | charge lost by a flying capacitor over a half period at 85 C, with every top plate and the high terminal at V_REC,max + V_D; in operation the lower plates sit under the moving terminal and lose more than this |
| e_drv | driver energy per flip, both supplies |
| p_ratio | net extracted power over the full-bridge baseline, each at its best V_REC |
| headroom | VDD_HV minus the highest block node voltage in operation |
| area | bank area, whole instance |
| eta_f_corners | flip efficiency, worse of the two flip directions, steady state, at every corner |
| unloaded_headroom | VDD_HV minus the highest signal net, 100 nF unloaded on VREC |
| unloaded_vrec | highest V_REC, 100 nF unloaded on VREC |
| leak_below | charge lost by a flying capacitor over a half period, low terminal one diode drop under VSS |

## Where the project's own checks stand in

Each 'tool:' line of signoff/pending that applies to this instance says where signoff cannot judge the block as it is, and which of the project's own checks stands in. We quote each line with what signoff found and, where the own check gives figures, its figures beside signoff's.

> tool: signoff judges a row that has samples on its samples alone, at tt, and puts no corner's value of its figure in the report. Two rows of the project's own stand in at every corner: eta_f_corners holds flip.eta_f of bigflip_sky130_n4 to the same 0.58, and v_unit_corners holds stack.v_unit_max of the stacked bank to the same 5.0 V.

| Corner | eta_f, signoff | eta_f_corners |
|---|---|---|
| tt | 0.6713, worst of 20 samples | 0.6713 |
| ss_hot | — | 0.6808 |
| ff_cold | — | 0.6592 |
| sf_cold | — | 0.6714 |

## Area

| Row | Figure | Limit | Kind | Value | Margin | signoff |
|---|---|---|---|---|---|---|
| area | `bigflip_sky130_n4.area_um2` | at most 450000 um2 | stretch | 439807 | 10193 | met |

The capacitors alone take 396756 um2 by the sizer's count (build/bigflip_sky130_n4/sizing.json), 90.2 % of the outline's 439807 um2.

## Power

![Net bias-flip power against V_REC at every corner](power.svg)

The plot shows the power bench's net bias-flip power at each point of its grid, the bf_fbr baseline alone, and the tool's power model at each corner, all from the sign-off run. The model is fed as the power model check feeds it, with the flip bench's eta_f at that corner and the drop the power bench saw. It gives the power into VREC before the drivers' share is taken off, so it lies above the net points by about that share.

At tt, `make check-power-model` finds the power into VREC at every bias-flip point within +0.89 % of the model (limit 10 %, worst at 2.5 V). The bench puts its maximum at 3.5 V on the V_REC,max bound, the model at 3.5 V, and the check passes.

## Flip efficiency over N

![eta_F against N on both kits](../sweep_eta.svg)

The sweep writes the tool's netlists at N = 1, 2, 4 and 8 and runs the flip bench on them at tt, from the leaf schematics on SKY130 and with signoff's extraction of the leaf cells on SG13G2. At N = 4 on SKY130 ngspice gives eta_F = 0.6670 against the tool's 0.6673.

## Verilog-A model

views/bigflip_sky130_n4/bigflip_sky130_n4.va with its corner cards stands in for the block in a chip-level run (docs/views.md says how to load it). `make check-model` runs the flip, leak and power benches on the model at every locked corner and holds each figure to the block's, here from the sign-off run. The worst error over the corners is model against block, and a known miss is listed with its reason in tests/known_misses.md.

| Figure | Name | Tolerance | Worst error | At | Verdict |
|---|---|---|---|---|---|
| flip efficiency | `flip.eta_f` | 0.01 | +0.00018 | sf_cold | pass |
| flip sequence time | `flip.t_seq_us` | 15 % | +1.1 % | sf_cold | pass |
| driver energy per flip | `flip.e_drv_pj` | 10 % | -2.9 % | ss_hot | pass |
| leak, held at 85 C | `leak.loss_pct` | 20 % | +0.57 % | ss_hot | pass |
| leak, low terminal one diode drop under VSS | `leak_below.loss_pct` | 20 % | +0.11 % | ff_cold | pass |
| power into VREC, every phase low | `power.p_idle_uw` | 3 % | -0.38 % | sf_cold | pass |
| supply draw, every phase low | `power.p_idle_drv_uw` | 3 % | +0.12 % | tt | pass |
| net power, every bias-flip point | `power.p_net_uw` | 3 % | +0.18 % | ff_cold, 3.5 V | pass |

The comparison reads the cards in views/bigflip_sky130_n4/bigflip_sky130_n4.cards.

## CPU time

<!-- cpu -->

CPU times move with the machine's load, so they stand in this block, which the staleness test checks for presence alone. Each is ngspice's CPU time in the same CI run as the figures above.

| Run | CPU |
|---|---|
| one power-bench period at 3.5 V and tt, on the model | 0.0801 s |
| the same period on the extracted netlist | 3.20 s |
| extracted over model | 39.9 |
| the model's benches at every corner | 3.94 s |
| signoff's benches of this configuration | 620 s |

<!-- /cpu -->

## The run behind these figures

Every figure here comes from one CI run of `make test` on a clean clone. signoff 1.6c judged bigflip_sky130_n4 SIGNOFF PASS, and the sweep, make check-power-model, make check-model and make views of that run gave the rest. A committed file cannot hold its own commit's hash, so CI's log gives the commit and the date of that run. report.json names the run by these inputs and their SHA-256:

| Input | SHA-256 |
|---|---|
| `build/bigflip_sky130_n4/../cells/sky130/bf_fbr.spice` | `a671e02f905b1260d293fcce202327eb63afd8524158b3061f4c4aabc5c412ef` |
| `build/bigflip_sky130_n4/../cells/sky130/bf_mim_unit.spice` | `0ba32a52d20c2185f062b9a6402edf7af63aaef83ba14d2e9b9b0623afc74a45` |
| `build/bigflip_sky130_n4/../cells/sky130/bf_switch.spice` | `a5b75fd418dd04251ebe684184dbfa899da94b1bad703dc85dce865d9e561260` |
| `build/bigflip_sky130_n4/bigflip_sky130_n4.cards` | `ca59c91b7944a8212ec2345240cc191ce3559b9a1a1f8307b2b2b099d77f284a` |
| `build/bigflip_sky130_n4/bigflip_sky130_n4.lef` | `351bae46c02617d33389e169d541d59776680de52d66afcdd5ff1f61012129f0` |
| `build/bigflip_sky130_n4/bigflip_sky130_n4.spice` | `ec45d240dacd5b666e4c27e8cd69cb39a1b4a5c7107ebd3451cdf6279eada79d` |
| `build/bigflip_sky130_n4/bigflip_sky130_n4.sym` | `9b724bd7df91260fe6c7faffbe621b18be2a4d0e53f8844864c74a7283d1a357` |
| `build/bigflip_sky130_n4/bigflip_sky130_n4.va` | `c04eadf32145c12be60f749545544c611477dba3833dbc5cccdd82accb44d1f7` |
| `build/cells/sky130/bf_fbr.gds` | `c82a8453e242f5dfc4a2d8a2e51863fbc6ced2126def284681620d5fa6cdca76` |
| `build/cells/sky130/bf_fbr.spice` | `a671e02f905b1260d293fcce202327eb63afd8524158b3061f4c4aabc5c412ef` |
| `build/cells/sky130/bf_mim_stack2.gds` | `e5485bba217ce642c8b86dab3814911a80db0adbb0293e4ab3cfa2b57a85884a` |
| `build/cells/sky130/bf_mim_stack2.spice` | `5853fb528629523073be515451441a5dc4b404c90607cf4877436d487ba0d9ed` |
| `build/cells/sky130/bf_mim_unit.gds` | `debe60b55308108b152c7d2061ee4a7e6a696985390ea91651f15a3343af6c89` |
| `build/cells/sky130/bf_mim_unit.spice` | `0ba32a52d20c2185f062b9a6402edf7af63aaef83ba14d2e9b9b0623afc74a45` |
| `build/cells/sky130/bf_switch.gds` | `6fe1cb4532566570c99ff38cef5fb04defe73fd1aa2c0551df48212b28523853` |
| `build/cells/sky130/bf_switch.spice` | `a5b75fd418dd04251ebe684184dbfa899da94b1bad703dc85dce865d9e561260` |
| `build/gds/bigflip_sky130_n4.gds` | `d833a00656d157398fe8c2c67d477027dfb1819a6367931d0d24ddbc6be83ef3` |
| `tests/faults/fbr_well_on_vrec.patch` | `b2022b46c222aacd1368ec211c0c4efabe7133ae80f61597a50e02d4a30c0b60` |
| `tests/faults/flip_stage_term.patch` | `07ef3662eaa847acce8774a3458827b664498a3d432ec6e715cfa0cf4849a09d` |
| `tests/faults/phases_swapped.patch` | `b262bbd4f3baf4e772b5722ad751937b171acddf807ade1b84cba7ffc6cd70d1` |
| `tests/faults/switch_ties_dropped.patch` | `ea19f8c1042cdff5062a905055296902e4fc2c2707cac4cb9faae26357426204` |
| `tests/faults/switch_width_tenth.patch` | `49e340e38dd331d3fa3cfd89299c790d7cf90121cc24cb47ebb9fd2c59d59c33` |
| `views/bigflip_sky130_n4/bigflip_sky130_n4.cards` | `ca59c91b7944a8212ec2345240cc191ce3559b9a1a1f8307b2b2b099d77f284a` |
| `views/bigflip_sky130_n4/bigflip_sky130_n4.lef` | `351bae46c02617d33389e169d541d59776680de52d66afcdd5ff1f61012129f0` |
| `views/bigflip_sky130_n4/bigflip_sky130_n4.sym` | `9b724bd7df91260fe6c7faffbe621b18be2a4d0e53f8844864c74a7283d1a357` |
| `views/bigflip_sky130_n4/bigflip_sky130_n4.va` | `c04eadf32145c12be60f749545544c611477dba3833dbc5cccdd82accb44d1f7` |
