# Design review table

Each finding of the plan's design review is listed with the test or run in this project that
covers it. Where nothing covers it yet, the table says so and names the work that will.

## Findings of the plan's review

| id | finding | covered by |
|---|---|---|
| R1 | The return phases had no current path until PHI_0 was split into PHI_0P and PHI_0N. | Yes. tests/ideal_flip.sp runs the corrected sequence with ideal switches for 30 flips and agrees with eta_F = N Ck / (Cp + (N + 1) Ck) within 1e-5 at N = 1, 2, 4 and 8, for Ck = Cp and Ck = 4 Cp. With the opposite terminal left floating its efficiency stays within 1e-7 of zero (pytest tests/test_ideal_flip.py). The flip bench runs the same sequence on the extracted bigflip_sky130_n4 at every corner under signoff (eta_f 0.659 to 0.681, docs/bigflip_sky130_n4.md), and pytest `test_the_flip_sequence_follows_the_corrected_order` checks its phase order and held ground switches. |
| R2 | Off NMOS switches drained the flying capacitors while the low terminal sat at -V_D. | Yes. The switch characterisation (docs/switch_sky130.md) measures the extracted cell at 85 C: at tt 0.399 nA into A with B at VSS and 4.28 uA with B 0.45 V below VSS, at sf (the worst corner) 2.17 nA and 16.5 uA. The leak bench holds the low terminal on its ground switch and loses at most 0.99 % at 85 C under signoff. pytest `test_the_leak_bench_sees_the_passive_low_side` runs it with the low terminal 0.35 V below VSS and requires ten times the loss (at tt it loses 106 %, the plates ending below VSS). |
| R3 | The piezo bias-flip maximum lay outside every legal voltage, the FBR maximum below the planned grid. | Yes. The model reports a maximum above V_REC,max at V_REC,max as bound-limited (cargo test `piezo_maximum_just_either_side_of_the_bound`). The power bench runs the bf_fbr baseline at nine points from 0.1 to 0.9 V, which bracket its maximum at 0.45 to 0.75 V at every corner, and the bias-flip grid at four points up to 3.5 V, whose maximum it reports as bound-limited at V_REC,max. A best point on any other grid edge stops the bench (pytest `test_a_baseline_maximum_on_either_edge_is_undecided`, `test_a_bias_flip_maximum_on_the_lower_edge_is_undecided`). The headroom row holds at every corner under signoff, at least 0.654 V (docs/bigflip_sky130_n4.md). |
| R4 | V_REC,max + 2 V_D exceeded VDD_HV,min and the MiM rating. | In part. kits/sky130.toml holds V_REC,max with its derivation, and the kit reader refuses a value that does not follow it (cargo test `vrec_max_must_follow_its_derivation`). benches/fbr/diode_drop.py measures the extracted rectifier's diodes: at most 0.627 V at 500 nA and -40 C, which allows 3.6 V, so 3.5 V holds (pytest `test_the_extracted_cell_meets_the_kit`, docs/rectifier_sky130.md). The sizer takes the worst plate voltage as V_REC,max + V_D(-40 C) = 4.3 V, under the 5.0 V rating, so the flip bank stays unstacked (docs/sizing.md). The leak bench holds every plate and the high terminal at V_REC,max plus the hot drop at 85 C and loses at most 0.99 % of a capacitor's charge (docs/bigflip_sky130_n4.md). |
| R5 | The paper's triboelectric model neglects the diode drop. | Yes. The model carries k V_D, and cargo test `triboelectric_power_without_a_drop_is_equation_3` checks that V_D = 0 gives equation 3 of the charge-boosting rectifier paper exactly. The sweep (docs/sweep.md) feeds the model the drop of the bench's own diode and finds ngspice's power maximum within 1.3 % in V_REC and 6 % in power of the model's at N = 1, 2, 4 and 8 on SKY130 (pytest `test_triboelectric_maximum`). pytest `test_power_at_one_vrec_against_equation_3_by_hand` holds equation 3 with the drop, fed with the bench's pair and drop at one V_REC, against the bench and the tool. |
| R6 | Upper FBR diodes drawn as p+ in an n-well are emitters of a vertical PNP. | Yes. bf_fbr draws the upper diodes as n+ in isolated p-wells, and signoff's LVS matches them as diode_pw2nd_05v5 with their anodes on VP and VN. A p+ diode in an n-well would extract as diode_pd2nw_05v5 and not match (by reasoning, not run). A trial copy without the deep n-wells failed LVS with VP, VN and VSS shorted. See also case C1. |
| R7 | CI could not finish on a 2-core machine. | In part. .ci/run prints the wall time of each step, and each signoff configuration gets its share of the cores with `-j`. The flip bench starts from the tool's predicted steady state, runs six flips and one with settling windows, and takes 15 to 25 s of CPU per corner or sample (docs/bigflip_sky130_n4.md). |
| R8 | Four 180 pF cmim capacitors cannot pass the SG13G2 MIM area rule. | In part. The SG13G2 capacitor study (docs/studies/sg13g2_capacitors.md, rerun by pytest `test_sg13g2_capacitor_study`) chooses a 30 um cmim over metal fingers of its two plates in Metal1 to Metal4, 16 units to a capacitor: Ck = 191.4 pF and eta_F = 0.673 at N = 4 with ideal switches, 57,600 um2 of MIM (a third of MIM.gR) and a bank of 331,776 um2. bf_mim_unit and the study's test cell bf_finger_test pass DRC with the recommended rules, LVS and PEX in `signoff run signoff/bigflip_sg13g2_n4.toml`. The study finds that Magic's extraction reads the fingers about 1.8 times above a field solution of the kit's stack, which would give Ck = 114 pF and eta_F = 0.608. The SG13G2 instance and its eta_f row come later. |
| R9 | The stacked-capacitance row could not hold at the capacitor corners. | In part. kits/sky130.toml holds the MiM density at the low, typical and high corners, and cargo test `unit_capacitance_by_hand` checks the unit capacitance at each. The sizer reports the realised capacitance at each of the three densities (sizing.json, `realised_capacitance_pf`). The stacked unit bf_mim_stack2 passes DRC, LVS and PEX. The stacked bank and its bench are not built yet. |
| R10 | The headroom row read block nets that sit at VDD_HV by design. | Yes. `bigflip netlist` writes the signal nets (VP, VN, VREC and every top plate) to build/INST/signal_nets.txt, and the power bench reads only those. pytest `test_a_net_planted_a_tenth_of_a_volt_under_vdd_hv_fails_the_row` plants a top plate 0.1 V under VDD_HV and sees the figure fall below the locked limit. |
| R11 | The block with every phase low is not a plain bridge, so the baseline read low. | Yes. The power bench's baseline is the extracted bf_fbr alone, at the same source and corner, and it prints the block with every phase low beside it: 28.2 against 40.1 nW at tt, 58.7 against 61.2 nW at ss_hot. The baseline maximum is compared once with f Cp (Voc - 2 V_D)^2 using the drop from the same run (ratio 1.25, pytest `test_the_baseline_maximum_against_f_cp_voc_less_two_drops_squared`). The switch characterisation measures the path itself: 4.28 uA at 85 C and tt with the source 0.45 V below VSS (docs/switch_sky130.md). |
| R12 | Holding the phases once V_REC reached V_REC,max came too late. | Yes. docs/front-end.md states the decision at each zero crossing and the 100 nF storage capacitor in the port table. The power bench's unloaded run (100 nF, a phase source that decides before each crossing) ends at 3.498 V at most with the highest signal net at least 0.653 V under VDD_HV, and two rows of the project's configuration hold both at every corner under signoff. |
| R13 | A coarse sweep could not place the triboelectric maximum within 10 %. | Yes. The sweep runs five points at 0.8 to 1.2 times the model's V_REC of the maximum, each from the model's settled cycle and converged to 0.2 % between periods, and takes both maxima as the vertex through the best three points (benches/sweep.py, docs/sweep.md). pytest `test_triboelectric_maximum` compares them at N = 1, 2, 4 and 8 on SKY130, and tests/test_sweep_arithmetic.py covers the comparisons: a case just past each tolerance, the best point picked from unequal values in both orders, a best point on either end, and a short, garbled or unordered grid, each of which fails. The teng cases put each grid inside the legal window (pytest tests/test_transducer_cases.py). SG13G2 is not in the sweep yet. |
| R14 | New runs had no budget. | Yes. .ci/run prints each step's wall time, and every block bench prints its CPU time per run. One extracted period at tt was timed before the power grids were fixed (about 6 s), and the power bench takes 59 to 69 s of CPU per corner, the unloaded run about 10 s. docs/bigflip_sky130_n4.md gives the configuration's total against its 40 CPU-minutes. The corner crossings run outside CI (benches/crossings.py). |
| R15 | The kit's rectifier diode, with rs of about 1e-11 ohm, stops every transient of the block. | Yes. benches/ngspice_run.py copies the extracted netlist with rs_int = 0 on each diode_pw2nd_05v5 instance and nothing else changed (pytest `test_rectifier_diodes_get_rs_int_zero_and_nothing_else_changes`), and both block benches say so in their output. One record run at tt with rs_int = 100 instead gives the same eta_f to 1e-6 (docs/bigflip_sky130_n4.md). |
| R16 | Rows for unbuilt views would have broken the lock. | Yes. signoff/pending holds only locked keys and 'tool:' rows, and the parts that signoff has no item for stand there as comment lines: the hand-over views (xschem symbol, Verilog-A model, datasheet) and the SG13G2 half of the sweep. `signoff lock` passes. |
| R17 | The stacked capacitance row would be decided by one extraction term. | Yes. The study "SKY130 MiM unit: device capacitance and the met4-over-met3 term" (docs/studies/sky130_mim_capacitance.md, rerun by pytest tests/test_mim_capacitance_study.py) finds the device at 4.4598, 5.0300 and 5.6298 pF at the three capacitor corners by extraction, by the model card and in ngspice, and the term an extraction error: Magic counts met4 over met3 at 84.03 aF/um2 through the MiM's own top plate and the term does not move when the top plate is taken out. The kit file and the sizer carry each corner's width bias (0.055, 0.15 and 0.245 um). signoff's c_err stays pending as a 'tool:' row with its figures (5.15 % at ff_cold), and `make check-stack` holds the row on the extracted netlist less the term (0.47 % at worst, docs/bigflip_sky130_stack.md), with its own tests of the copy (tests/test_stack_check.py). |
| R18 | The unit-voltage bench would stress the unit it measures. | Yes. The stack bench starts both sources at 0 V, steps them together from a 0 V operating point, holds the bias resistor's time constant at 1000 times the run and takes the largest magnitude on either unit over the whole run (benches/stack.py). pytest tests/test_stack_bench.py checks the operating point is read, and compares the offset of the midpoint at the step with the divider of the midpoint's extracted capacitance. v_unit_max is 4.52 V at worst. |
| R19 | The midpoint-short fault could end as no catch. | Yes. The stacked bank has a fill of its own, met3 only between plates of one net (cargo test `no_midpoint_metal_touches_the_bottom_net`), and passed LVS before the fault was added. The fault stack_midpoint_shorted draws met3 across one cell's two plates on the bottom net; it touches only leaf metal, so the tiler builds it, and its [[fault]] entry carries `build = "make bigflip_sky130_stack"` and fails LVS in signoff's faults check. |
| R20 | The stacked bank had no room in the CPU budget. | Yes. One extracted stack bench run takes under a second of ngspice CPU, so the 23 runs of the configuration are a small part of it; DRC, LVS, extraction and the fault's rebuild make the rest (docs/bigflip_sky130_stack.md gives the times). |

## Findings of the later reviews

| id | finding | covered by |
|---|---|---|
| R21 | signoff's SG13G2 extraction counts minimum-space fingers about 1.9 times high. | Yes. The kit file keeps the extracted finger capacitance (10.61 pF a unit), which the sizer and signoff's eta_err use, and the field value beside it (5.76 pF), with which the sizer also predicts eta_F. `make check-fingers` (benches/finger_check.py) takes the excess off each plate of the extracted instance, confirms it from the copy within 1 %, and holds eta_f, p_ratio and eta_err against the field-value prediction at every corner: eta_f 0.609 to 0.620 against 0.673 to 0.682 in signoff's run (docs/bigflip_sg13g2_n4.md). signoff/pending says so in a 'tool:' line. The sweep's SG13G2 half still runs at the extracted value and says so (docs/sweep.md). |
| R22 | Both isolated rectifier devices of the SG13G2 kit are ones that Magic does not extract. | Yes. The study "SG13G2 rectifier diodes" (docs/studies/sg13g2_rectifier.md, rerun by pytest tests/test_sg13g2_rectifier_study.py) settled the path on a test cell first: a dantenna in a p-well isolated by nBuLay and an NWell ring, both tied to the anode, extracts as a dantenna with the right nets, but Magic sizes it by the whole p-well (174.24 um2 against the drawn 100 um2). bf_fbr is signed off on the project's own extraction (cells/sg13g2/own_extraction.py, pytest tests/test_own_extraction.py), which checks each drawn diode against the schematic and gives PEX the drawn size, and signoff/pending carries the LVS size as a 'tool:' row. The isolation rule runs on the SG13G2 cell, and the fault fbr_well_on_vrec, which ties the isolation to VREC, is caught in `signoff run signoff/bigflip_sg13g2_n4.toml`. |
| R23 | A configuration whose locked rows are all stretch cannot be closed with pending rows. | Yes. bigflip_sky130_n8 and bigflip_sg13g2_n4, whose locked rows are all stretch, keep the project's unloaded rows as binding rows with their kit's V_REC,max (3.5 and 2.0 V). Every row of both, stretch or binding, is measured after extraction at all four corners and holds (docs/bigflip_sky130_n8.md, docs/bigflip_sg13g2_n4.md), and bigflip_sky130_n8 ends SIGNOFF PASS with no pending row. |
| R24 | The CPU budget had no room for the N = 8 configuration or the finger check. | In part. make signoff shares the cores by the CPU-minutes of each line, and `make budget` prints every bench's CPU time per corner after sign-off. bigflip_sky130_n8 took 18.0 CPU-minutes in all against its 25 (docs/bigflip_sky130_n8.md). In four CI runs the SG13G2 configuration's benches and `make check-fingers` took 17.9 to 22.0 CPU-minutes of ngspice; with DRC, LVS, extraction and the faults, which CI does not time, that is about 22.5 to 26.6 CPU-minutes against the line's 25, over it in three of the four, and signoff/pending says so (docs/bigflip_sg13g2_n4.md). |
| R25 | The finger check could not catch a wrong correction. | Yes. tests/test_finger_check.py lowers a copy 10 % too far and 10 % short, and each fails the confirmation; a netlist without the plate capacitors, a plate capacitor smaller than the excess and a missing sign-off baseline fail too. |
| R26 | Judged on forward drop alone, the Schottky would win and lose the harvest. | Yes. The study "SG13G2 rectifier diodes" holds each candidate's reverse current at 2.49 V and 85 C against the 168.8 nA the block delivers: the chosen isolated dantenna leaks 0.84 nA (0.5 %), the smallest Schottky 100.7 nA (60 %). |
| R27 | A row with mismatch samples is held on its samples alone. | Yes. Each configuration whose locked row carries samples holds the same figure to the same limit at every corner in a row of its own: eta_f_corners in signoff/bigflip_sky130_n4.toml and v_unit_corners in signoff/bigflip_sky130_stack.toml. signoff/pending says why in a 'tool:' comment line, and docs/bigflip_sky130_n4.md says which row holds eta_f at the corners and which over mismatch. |
| R28 | A new locked file fails every sign-off run until it is copied. | Yes. The cut-off comparator's limits file was copied from the lock in a commit of its own before any other work, and `signoff lock` then read 0 of 5 locked files missing or changed. |
| R29 | The model would not show the block with every phase low. | Yes. Each switch of the Verilog-A model has an open channel tabulated against its lower pin and its Vds, from the extracted switch cell swept with the lower pin from -0.6 V to VSS and Vds up to 4.5 V, besides each pin's junctions and the drain leakage VDD_HV feeds it; each supply carries its static current per phase state (docs/views.md). `make check-model` holds the block with every phase low (p_idle_uw and its supply draw) to 3 % and the leak with the low terminal one diode drop under VSS to 20 %, at every corner of the three instances. Three SG13G2 supply-draw cases miss, because the block's own figure scatters from period to period by more than 3 %, and stand in tests/known_misses.md. The bf_fbr baseline is not compared, and `make check-fingers` gained the leak bench, held and below VSS, and the all-phases-low point on its field-value copy. |
| R30 | Without a flip the terminal stops conducting far below V_REC,max. | In part. The cut-off bench (benches/cutoff.py) flips with an ideal bench switch 1 ms after each zero crossing, so VP conducts at 1.0, 2.25 and 3.5 V, and its run at 3.5 V without flips counts the rises of CUT. The row cut_without_conduction holds them to none at every corner, met on the extracted bf_cutoff (docs/cutoff_sky130.md). The sequencer's decision at a predicted crossing and the lightly loaded closed-loop run come with the sequencer and are not built. |
| R31 | The datasheet's staleness test would fail on every run. | Yes. Each datasheet names its run by signoff's verdict and the input hashes of report.json, and says that CI's log gives the commit and date. CPU times and the model's speed ratio stand in one block between `<!-- cpu -->` and `<!-- /cpu -->`, which `make check-datasheets` (tests/datasheets) checks for presence alone, while every other line must equal the datasheet regenerated from CI's run; a figure moved beyond its printed digits, a missing row and a missing block each fail. |
| R32 | The SG13G2 triboelectric sweep had no bound on a stalled run and no room in the budget. | In part. Every ngspice run of the bench library is bounded by a count of accepted time points set per deck, and reaching it is a failed try (tests/test_run_bound.py). The triboelectric point runs the power bench's tries, five periods in one run judged at four and then at five with a geometric limit, and three V_REC (docs/sweep.md). SG13G2 is in the sweep at the fingers' field value and compares its maximum at N = 1, 2 and 4. At N = 8 no point settles in five periods, a known miss; of three recorded attempts the best, a run of eight periods, settles at seven where it runs through, which the budget cannot hold. The sweep's CPU per kit, mode and N is in docs/sweep.md, section Time. The crawl of the SG13G2 step in the return slots of a flip is described there and not traced. |

## Cases of the second review

A second read of the plan raised three cases. Each was checked with the shortest run that could
show it, and all three hold.

| id | case | what the run showed | covered by |
|---|---|---|---|
| C1 | With the upper rectifier diodes' deep n-well on VREC, the p-well, the deep n-well and the substrate form a vertical PNP whose emitter junction is forward-biased by V_D, so part of the harvested current goes to VSS while the extraction credits it to VREC. | Holds by reasoning. The kit models only the p-well to deep n-well junction, not this PNP, so no simulation was run. | bf_fbr ties each deep n-well to its own diode's anode. LVS cannot see that tie, and a copy wired to VREC passes signoff's DRC and LVS, so rules/isolation_rule.py (`make check-isolation`, 13 cases) checks it, and the fault fbr_well_on_vrec must fail it. |
| C2 | Nothing stops an unloaded storage capacitor from charging past V_REC,max in bias-flip mode. | Holds. docs/studies/storage_overcharge.sp, 80 periods: 11.45 V without a rule and still rising, 3.67 V when every phase is held low above 3.5 V, terminals below 4 V. | Yes. The rule is stated with the ports in docs/front-end.md, and the power bench's unloaded run with 100 nF holds it on the extracted block at every corner under signoff (rows unloaded_vrec and unloaded_headroom). |
| C3 | The triboelectric model with one pair of flip efficiencies cannot find the power maximum within 10 %. | Holds. docs/studies/tribo_flip_steady_state.py: the maximum is at 2.04 V_OC with eta_F,P = 0.224 and eta_F,N = 1.269. That pair held constant puts it at 1.59 V_OC (22 % low), and 0.667 for both at 1.50 V_OC. | Yes. The model takes eta_F,P and eta_F,N at each V_REC from the settled cycle of charge sharing and searches that curve, and cargo test `triboelectric_cycle_matches_the_stepped_study` finds the study's maximum at 2.036 V_OC with 0.224 and 1.269. The triboelectric bench measures both efficiencies per V_REC on the transistor-level block (0.224 and 1.314 at N = 4 and 1.398 V), and the sweep holds the model's maximum to ngspice's within 10 % at N = 1, 2, 4 and 8 on SKY130 (pytest `test_triboelectric_maximum`). |
