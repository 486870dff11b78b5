# The sweep

The sweep holds the tool's two predictions against ngspice over the stage counts: the flip
efficiency eta_F of the piezo case, and the power maximum of the triboelectric case, where the
model takes both flip efficiencies from the settled cycle of charge sharing at each V_REC. It
runs at N = 1, 2, 4 and 8 at tt on both kits: on SKY130 with the tool's netlists built from the
leaf schematics, on SG13G2 with the extracted bf_mim_unit, bf_switch and bf_fbr in place of their
schematics, since the flying capacitor's fingers exist only in the extraction (bf_fbr's is the
project's own, docs/cells_sg13g2.md). On SG13G2 it
compares eta_F alone for now. pytest runs it in CI (tests/test_sweep.py), and `make sweep` runs
it alone.

## What it runs

benches/sweep.py writes the leaf schematics, two sizing reports (piezo and triboelectric case)
and the netlist of each stage count with the tool into build/sweep/KIT/, puts the kit's extracted
leaf cells in place of their schematics, and writes the leaf netlists into each netlist in place
of its include lines. Every run uses the kit's models at tt (the combined
library on SKY130, the compiled PSP models on SG13G2), one ngspice thread, and a folder of its
own. All runs of all stage counts go to
one pool of SWEEP_JOBS workers (make passes the machine's core count, pytest alone takes half of
it), longest first.

**Piezo.** The flip bench's sequence (benches/flip.py and flip.sp) on the schematic. Cp is
180 pF, V0 is 3.0 V plus the sizer's drop of 0.47 V, the flying capacitors start at the
predicted steady state, and seven flips of alternating sign follow at the operating timing,
without the settling windows that t_seq needs. eta_F is the worse of the last flip of each sign,
and each must agree with the flip of its sign before it to 0.002. It must lie within 0.05 of the
sizer's prediction for the realised Ck at the typical MiM density.

**Triboelectric.** The triboelectric bench (benches/teng.py and teng.sp) drives the block from
the charge-defined source of benches/teng_source.sp: a current I sin 2 pi f t beside C_T(t) =
C_T,min + (C_T,max - C_T,min)(1 + cos 2 pi f t)/2. The source holds the charge C_T V on a
reference capacitor and passes that capacitor's current, d(C_T V)/dt, between VP and VN, so no
charge is made as C_T moves. V_REC is an ideal source whose current we integrate over whole
periods.

| step | what the bench does |
|---|---|
| source check | with the source off and nothing attached, C_T charged to 1 V must keep C_T V within 0.1 % over a period, or the bench stops |
| grid | five V_REC at 0.8, 0.9, 1.0, 1.1 and 1.2 times the model's V_REC of the maximum, at the sizer's drop and the realised Ck |
| start | the model's settled cycle at that V_REC: top plates as after the flip at C_T,min, VN at the model's V_PT before the flip at C_T,max, VP at VSS |
| run | flips at every zero crossing of the source current, from the one at C_T,max, at the operating timing; six periods, or ten if the last two of six differ by more than 0.2 % |
| figures | the power of the last period, the charge-weighted drop of the conducting diode over it, and both flip efficiencies of its two flips |
| maximum | the vertex of a parabola through the best point and its neighbours; a best point on either end of the grid fails |
| model | `bigflip power` at each grid V_REC, with the drop the bench measured at its best point, and the vertex of that curve |

The two maxima must agree within 10 %, both in V_REC and in power. A point at or below the
validity bound V_OC / (beta - 1) is left out of the comparison and printed; no grid of this
sweep reaches the bound. The model's curve is an exact parabola in V_REC, since the charge
sharing is linear and so the charge harvested per period is affine in V_REC. Its vertex over
the grid is therefore the tool's own maximum, which the bench prints beside it.

The grid is placed with the sizer's drop of 0.47 V, while the bench's diodes drop 0.32 to 0.42 V
at the few tens of nanoamperes the triboelectric source gives. The comparison uses the bench's
drop, and the grid still brackets both maxima at every N, with the best point inside.

## Cases

One Voc cannot put every stage count's maximum both well above the diode drop and, with the
grid's top, under V_REC,max, so the cases differ by stage count. Each file gives its reason.

| N | case | Voc | the sizer's maximum |
|---|---|---|---|
| 1 | teng_b7_sky130_n1 | 1.2 V | 1.84 V |
| 2 | teng_b7_sky130_n2 | 0.8 V | 1.77 V |
| 4 | teng_b7_sky130 | 0.4 V | 1.39 V |
| 8 | teng_b7_sky130 | 0.4 V | 2.64 V |

pytest tests/test_transducer_cases.py sizes each case at its stage counts and requires the grid
to lie above the validity bound and under V_REC,max.

## Figures

From `make pytest` on 2026-12-21, on the tree that added the sweep, with eight workers.

| N | eta_F | predicted | error | ngspice maximum | model maximum | V_REC error | power error | V_D |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.3308 | 0.3340 | 0.0032 | 1.876 V, 12.03 nW | 1.872 V, 11.78 nW | +0.2 % | +2.1 % | 0.418 V |
| 2 | 0.4984 | 0.5007 | 0.0023 | 1.809 V, 8.73 nW | 1.810 V, 8.53 nW | -0.1 % | +2.3 % | 0.405 V |
| 4 | 0.6670 | 0.6673 | 0.0003 | 1.458 V, 3.95 nW | 1.444 V, 3.73 nW | +1.0 % | +5.9 % | 0.379 V |
| 8 | 0.8003 | 0.8005 | 0.0002 | 2.672 V, 8.52 nW | 2.709 V, 8.10 nW | -1.3 % | +5.3 % | 0.354 V |

ngspice finds 2 to 6 % more
power than the model at every N, at nearly the same V_REC. We have not traced it. The bench's
drop is weighted by charge, while the diode begins to conduct below it, as the power bench's
baseline also shows (docs/bigflip_sky130_n4.md, hand comparisons), and the terminals' junction
and wiring capacitance, which the model leaves out, shares in every flip.

### SG13G2

From `make pytest` on 2026-12-21, on the tree that added the kit to the sweep, with eight
workers. The flying capacitors carry signoff's finger capacitance, which the design review's
finding R21 reads about 1.9 times above a field solution, so the comparison measures the model
against those netlists, and the sweep's output says so.

| N | eta_F | predicted | error |
|---|---|---|---|
| 1 | 0.3401 | 0.3401 | 0.0000 |
| 2 | 0.5090 | 0.5076 | 0.0014 |
| 4 | 0.6745 | 0.6734 | 0.0011 |
| 8 | 0.8051 | 0.8048 | 0.0003 |

The triboelectric runs on SG13G2 are not in the sweep. We tried them at N = 4 outside CI, on
2026-12-21, with the cases of each stage count that tests/cases now holds for the kit
(teng_b7_sg13g2_n1, _n2, _n4 and teng_b7_sg13g2 for N = 8, each putting the maximum between 1.3
and 1.5 V).

- With the 1 ns phase edges of SKY130, the time step collapsed to about 1e-10 s at the end of a
  return slot of the first or second flip, and the run made no progress in minutes, with
  trapezoidal and with Gear integration, with KLU and without, and with a plain 231 pF capacitor
  in place of the transducer. The charge-defined source is therefore not the cause.
- With 5 ns edges four of the five grid points ran six periods, but none settled to 0.2 %: the
  power still fell by 0.3 % in the sixth period, each period's fall about half the one before. The
  fifth point held its time step near 1e-10 s for good in its fourth period.
- Each six-period run took three to four minutes on the loaded machine, where SKY130 takes about
  20 s, so the grid of four stage counts would need about an hour of CPU against the sweep's 20
  CPU-minutes for both kits.

The bench keeps the kit's own phase edges (5, 10 and 20 ns on SG13G2), but the SG13G2 power
maximum is not compared, and we have not found the cause of the stall.

## Hand comparisons

| figure | bench | by hand | test |
|---|---|---|---|
| source charge per half period, teng_b7_sky130 | 24.000 pC | 2 C_T,min Voc = 24 pC | `test_the_source_delivers_2_c_min_voc_per_half_period` |
| charge kept by C_T over a period, source off | within 1e-12 | at most 0.1 %; a capacitor that follows time (i = C dv/dt) moves by 87 % and fails | `test_a_charged_transducer_keeps_its_charge_over_a_period`, `test_a_capacitor_that_follows_time_fails_the_source_check` |
| power at N = 4, 1.398 V | 3.946 nW | equation 3 with the drop, fed with the bench's pair 0.2243 and 1.3140 and its drop 0.3785 V: 3.764 nW | `test_power_at_one_vrec_against_equation_3_by_hand` |

The last test holds equation 3 by hand within 10 % of the bench, and the tool's power at the same
V_REC (3.729 nW, from its own settled cycle at the bench's drop) within 5 % of equation 3, so a
factor of 2 or an exchanged pair fails either.

## Time

One period was timed per stage count before the grid and the period count were fixed, at the
grid's centre with four runs side by side: 0.55, 1.3, 3.7 and 12.5 s of CPU at N = 1, 2, 4 and 8.
From a start at the model's steady state the power changes by 1.0 to 3.8 % in the first period
and by a sixth to a half as much in each one after, so six periods reach the 0.2 % rule at every point
of the run above. KLU and a save list of the three vectors read cut the N = 8 period by about a
quarter, with the same power to 1e-7.

| N | ngspice CPU, piezo | ngspice CPU, triboelectric |
|---|---|---|
| 1 | 2.3 s | 19.4 s |
| 2 | 4.2 s | 39.0 s |
| 4 | 12.4 s | 104.5 s |
| 8 | 51.6 s | 388.5 s |

That is 622 s, 10.4 CPU-minutes, of the sweep's 20 in the architecture's budget. The SG13G2 piezo
runs took 4.4, 13.4, 29.7 and 143.6 s of CPU at N = 1, 2, 4 and 8, 3.2 CPU-minutes, since its PSP
models cost several times as much per step. With eight workers the SKY130 sweep
alone took 82 s of wall time.

## Where it is weak

- SG13G2 compares eta_F alone. Its triboelectric runs stall (above), its rectifier is the
  schematic until bf_fbr is drawn on that kit, and signoff/pending says so in a comment line.
- ngspice-45 steps the lower diode's junction charge at 0.1 V of forward bias, and a flip that
  pulls the held terminal about that far below VSS can stop a run with "timestep too small" at a
  phase edge. The bench then runs the point again with 2 ns and then 5 ns phase edges (one point
  at N = 2 needed 2 ns in the run above). At three points that had stopped, 2, 5 and 10 ns edges
  gave powers within 0.1 % of each other. This works round the simulator and does not remove the
  fault; a point that stops at all three edges fails the sweep.
- The power gap of 2 to 6 % is not explained by a run.
- The triboelectric bench runs at tt only and on the schematic. Its one run on the extracted
  N = 4 block is in docs/bigflip_sky130_n4.md.
