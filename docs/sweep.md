# The sweep

The sweep holds the tool's two predictions against ngspice over the stage counts: the flip
efficiency eta_F of the piezo case, and the power maximum of the triboelectric case, where the
model takes both flip efficiencies from the settled cycle of charge sharing at each V_REC. It
runs at N = 1, 2, 4 and 8 at tt on both kits: on SKY130 with the tool's netlists built from the
leaf schematics, on SG13G2 with the extracted bf_mim_unit, bf_switch and bf_fbr in place of their
schematics, since the flying capacitor's fingers exist only in the extraction (bf_fbr's is the
project's own, docs/cells_sg13g2.md). There the unit's finger capacitor is lowered to the field
value of the kit's stack (design review R21), and the predictions are the sizer's at that value.
pytest runs it in CI (tests/test_sweep.py), and `make sweep` runs it alone.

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
| grid | three V_REC at 0.85, 1.0 and 1.15 times the model's V_REC of the maximum, at the sizer's drop and the realised Ck |
| start | the model's settled cycle at that V_REC: top plates as after the flip at C_T,min, VN at the model's V_PT before the flip at C_T,max, VP at VSS |
| run | flips at every zero crossing of the source current, from the one at C_T,max, at the operating timing, for five periods in one run |
| settled power | the limit L of P_n = L + A r^n fitted through three periods' powers, accepted only when 0 < r < 0.7 and L lies within 1 % of the last of them; we fit periods 2 to 4 first and periods 3 to 5 when that fit is refused, and a point whose fit is refused both times fails |
| figures | the settled power, the charge-weighted drop of the conducting diode over the last period, and both flip efficiencies of its two flips |
| maximum | the vertex of the parabola through the three points; a best point on either end of the grid fails |
| model | `bigflip power` at each grid V_REC, with the drop the bench measured at its best point, and the vertex of that curve |

The two maxima must agree within 10 %, both in V_REC and in power. A point at or below the
validity bound V_OC / (beta - 1) is left out of the comparison and printed; no grid of this
sweep reaches the bound. The model's curve is an exact parabola in V_REC, since the charge
sharing is linear and so the charge harvested per period is affine in V_REC. Its vertex over
the grid is therefore the tool's own maximum, which the bench prints beside it.

The grid is placed with the sizer's drop of 0.47 V, while the bench's diodes drop 0.32 to 0.42 V
at the few tens of nanoamperes the triboelectric source gives. The comparison uses the bench's
drop, and the grid still brackets both maxima at every N, with the best point inside.

Every ngspice run of the bench library is bounded by a count of accepted time points, set per deck
from runs that did not stall, and reaching it fails the try like a "timestep too small" does. The
triboelectric point runs the power bench's list of tries for its kit. On SKY130 that is 1, 2 and 5
ns phase edges and then two other maximum steps; on SG13G2 5, 10 and 20 ns edges with maximum
steps of 20, 15 and 25 us and then two tries at a reltol of 1e-4.

## Fewer periods and points

benches/sweep_periods_study.py ran the earlier scheme on SKY130 at every N, five V_REC from 0.8 to
1.2 times the centre plus 0.85 and 1.15, six periods each, on 2026-12-21, and tests/cases/sweep/
keeps every point's period powers. tests/test_sweep_periods.py holds the present scheme to them.

| N | four-period limit against six periods | three-point vertex against five, V_REC | and power |
|---|---|---|---|
| 1 | within 0.003 % | 0.00 % | 0.00 % |
| 2 | within 0.02 % | +0.02 % | +0.02 % |
| 4 | within 0.02 % | +0.11 % | +0.30 % |
| 8 | within 0.22 % | +0.31 % | +0.09 % |

The fit over three periods would do at N = 1, 2 and 8, but at N = 4 its limit lies up to 0.35 %
above the six-period power, since the approach there is not one geometric mode (the ratio fitted
over periods 1 to 3 is 0.34, over 3 to 5 0.51). That case stays in tests/known_misses.md, and the
bench starts at four periods.

A point no longer runs four periods and then five from the start. It runs five once and is judged
at four and then at five, since the first four periods of that run are the run of four. In the
run of .ci/run on a clean clone of a5569a1, two SG13G2 points at N = 8 ran both ways, and their
first three period powers agreed to every printed digit and the fourth to 3 parts in a million,
where the breakpoint at the end of the shorter run sits. A point that settles at four periods now
costs one period more, and one that needs five, or fails, costs four fewer.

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

From `python3 benches/sweep.py --jobs 8` on 2026-12-21, on the tree that brought the fit, the
three-point grid and SG13G2's triboelectric runs, with the machine otherwise idle. Errors are
ngspice's against the model.

| kit | N | eta_F | predicted | ngspice maximum | model maximum | V_REC error | power error | V_D |
|---|---|---|---|---|---|---|---|---|
| SKY130 | 1 | 0.3307 | 0.3340 | 1.876 V, 12.03 nW | 1.872 V, 11.77 nW | +0.3 % | +2.2 % | 0.420 V |
| SKY130 | 2 | 0.4984 | 0.5007 | 1.810 V, 8.72 nW | 1.809 V, 8.51 nW | +0.1 % | +2.5 % | 0.409 V |
| SKY130 | 4 | 0.6670 | 0.6673 | 1.456 V, 3.95 nW | 1.439 V, 3.71 nW | +1.2 % | +6.5 % | 0.387 V |
| SKY130 | 8 | 0.8003 | 0.8005 | 2.677 V, 8.52 nW | 2.700 V, 8.04 nW | -0.9 % | +5.9 % | 0.371 V |
| SG13G2 | 1 | 0.2792 | 0.2792 | 1.226 V, 5.70 nW | 1.255 V, 5.73 nW | -2.3 % | -0.4 % | 0.563 V |
| SG13G2 | 2 | 0.4389 | 0.4366 | 1.172 V, 4.24 nW | 1.209 V, 4.30 nW | -3.1 % | -1.5 % | 0.555 V |
| SG13G2 | 4 | 0.6110 | 0.6078 | 1.002 V, 2.26 nW | 1.052 V, 2.35 nW | -4.8 % | -3.9 % | 0.540 V |
| SG13G2 | 8 | 0.7585 | 0.7561 | none | | | | |

On SKY130 ngspice finds 2 to 7 % more power than the model at every N, at nearly the same V_REC.
We have not traced it. The bench's drop is weighted by charge, while the diode begins to conduct
below it, as the power bench's baseline also shows (docs/bigflip_sky130_n4.md, hand comparisons),
and the terminals' junction and wiring capacitance, which the model leaves out, shares in every
flip. On SG13G2 ngspice puts the maximum 2 to 5 % lower in V_REC and 0.4 to 4 % lower in power.

At N = 8 on SG13G2 no point settles in five periods, and we made three attempts.

1. From the model's cycle at the sizer's drop of 0.62 V, the sweep's own start, the first period
   lies about 14 % above the settled power and the powers approach it with a ratio near 0.58 a
   period. After five periods the fit's limit still lies 1.3 to 1.7 % under the last one.
2. A start at a drop of 0.53 V, about what the bench measures at these currents, put the first
   period within 0.3 % of the fifth in a scratch run. From there the power creeps by 0.1 % a
   period with a fitted ratio of 0.7 to 0.9, which the rule refuses too.
3. benches/sweep_long_study.py ran the three grid points for eight periods from the sweep's start,
   with the sweep's list of tries, and tests/cases/sweep/periods_sg13g2_n8_long.json keeps what
   it found. At 1.273 V the second try ran through. Its fitted ratio rises from 0.36 over periods
   1 to 3 to 0.64 over periods 6 to 8, and the fit is first accepted at seven periods, at
   1.5912 nW, 0.86 % under the seventh period and within 0.03 % of the fit at eight. The other
   two points did not run through. At 1.107 V the first try stopped with "timestep too small" at
   43.36 ms, 6.5 periods in, and the second crawled from 33.36 ms. At 0.941 V the first try
   crawled from 43.35 ms and the second from 30.01 ms. Each crawl sat in the return slots of a
   flip, as at N = 2 below. We ended those two crawls after 35 and 14 CPU-minutes, short of their
   bounds. tests/test_sweep_long.py checks in the fixture that the point that ran settles at seven
   periods and not within five, and that each other point records how its tries ended.

So the settled power at N = 8 needs about seven periods, 21 periods for the grid at about 40 s
of CPU each when nothing crawls, and a run of seven periods crosses 14 flips, each of which
may crawl. That is more than the whole sweep's 27 CPU-minutes. The comparison stays in
tests/known_misses.md, and signoff/pending says so.

## SG13G2's crawling step

Two runs showed what stopped the SG13G2 runs before. At N = 2 with the fingers at their field
value, one point with 1 ns phase edges and another with 5 ns edges each reached the end of the
first return slot of a flip (where PHI_P2 falls and SP2 opens) and then took accepted steps of
4e-16 to 1e-10 s, 8e-16 s in the median: 3000 steps covered 0.37 ns. Over those steps SP2's gate
GN falls smoothly from 2.51 to 0.12 V and its level shifter's QB rises, and the nodes that move
besides are the PSP model's internal gate, source, drain and bulk nodes of SP2's two NMOS fingers;
nothing oscillates. So the time step does not stop, it crawls, and the run only looks stalled.
In a scratch copy of the kit's HV MOS parameters with the gate resistance (rshg, rgo) and the bulk
and junction resistances (rbulko, rwello, rjunso, rjundo) set to zero the crawl stayed, so none
of those is its cause. We have not traced it further.

The bound of accepted points now ends such a try, and the next try runs with other edges. In the
run above one point at N = 2 crawled at 5 ns edges and ran at 10 ns, and another stopped with
"timestep too small" at 5 ns and also ran at 10 ns. A crawl costs the CPU of the points up to the
bound, about 270 s for that point.

## Hand comparisons

| figure | bench | by hand | test |
|---|---|---|---|
| source charge per half period, teng_b7_sky130 | 24.000 pC | 2 C_T,min Voc = 24 pC | `test_the_source_delivers_2_c_min_voc_per_half_period` |
| charge kept by C_T over a period, source off | within 1e-12 | at most 0.1 %; a capacitor that follows time (i = C dv/dt) moves by 87 % and fails | `test_a_charged_transducer_keeps_its_charge_over_a_period`, `test_a_capacitor_that_follows_time_fails_the_source_check` |
| power on SKY130 at N = 4, 1.398 V | 3.943 nW | equation 3 with the drop, fed with the bench's pair 0.2246 and 1.3154 and its drop 0.3873 V: 3.740 nW | `test_power_at_one_vrec_against_equation_3_by_hand[sky130]` |
| power on SG13G2 at N = 4, 1.012 V | 2.256 nW | equation 3 with the drop, fed with the bench's pair 0.2557 and 1.0640 and its drop 0.5404 V: 2.373 nW | `test_power_at_one_vrec_against_equation_3_by_hand[sg13g2]` |

The last test holds equation 3 by hand within 10 % of the bench, and the tool's power at the same
V_REC, from its own settled cycle at the bench's drop, within 5 % of equation 3, so a factor of 2
or an exchanged pair fails either. The figures are from the run above.

## Time

ngspice CPU seconds in the run of .ci/run on a clean clone of 496d142, with eight workers, where
each point runs five periods once. The sweep's figures now count the runs of a failed point too.

| kit | N | piezo | triboelectric |
|---|---|---|---|
| SKY130 | 1 | 2.0 | 8.4 |
| SKY130 | 2 | 2.1 | 10.5 |
| SKY130 | 4 | 6.3 | 26.3 |
| SKY130 | 8 | 29.5 | 109.8 |
| SG13G2 | 1 | 6.5 | 27.8 |
| SG13G2 | 2 | 15.4 | 323.4, of which 282.9 in one point whose first try met its bound |
| SG13G2 | 4 | 31.8 | 169.4 |
| SG13G2 | 8 | 128.4 | 504.5, three points that ran five periods and did not settle |

SKY130 took 195 s and SG13G2 1207 s, 23.4 CPU-minutes together, inside the 27 of the sweep's line
in the architecture's budget, and 369 s of wall time. A clean period on SG13G2 costs about 40 s of
CPU at N = 8 at the field value, 13 s at N = 4, 5 s at N = 2 and 2 s at N = 1, as in the run of the
earlier scheme, which took about 35.6 CPU-minutes, 20 of them in the failed N = 8 points run four
and then five periods. The CPU a crawl costs is set by the bound of its try, and one crawl at N = 2
took 4.7 minutes here, so a run in which more points crawl can still pass 27.

## Where it is weak

- SG13G2 compares the power maximum at N = 1, 2 and 4, not at N = 8, and its failed points cost
  over a third of the sweep's CPU.
- The SG13G2 step crawl is not traced. The bound ends a crawling try, so a crawl costs CPU but no
  longer holds a run up for good.
- ngspice-45 steps the lower diode's junction charge at 0.1 V of forward bias, and a flip that
  pulls the held terminal about that far below VSS can stop a run with "timestep too small" at a
  phase edge. The tries work round the simulator and do not remove the fault; a point that fails
  every try fails the sweep.
- The power gap of 2 to 7 % on SKY130 is not explained by a run.
- The triboelectric bench runs at tt only and on the schematic. Its one run on the extracted
  N = 4 block is in docs/bigflip_sky130_n4.md.
