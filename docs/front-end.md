# The bigflip front end

One instance holds N flying capacitors with their bottom plates on VSS, a switch array of
2N + 2 switch cells, and a passive full-bridge rectifier. Capacitor k has a switch SP_k to VP
and a switch SN_k to VN, and S0P and S0N tie VP and VN to VSS. At each zero crossing of the
transducer current the phases run the flip sequence, and between flips the ground switch of
the low terminal holds it at VSS, so the rectifier conducts through one diode drop.

With every phase input low the block is not a plain passive bridge. The low terminal then sits
one diode drop below VSS, the off NMOS switches on it see a gate-source voltage of +V_D, and the
chains SP_k, top plate, SN_k pass current from the high terminal to the low one past VREC. The
switch cell passes 4.28 uA at 85 C in that state (docs/switch_sky130.md), against a source peak
of 339 nA. The passive baseline is therefore the bf_fbr cell alone. The power bench runs the
block in this state beside it: at tt and 0.6 V it delivers 28.2 nW where bf_fbr alone delivers
40.1 nW, and 17.5 nW against 22.0 nW at ff_cold and 0.5 V (docs/bigflip_sky130_n4.md).

## Ports

| port | direction | domain | meaning | duty of the user |
|---|---|---|---|---|
| VP, VN | inout | analog | transducer terminals | |
| VREC | inout | analog | rectified output, to the storage capacitor | at least 100 nF |
| VSS | supply | | ground and substrate | |
| VDD_HV | supply | HV | switch drivers and pass-gate wells | |
| VDD_LV | supply | LV | level-shifter inputs | |
| PHI_P1 .. PHI_PN | input | LV | close SP_k | all phases held low, see below |
| PHI_N1 .. PHI_NN | input | LV | close SN_k | all phases held low, see below |
| PHI_0P | input | LV | closes S0P (VP to VSS) | all phases held low, see below |
| PHI_0N | input | LV | closes S0N (VN to VSS) | all phases held low, see below |

Whoever drives the phases decides at each zero crossing, before a flip starts, and holds every
phase input low from the first crossing at which V_REC plus one half period's rise would pass
V_REC,max. The next section says why.

The phase inputs are active high and come from outside the block in this release. They need
fast edges. The flip bench drives them with 1 ns edges. With the first gate drivers, 10 ns edges
made the same run at tt draw 99.0 pJ per flip instead of 61.5 pJ, because each input inverter
and level shifter then conducts from rail to rail for longer (docs/bigflip_sky130_n4.md).

## Keeping V_REC below V_REC,max

The block has no limiter of its own. In bias-flip mode an unloaded storage capacitor keeps
charging until V_REC + V_D = 2 Voc / (1 - eta_F), which for the piezo case is 12 V, far above
VDD_HV. Whoever drives the phases must therefore decide at each zero crossing, before a flip
starts, and hold every phase input low from the first crossing at which V_REC plus one half
period's rise would pass V_REC,max (3.5 V on SKY130). The block is specified with a storage
capacitor of at least 100 nF, on which one half period of the piezo case adds under 5 mV.

Stopping only once V_REC has reached V_REC,max is too late. The study deck
docs/studies/storage_overcharge.sp shows why with a 2 nF storage capacitor: 11.45 V after 80
periods without any rule, and with the late rule 3.65 V after the half period in which the
phases stop and 3.67 V at the end, with the high terminal one diode drop above that.

The power bench's unloaded run holds the extracted block to this duty at every corner under
signoff. With 100 nF on VREC, starting 7.2 mV below V_REC,max, the block flips once, the phases
are held low from the next crossing, and V_REC ends at 3.498 V at most. The highest signal net
stays at least 0.65 V under VDD_HV (docs/bigflip_sky130_n4.md).

## Cells

| cell | contents |
|---|---|
| bf_mim_unit | one square MiM (kit file, unit table), top plate on met4, bottom plate on met3 |
| bf_switch | pass gate, input inverter on VDD_LV, cross-coupled level shifter, gate drivers, each device in its own tap ring (docs/switch_sky130.md) |
| bf_mim_stack2 | two unit drawings in series, TOP to MID to BOT, joined on met4 |
| bf_fbr | two diodes from VSS, two n+ to p-well diodes to VREC, each upper p-well in its own deep n-well tied to its anode (docs/rectifier_sky130.md) |

Every leaf cell passes signoff's DRC, LVS and PEX on its own. The switch cell is characterised
in docs/switch_sky130.md and the rectifier's diode drop in docs/rectifier_sky130.md.

## Triboelectric power model

The flying capacitors carry charge from one flip to the next, and with a charge-defined C_T the
two flips start from different voltages: the flip to negative V_PT runs at C_T,min from V_REC,
the flip to positive V_PT at C_T,max from well below V_REC. Both efficiencies therefore depend
on V_REC. The model takes eta_F,P and eta_F,N at each V_REC from the charge-sharing steady state
with C_T,min and C_T,max and searches that power curve for its maximum. A single pair held
constant puts the maximum about 22 % low in V_REC (docs/studies/tribo_flip_steady_state.py).
