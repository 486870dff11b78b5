<!-- bigflip_sg13g2_n4: written by views/datasheet.py from its sign-off run and the build; do not edit. -->

# bigflip_sg13g2_n4

bigflip_sg13g2_n4 is the front end of a vibration harvester on IHP SG13G2: a synchronized bias-flip rectifier with N = 4 flying capacitors of 180 pF, each of 16 cap_cmim units 30 um on a side, 10 switch cells with level-shifted drivers, and a passive full-bridge rectifier. At each zero crossing of the transducer current the bank takes charge off the transducer one capacitor at a time, the transducer is emptied to ground, and the capacitors give the charge back in reverse order, so the transducer's voltage changes sign without spending the source's own charge. The bottom plate of every flying capacitor is tied to VSS. The bank is sized for the piezoelectric case piezo_180p: Cp = 180 pF, 150 Hz and Voc = 2 V.

Each unit is a cap_cmim over metal fingers of its two plates. signoff's extraction counts the fingers at 10.61 pF a unit, a field solution of the kit's stack at 5.76 pF, so we give the figures that depend on Ck from make check-fingers, at the field value, beside signoff's.

The outline is 578.4 um by 632.33 um, 0.3657 mm2, with its pins on Metal3 and Metal4 (views/bigflip_sg13g2_n4/bigflip_sg13g2_n4.lef).

## Ports

The ports stand in the order of the .subckt line and the symbol's pins.

| Port | Direction | Domain | Layer | Function |
|---|---|---|---|---|
| VP | inout | analog | Metal3 | transducer terminal |
| VN | inout | analog | Metal3 | transducer terminal |
| VREC | inout | analog | Metal4 | rectified output, to the storage capacitor |
| VSS | supply | — | Metal3 | ground and substrate, and every capacitor's bottom plate |
| VDD_HV | supply | HV | Metal3 | switch drivers and the pass devices' wells |
| VDD_LV | supply | LV | Metal3 | level-shifter inputs |
| PHI_P1 .. PHI_P4 | input | LV | Metal4 | closes SP_k, top plate k to VP |
| PHI_N1 .. PHI_N4 | input | LV | Metal4 | closes SN_k, top plate k to VN |
| PHI_0P | input | LV | Metal4 | closes S0P, VP to VSS |
| PHI_0N | input | LV | Metal4 | closes S0N, VN to VSS |

### Driving the phases

The phase inputs are active high and swing from VSS to VDD_LV. Nothing inside the block makes them. When VP is high, a flip closes PHI_P1 to PHI_P4 in turn with PHI_0N held, then both ground switches for one slot, then PHI_N4 down to PHI_N1 with PHI_0P held, and PHI_0P stays high until the next zero crossing. The mirror flip exchanges P and N. That is 9 slots of 2 us, each ending in a gap of 0.2 us in which every PHI_Pk and PHI_Nk is low.

The block has no limiter. Whoever drives the phases decides at each zero crossing, before a flip starts, and holds every phase low from the first crossing at which V_REC plus one half period's rise would pass V_REC,max, 2 V. Waiting until V_REC reaches V_REC,max is too late, since the half period under way still delivers its charge. VREC needs a storage capacitor of at least 100 nF, on which one half period of piezo_180p raises V_REC by at most 7.2 mV. The rows unloaded_vrec and unloaded_headroom check the duty in a run with that capacitor unloaded and a phase source that keeps it, where V_REC peaks at 1.999 V and the highest signal net stays 0.503 V under VDD_HV at the worst corner.

## Operating conditions on IHP SG13G2

| Quantity | Min | Typ | Max |
|---|---|---|---|
| VDD_HV | 3 V | 3.3 V | 3.6 V |
| VDD_LV | 1.08 V | 1.2 V | 1.32 V |
| V_REC | 0 V | — | 2 V |
| temperature | -40 C | 27 C | 85 C |

V_REC,max is VDD_HV,min less the rectifier's drop at the coldest corner, 0.8 V, and 0.2 V of margin, so the high terminal, one diode drop above V_REC, stays under VDD_HV. Every node of the block stays under VDD_HV, since the PMOS wells sit on VDD_HV. The transducer terminals go about one diode drop below VSS, the low terminal whenever the rectifier's lower diode conducts and the held terminal in the slot of each flip where both ground switches close, when the held ground switch sees more than VDD_HV from gate to channel.

| Part | Device | Notes |
|---|---|---|
| switches | sg13_hv_nmos, sg13_hv_pmos | L at least 0.45 um |
| flying capacitors | cap_cmim | 1.35, 1.50 and 1.65 fF/um2 at the low, typical and high capacitor corners, 3.6 V across the plates (kits/sg13g2.toml gives the rating's source) |
| rectifier diodes | dantenna | drop 0.62 V typical, 0.8 V at the cold bound |

### Locked corners

signoff/bigflip_sg13g2_n4.limits.toml locks these corners, and every figure below is given at each.

| Corner | Process | VDD_HV | VDD_LV | Temperature | Parasitics |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | — |
| ss_hot | ss | 3 V | 1.08 V | 85 C | res wcs, cap wcs, hbt wcs |
| ff_cold | ff | 3.6 V | 1.32 V | -40 C | res bcs, cap bcs, hbt bcs |
| sf_cold | sf | 3.6 V | 1.08 V | -40 C | — |

Row leak runs at 85 C at every corner.

## Specification

The table gives every locked row of signoff/bigflip_sg13g2_n4.limits.toml as signoff measured it on the extracted netlist at every locked corner. The worst entry is the one nearest its limit, and the margin is its distance from the limit, negative where the row is missed. A stretch row gates nothing. The area row stands under Area below.

| Row | Figure | Limit | Kind | tt | ss_hot | ff_cold | sf_cold | Worst | Margin | signoff |
|---|---|---|---|---|---|---|---|---|---|---|
| eta_f | `flip.eta_f` | at least 0.58 | stretch | 0.6748 | 0.6817 | 0.6734 | 0.6745 | ff_cold | 0.0934 | met |
| eta_err | `flip.eta_err` | at most 0.05 | stretch | 0.0014 | 0.0071 | 0.0012 | 0.0011 | ss_hot | 0.0429 | met |
| t_seq | `flip.t_seq_us` | at most 20 us | stretch | 3.25 | 4.02 | 2.75 | 2.87 | ss_hot | 15.98 | met |
| leak | `leak.loss_pct` at 85 C | at most 2 % | stretch | 0.0154 | 0.00163 | 0.0873 | 0.00413 | ff_cold | 1.9127 | met |
| e_drv | `flip.e_drv_pj` | at most 200 pJ | stretch | 22.5 | 18.5 | 27.9 | 35.3 | sf_cold | 164.7 | met |
| p_ratio | `power.p_ratio` | at least 3 | stretch | 14.7 | 8.96 | 31.5 | 31.7 | ss_hot | 5.96 | met |
| headroom | `power.v_headroom` | at least 0.2 V | stretch | 0.685 | 0.508 | 0.848 | 0.848 | ss_hot | 0.308 | met |

## The project's own rows

signoff/bigflip_sg13g2_n4.toml adds these rows to the locked ones, and signoff judges them the same way.

| Row | Figure | Limit | Kind | tt | ss_hot | ff_cold | sf_cold | Worst | Margin | signoff |
|---|---|---|---|---|---|---|---|---|---|---|
| unloaded_headroom | `unloaded.v_headroom` | at least 0.2 V | binding | 0.687 | 0.503 | 0.853 | 0.853 | ss_hot | 0.303 | pass |
| unloaded_vrec | `unloaded.vrec_max` | at most 2 V | binding | 1.999 | 1.999 | 1.998 | 1.998 | ss_hot | 0.001 | pass |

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
| unloaded_headroom | VDD_HV minus the highest signal net, 100 nF unloaded on VREC |
| unloaded_vrec | highest V_REC, 100 nF unloaded on VREC |

## Where the project's own checks stand in

Each 'tool:' line of signoff/pending that applies to this instance says where signoff cannot judge the block as it is, and which of the project's own checks stands in. We quote each line with what signoff found and, where the own check gives figures, its figures beside signoff's.

> `bigflip_sg13g2_n4:lvs:bf_fbr` tool: Magic sizes each dantenna in an isolated p-well by the whole p-well, w = l = 13.2 um (174.24 um2) against the drawn 10 um, so LVS sees the right nets at the wrong size; make build/extracted/sg13g2/bf_fbr.spice checks each drawn diode against the schematic and gives PEX the drawn size (study SG13G2 rectifier)

signoff's lvs item bf_fbr is fail: XD3 is dantenna area=100 in the schematic and area=174.24 in the layout; XD4 is dantenna area=100 in the schematic and area=174.24 in the layout

> `bigflip_sg13g2_n4:lvs:bigflip_sg13g2_n4` tool: the instance holds bf_fbr, whose two diodes in isolated p-wells Magic sizes by the whole p-well (174.24 um2 against the drawn 100 um2); every other device and net matches, and make build/extracted/sg13g2/bigflip_sg13g2_n4.spice gives PEX the drawn size as for bf_fbr

signoff's lvs item bigflip_sg13g2_n4 is fail: XFBR/XD3 is dantenna area=100 in the schematic and area=174.24 in the layout; XFBR/XD4 is dantenna area=100 in the schematic and area=174.24 in the layout

> tool: signoff's SG13G2 extraction counts the flying capacitors' minimum-space metal fingers at 10.61 pF a unit, 1.84 times the 5.76 pF of a field solution of the kit's stack (study SG13G2 flying capacitors, section on the finger test cell). So bigflip_sg13g2_n4's eta_f reads 0.673 to 0.682 in signoff's run and its p_ratio 8.96 to 31.7. make check-fingers stands in: it takes the excess off each plate of the extracted netlist and reruns the flip bench and the power bench's bias-flip grid at every corner, where eta_f reads 0.609 to 0.620, eta_err at most 0.0099 against the field-value prediction, and p_ratio 8.53 to 29.9 (views/bigflip_sg13g2_n4/datasheet.md).

| Corner | eta_f, signoff | eta_f, make check-fingers | eta_err, signoff | eta_err, make check-fingers | p_ratio, signoff | p_ratio, make check-fingers |
|---|---|---|---|---|---|---|
| tt | 0.6748 | 0.6122 | 0.0014 | 0.0045 | 14.7 | 13.9 |
| ss_hot | 0.6817 | 0.6204 | 0.0071 | 0.0099 | 8.96 | 8.53 |
| ff_cold | 0.6734 | 0.6093 | 0.0012 | 0.0043 | 31.5 | 29.7 |
| sf_cold | 0.6745 | 0.6119 | 0.0011 | 0.0042 | 31.7 | 29.9 |

In make check-fingers, the worst entries are eta_f 0.6093 at ff_cold (margin 0.0293), eta_err 0.0099 at ss_hot (margin 0.0401) and p_ratio 8.53 at ss_hot (margin 5.53), and the check passes.

## Area

| Row | Figure | Limit | Kind | Value | Margin | signoff |
|---|---|---|---|---|---|---|
| area | `bigflip_sg13g2_n4.area_um2` | at most 600000 um2 | stretch | 365740 | 234260 | met |

The capacitors alone take 331776 um2 by the sizer's count (build/bigflip_sg13g2_n4/sizing.json), 90.7 % of the outline's 365740 um2.

## Power

![Net bias-flip power against V_REC at every corner](power.svg)

The plot shows the power bench's net bias-flip power at each point of its grid, the bf_fbr baseline alone, and the tool's power model at each corner, all from make check-fingers, with the flying capacitors' fingers at their field value, and the baseline from the sign-off run. The model is fed as the power model check feeds it, with the flip bench's eta_f at that corner and the drop the power bench saw. It gives the power into VREC before the drivers' share is taken off, so it lies above the net points by about that share.

## Flip efficiency over N

![eta_F against N on both kits](../sweep_eta.svg)

The sweep writes the tool's netlists at N = 1, 2, 4 and 8 and runs the flip bench on them at tt, from the leaf schematics on SKY130 and with signoff's extraction of the leaf cells on SG13G2. At N = 4 on IHP SG13G2 ngspice gives eta_F = 0.6110 against the tool's 0.6078.

## Verilog-A model

views/bigflip_sg13g2_n4/bigflip_sg13g2_n4.va with its corner cards stands in for the block in a chip-level run (docs/views.md says how to load it). `make check-model` runs the flip, leak and power benches on the model at every locked corner and holds each figure to the block's, here from make check-fingers, whose flying capacitors are at their field value, so the model is the silicon estimate. The worst error over the corners is model against block, and a known miss is listed with its reason in tests/known_misses.md.

| Figure | Name | Tolerance | Worst error | At | Verdict |
|---|---|---|---|---|---|
| flip efficiency | `flip.eta_f` | 0.01 | -0.0074 | ss_hot | pass |
| flip sequence time | `flip.t_seq_us` | 15 % | -1.1 % | ss_hot | pass |
| driver energy per flip | `flip.e_drv_pj` | 10 % | -2.0 % | ff_cold | pass |
| leak, held at 85 C | `leak.loss_pct` | 20 % | -9.5 % | sf_cold | pass |
| leak, low terminal one diode drop under VSS | `leak_below.loss_pct` | 20 % | -0.022 % | sf_cold | pass |
| power into VREC, every phase low | `power.p_idle_uw` | 3 % | +2.0 % | sf_cold | pass |
| supply draw, every phase low | `power.p_idle_drv_uw` | 3 % | -16 % | sf_cold | known miss at tt, ff_cold, sf_cold |
| net power, every bias-flip point | `power.p_net_uw` | 3 % | +2.3 % | ff_cold, 1 V | pass |

The comparison reads the cards in views/bigflip_sg13g2_n4/bigflip_sg13g2_n4.cards.

## CPU time

<!-- cpu -->

CPU times move with the machine's load, so they stand in this block, which the staleness test checks for presence alone. Each is ngspice's CPU time in the same CI run as the figures above.

| Run | CPU |
|---|---|
| one power-bench period at 2 V and tt, on the model | 0.0737 s |
| the same period on the extracted netlist | 7.93 s |
| extracted over model | 108 |
| the model's benches at every corner | 3.16 s |
| signoff's benches of this configuration | 628 s |
| make check-fingers | 597 s |

<!-- /cpu -->

## The run behind these figures

Every figure here comes from one CI run of `make test` on a clean clone. signoff 1.6c judged bigflip_sg13g2_n4 SIGNOFF OPEN with lvs open, and the sweep, make check-fingers, make check-model and make views of that run gave the rest. A committed file cannot hold its own commit's hash, so CI's log gives the commit and the date of that run. report.json names the run by these inputs and their SHA-256:

| Input | SHA-256 |
|---|---|
| `build/bigflip_sg13g2_n4/../cells/sg13g2/bf_fbr.spice` | `b5ff572019ceb37d262789c05a07f95c19f96b375b6cd772072fc068be3fb6df` |
| `build/bigflip_sg13g2_n4/../cells/sg13g2/bf_mim_unit.spice` | `6732f27c47b8e386d878b34e6f4f32f7bf885b75ff05de0229296ee1ba3b1292` |
| `build/bigflip_sg13g2_n4/../cells/sg13g2/bf_switch.spice` | `7457762a75f5e4b66310534bb7beacdae97eea01faa8d1b53f2d7adcbbbd94b8` |
| `build/bigflip_sg13g2_n4/bigflip_sg13g2_n4.cards` | `26d4f85c06b9bc9def35b5517f0e2ba083557fb70c8791ff9b480c7005d24942` |
| `build/bigflip_sg13g2_n4/bigflip_sg13g2_n4.lef` | `1198b9ae2b943851ad7e4f411fc7d6040dabb6f210b7c6c66b8662023006bed4` |
| `build/bigflip_sg13g2_n4/bigflip_sg13g2_n4.spice` | `aaf6fc98a01a76675555c1c6ef9f2415ce474ee59e2dd9e0659595306e40b3c0` |
| `build/bigflip_sg13g2_n4/bigflip_sg13g2_n4.sym` | `86b3e4bddecddaf4e027a79e2d81e30341ce76ead037a95a593d5c51171d7ae7` |
| `build/bigflip_sg13g2_n4/bigflip_sg13g2_n4.va` | `f4ccea764b3b3b259d34c7f6bf3cb8c17cccb82f4cba3dd60a8b6af30913b64e` |
| `build/cells/sg13g2/bf_fbr.gds` | `c94a10f9b5fcbed43253a681de42f7060e1c537b160d362dfad8ad4b118146f5` |
| `build/cells/sg13g2/bf_fbr.spice` | `b5ff572019ceb37d262789c05a07f95c19f96b375b6cd772072fc068be3fb6df` |
| `build/cells/sg13g2/bf_finger_test.gds` | `daf410e354ad5bb8200b5c7788bb1c306a4776d2d41e106600e04fa011a95314` |
| `build/cells/sg13g2/bf_mim_stack2.gds` | `875e911dc8797b130da4d678ab91ad07095c401527f41cdf6fff960f072e84dd` |
| `build/cells/sg13g2/bf_mim_stack2.spice` | `7588c3ef1871016e538bfe442ef54ebd4d6b30a5433769ad3a5f11d6bbedc91e` |
| `build/cells/sg13g2/bf_mim_unit.gds` | `823c296006d9005c980f5679efd299afe98b0e22ff131cf1c931174c811d503d` |
| `build/cells/sg13g2/bf_mim_unit.spice` | `6732f27c47b8e386d878b34e6f4f32f7bf885b75ff05de0229296ee1ba3b1292` |
| `build/cells/sg13g2/bf_switch.gds` | `e20c5a26c2a6d97049cf35000695182fd8e252b4c10dae813a63fd23bbe96bfd` |
| `build/cells/sg13g2/bf_switch.spice` | `7457762a75f5e4b66310534bb7beacdae97eea01faa8d1b53f2d7adcbbbd94b8` |
| `build/extracted/sg13g2/bf_fbr.spice` | `c657cb5c317707cf9dba2ebae3ebf330261f4814397f36ed069fc19c6e1adb17` |
| `build/extracted/sg13g2/bigflip_sg13g2_n4.spice` | `68088f3f716c3f7d982777b502835a15522511c0603fc9688c62432149e196a6` |
| `build/gds/bigflip_sg13g2_n4.gds` | `1dccb9449f54dc43802de8b53fd44d5301c5d3a03c08e536202d40e99a33381e` |
| `cells/sg13g2/bf_finger_test.spice` | `b879b448cca73ebc347014c74db2484615d05ec9299ea7309c72d58f67568727` |
| `tests/faults/sg13g2_fbr_well_on_vrec.patch` | `97414c6016b2d6ae31e2635a58a68df4136424561c5decc7f0896e5d2dd53930` |
| `tests/faults/sg13g2_switch_ties_dropped.patch` | `ce98d976e1d7ac868de4000d2c8a6d7cb72c4fbab9f2620f7424af4b1fc8cb7d` |
| `views/bigflip_sg13g2_n4/bigflip_sg13g2_n4.cards` | `26d4f85c06b9bc9def35b5517f0e2ba083557fb70c8791ff9b480c7005d24942` |
| `views/bigflip_sg13g2_n4/bigflip_sg13g2_n4.lef` | `1198b9ae2b943851ad7e4f411fc7d6040dabb6f210b7c6c66b8662023006bed4` |
| `views/bigflip_sg13g2_n4/bigflip_sg13g2_n4.sym` | `86b3e4bddecddaf4e027a79e2d81e30341ce76ead037a95a593d5c51171d7ae7` |
| `views/bigflip_sg13g2_n4/bigflip_sg13g2_n4.va` | `f4ccea764b3b3b259d34c7f6bf3cb8c17cccb82f4cba3dd60a8b6af30913b64e` |
