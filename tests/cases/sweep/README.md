# Period powers of the sweep's triboelectric points

periods_sky130.json holds the power of every period of the sweep's triboelectric points on SKY130
at N = 1, 2, 4 and 8, at seven V_REC from 0.8 to 1.2 times the model's maximum. Each point ran the
way the sweep ran it before the limit fit: six periods from the model's settled cycle, or ten when
the last two of six differ by more than 0.2 %. The seven V_REC hold both the old five-point grid
and the new three-point one. tests/test_sweep_periods.py holds the limit fit and the three-point
vertex against these runs.

We wrote it on 2026-12-21 with

```
python3 benches/sweep_periods_study.py --jobs 3
```

at tt, on the tool's netlists from the leaf schematics, on three workers beside a CI run, so the
CPU seconds in the file are those of a loaded machine. Every point settled in six periods on its
first try. `python3 benches/sweep_periods_study.py --summary` prints the comparison from the file
without running ngspice.
