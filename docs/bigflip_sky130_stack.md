# bigflip_sky130_stack, the stacked bank

bigflip_sky130_stack is four capacitors of 180 pF, each built from MiM units two in series, so
that a capacitor can hold 9.0 V where one SKY130 MiM is rated for 5.0 V. It is the stacking
method of the charge-boosting rectifier paper (section IV-C) as layout, and the charge-boost mode
of a later release takes these capacitors. The bank stands alone, with no switch.

## Sizing

tests/cases/stack_9v.toml asks for 9.0 V across each capacitor (`capacitor_voltage_v` in its bank
table). `bigflip size --kit sky130 --case tests/cases/stack_9v.toml --stages 4` stacks
ceil(9.0 / 5.0) = 2 units in series, each element 72 units of 5.030 pF (2 Ck, 362.2 pF), and
names the instance bigflip_sky130_stack. Each cell's midpoint carries 44.46 fF to the substrate
(kits/sky130.toml, from signoff's extraction of bf_mim_stack2), 3.201 pF on a midpoint of 72
cells, which the sizer counts as a load on the lower element. With each capacitor corner's
density and width bias the capacitance from top plate to VSS is:

| capacitor corner | unit | capacitance |
|---|---|---|
| low | 4.460 pF | 161.349 pF |
| typical | 5.030 pF | 181.878 pF |
| high | 5.630 pF | 203.469 pF |

The width bias per corner (0.055, 0.15 and 0.245 um) is the model card's; a single 0.15 um would
put the unit 0.38 % off at the low and high corners (study "SKY130 MiM unit: device capacitance
and the met4-over-met3 term").

## Ports

| port | direction | meaning |
|---|---|---|
| TOP1 .. TOP4 | inout | top plate of each capacitor, met5 pin on the left edge |
| MID1 .. MID4 | inout | midpoint of each capacitor, met5 pin on the left edge |
| VSS | supply | bottom plates, met3 pin on the left edge |

The midpoints are ports so that whoever uses the bank biases them. With V across a capacitor each
unit sees V / 2 when its midpoint sits at half.

## Floorplan

Each capacitor is 72 bf_mim_stack2 cells in three columns of 24, side by side, 288 cells in all.
In a column, met4 bridges join the top plates and the midpoints' met4, and met3 fill joins the
upper units' bottom plates (the midpoint) and, apart from them, the lower units' bottom plates
(VSS). No fill crosses the 1.2 um gap inside the cell, so no midpoint touches VSS, unlike the
single-unit bank, whose fill makes one VSS sheet. Columns stand 1.2 um apart, which keeps every
MiM at least 1.7 um from another net's met3, against 1.34 um in Magic's rules. Below the bank each
column drops its top plate and midpoint on met4 to one met5 bus per net and its bottom plate on
met3 to the VSS bus.

| figure | value | from |
|---|---|---|
| outline | 1301.6 by 1272.8 um, 1,656,676 um2 | `bigflip tile`, and signoff's area figure |
| leaf instances | 288 bf_mim_stack2 | the netlist |
| `bigflip tile` | 0.019 s | its own printout |

cargo test `stacked_bank_outline_by_hand` works the outline out from the pitches, and
`no_midpoint_metal_touches_the_bottom_net` checks every met3 and met4 shape of the tiler and of
the cells by net. Two builds are byte-identical (cargo test
`stacked_bank_is_deterministic_and_refuses_a_mix`).

## Sign-off

`signoff run signoff/bigflip_sky130_stack.toml -j 2` on 2026-12-21, on the tree that added the
bank, ended SIGNOFF OPEN with spec open for c_err alone; its c_err figures below come from a
second run of the spec check after the sizer began to count the midpoint's load. DRC is clean in Magic's and KLayout's
decks, LVS matches with pins and device sizes, the extraction and the LEF pass, the LEF equals
views/bigflip_sky130_stack/bigflip_sky130_stack.lef, and the faults check catches stack_midpoint_shorted in LVS.

The stack bench (benches/stack.py and stack.sp) runs once per corner and per sample. AC runs at 10
and 100 kHz drive one top at a time with the other tops held and give each capacitor as
C = I / (omega V), while its midpoint floats on the bias resistor alone. A transient then steps
every top to 9.0 V and the bias source to 4.5 V together from a 0 V operating point, through a
bias resistor of 5.5 Mohm, whose time constant with a stack is about 1000 times the 1 us run. The
largest voltage on either unit of any stack over the whole run is v_unit_max.

views/bigflip_sky130_stack/datasheet.md gives both rows at every corner with their margins, c_err
as signoff extracts it and as `make check-stack` reads it less the term below, generated from
CI's sign-off run. The locked v_unit row carries samples, and signoff judges such a row on its
samples alone, so v_unit_corners holds the same figure at every corner.

## The extraction term

signoff's extraction puts 16.0 pF between TOP and MID and 16.5 pF between MID and VSS of each
stack beside the MiM devices, which raises each capacitor to about 190.1 pF and c_err over the
limit at ff_cold. The study of the unit found 84.03 aF/um2 of it to be Magic's met4 over
met3 counted straight through the MiM's own top plate, which in silicon lies between them on the
top plate's net, so it is an extraction error: 15.13 pF a pair over 72 units of 2500 um2. c_err
as signoff measures it stays in signoff/pending as a 'tool:' row with these figures. `make
check-stack` (benches/stack_check.py) copies the extracted netlist with 15.13 pF taken off the
TOP to MID and MID to VSS capacitors of every stack, confirms from the copy that each pair fell by
that within 1 %, and runs the stack bench on the copy at the three corners, holding both rows.
tests/test_stack_check.py plants copies lowered 10 % too much and 10 % too little, which must fail
the confirmation, and netlists without the pair capacitors or with a garbled one.

## Hand comparisons

Both are pytest cases in tests/test_stack_bench.py, run on the schematic, on the schematic with
wiring capacitors of a test case, and on the extracted bank at tt.

| figure | bench | by hand |
|---|---|---|
| capacitance of stack 1, extracted | 190.0666 pF | the series formula, 72 x 5.030 pF / 2 = 181.0816 pF of device, plus 8.9850 pF of wiring from the netlist's capacitors = 190.0666 pF |
| midpoint offset of stack 1 at the step | -17.793 mV | the divider of the two elements with the midpoint's own extracted capacitance to VSS and substrate, -17.793 mV |

The other three stacks agree the same way (wiring 9.04 to 9.11 pF, offsets -17.4 to -17.9 mV).

## Time

One stack bench run takes 0.5 to 0.7 s of ngspice CPU at a corner or sample, so its 23 runs are
small beside DRC, which took 108 s of wall time. The whole configuration took 2 min 11 s of wall
time and 2.8 CPU-minutes with `-j 2`, against its 10 CPU-minutes in the architecture's budget;
the fault's rebuild and LVS took 22 s. `make check-stack` takes about 2 s.

## Where it is weak

- c_err as signoff measures it misses the limit at ff_cold, and stands on the project's own check
  until Magic's extraction sees the MiM's top plate between met3 and met4.
- The bank has no substrate tap of its own. Magic names its substrate untied_substrate, and
  signoff's netlist ties that to ground; in a chip the surrounding cells tie it to VSS.
- The midpoint carries 3.0 pF more to VSS and the substrate than to its top plate, which pulls it
  17.8 mV below half at the step, so the upper unit sees 4.518 V. The bias that the charge-boost
  mode gives will set where it settles.
