#!/usr/bin/env python3
"""The per-period powers behind the sweep's three-period limit fit and three-point grid.

We run the sweep's triboelectric points on SKY130 the way the sweep ran them before the fit:
six periods from the model's settled cycle, or ten when the last two of six differ by more than
0.2 %, at seven V_REC that hold both the old five-point grid and the new three-point one. Every
run's period powers go to a fixture, and tests/test_sweep_periods.py holds the fit and the grid
against it. The runs share one pool of at most three workers, N = 8 last.
"""

import argparse
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import power  # noqa: E402
import sweep  # noqa: E402
import teng  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
FIXTURE = REPO / "tests" / "cases" / "sweep" / "periods_sky130.json"
KIT = "sky130"

# the old scheme
FIVE_POINTS = (0.8, 0.9, 1.0, 1.1, 1.2)
PERIOD_COUNTS = (6, 10)
CONVERGED = 0.002

# both grids in one set of runs
GRID_FACTORS = (0.8, 0.85, 0.9, 1.0, 1.1, 1.15, 1.2)
JOBS = 3


# the old scheme's arithmetic

def settled(powers, tolerance=CONVERGED):
    """Whether the last two periods' powers agree to the tolerance."""
    if len(powers) < 2:
        raise BenchError("fewer than two periods to compare")
    last, before = powers[-1], powers[-2]
    if not (math.isfinite(last) and math.isfinite(before)):
        raise BenchError("a period's power is not a number")
    if last <= 0.0:
        return False
    return abs(last - before) <= tolerance * last


def old_power(point):
    """The old scheme's power, the last of six periods or of ten when six did not settle."""
    runs = point["runs"]
    if settled(runs[0]["powers_nw"]):
        return runs[0]["powers_nw"][-1]
    if len(runs) < 2:
        raise BenchError(f"V_REC {point['vrec_v']:g} V did not settle in six periods and has no ten-period run")
    if not settled(runs[1]["powers_nw"]):
        raise BenchError(f"V_REC {point['vrec_v']:g} V did not settle in ten periods")
    return runs[1]["powers_nw"][-1]


def new_power(point, steps=teng.PERIOD_STEPS):
    """The new scheme's power from the first periods of the six-period run, and how many it
    took, as the bench would find them in runs of that many periods."""
    powers = point["runs"][0]["powers_nw"]
    if len(powers) < max(steps):
        raise BenchError(f"V_REC {point['vrec_v']:g} V has {len(powers)} periods, fewer than {max(steps)}")
    watts = [value * 1e-9 for value in powers]
    periods, limit, _, _ = teng.settle(lambda count: watts, lambda run, count: (run[:count],),
                                       f"V_REC {point['vrec_v']:g} V", steps)
    return limit * 1e9, periods


def grid_points(stage, factors):
    by_factor = {point["factor"]: point for point in stage["points"]}
    missing = [factor for factor in factors if factor not in by_factor]
    if missing:
        listed = ", ".join(f"{factor:g}" for factor in missing)
        raise BenchError(f"N = {stage['stages']} has no point at {listed} times the centre")
    return [by_factor[factor] for factor in factors]


def old_maximum(stage):
    return teng.grid_maximum([(point["vrec_v"], old_power(point)) for point in grid_points(stage, FIVE_POINTS)])


def new_maximum(stage):
    points = grid_points(stage, teng.GRID_FACTORS)
    return teng.grid_maximum([(point["vrec_v"], new_power(point)[0]) for point in points])


# the fixture

def read_fixture(path=FIXTURE):
    """The recorded stages; a missing file, field or period power fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; run benches/sweep_periods_study.py")
    try:
        data = json.loads(path.read_text())
        stages = {}
        for stage in data["stages"]:
            for point in stage["points"]:
                for run in point["runs"]:
                    powers = run["powers_nw"]
                    if len(powers) != run["periods"]:
                        raise BenchError(f"N = {stage['stages']} at {point['vrec_v']} V: {len(powers)} powers "
                                         f"for {run['periods']} periods")
                    teng.period_limit(powers)
            stages[int(stage["stages"])] = stage
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path} is garbled: {error!r}") from None
    return stages


# runs

def run_point(instance, source, setting, ports, factor, v_rec):
    """One point of the old scheme, with the period powers of each of its runs."""
    start = teng.model_point(instance, source, v_rec, instance.drop_typ, setting.capacitor)
    runs = []
    for periods in PERIOD_COUNTS:
        failed = []
        columns, attempt, cpu = teng.simulate(instance, source, setting, ports, v_rec, start, periods, failed)
        powers, _, _, _ = teng.point_figures(columns, source, instance.stages, v_rec, periods)
        runs.append({"periods": periods, "powers_nw": [round(value * 1e9, 9) for value in powers],
                     "try": power.attempt_text(attempt), "cpu_s": round(cpu, 2),
                     "failed_tries": [f"{power.attempt_text(tried)}: {error}" for tried, error in failed],
                     "failed_cpu_s": round(sum(error.cpu for _, error in failed), 2)})
        if settled(powers):
            break
    return {"factor": factor, "vrec_v": v_rec, "runs": runs}


def record(stages, jobs=JOBS, out=REPO / "build" / "sweep_periods", fixture=FIXTURE, report=print):
    out = Path(out).resolve()
    if out.exists():
        shutil.rmtree(out)
    netlists = sweep.build(KIT, stages, out / KIT)
    settings, centres = {}, {}
    for n in stages:
        settings[n] = sweep.teng_setting(KIT, n, netlists[n], out / KIT / f"n{n}" / "teng")
        instance, source, setting, _ = settings[n]
        centres[n] = teng.grid_centre(instance, source, setting.capacitor)

    started = time.monotonic()
    futures = []
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        # N = 8 last, so that its long runs do not hold every worker at once
        for n in sorted(stages):
            instance, source, setting, ports = settings[n]
            for factor in GRID_FACTORS:
                v_rec = round(centres[n] * factor, 6)
                futures.append((n, pool.submit(run_point, instance, source, setting, ports, factor, v_rec)))
        results = {n: [] for n in stages}
        for n, future in futures:
            results[n].append(future.result())
    wall = time.monotonic() - started

    data = {"kit": KIT, "corner": sweep.CORNER, "grid_factors": list(GRID_FACTORS),
            "ngspice_workers": min(jobs, JOBS), "wall_s": round(wall, 1),
            "stages": [{"stages": n, "case": sweep.TRIBOELECTRIC_CASES[(KIT, n)], "centre_v": centres[n],
                        "points": results[n]} for n in sorted(stages)]}
    fixture = Path(fixture)
    fixture.parent.mkdir(parents=True, exist_ok=True)
    fixture.write_text(json.dumps(data, indent=1) + "\n")
    report(f"sweep periods study: {fixture}, {wall:.0f} s of wall time on {min(jobs, JOBS)} workers")
    summary(read_fixture(fixture), report)


def summary(stages, report=print):
    report("N, old scheme: V_REC (V), P (nW), CPU (s); new scheme: V_REC (V), P (nW); "
           "worst limit against the old power")
    for n, stage in sorted(stages.items()):
        old_cpu = sum(run["cpu_s"] + run["failed_cpu_s"] for point in grid_points(stage, FIVE_POINTS)
                      for run in point["runs"])
        worst = max(abs(new_power(point)[0] / old_power(point) - 1.0) for point in stage["points"])
        (v_old, p_old), (v_new, p_new) = old_maximum(stage), new_maximum(stage)
        report(f"  {n} {v_old:.4f} {p_old:.4f} {old_cpu:6.1f}   {v_new:.4f} {p_new:.4f}   {worst:.3%}")
        for point in stage["points"]:
            limit, periods = new_power(point)
            runs = ", ".join(f"{run['periods']} periods {run['cpu_s']:.1f} s {run['try']}" for run in point["runs"])
            report(f"    {point['factor']:.2f} {point['vrec_v']:.4f} V: old {old_power(point):.4f} nW, "
                   f"limit of {periods} periods {limit:.4f} nW; {runs}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Per-period powers of the sweep's SKY130 triboelectric points.")
    parser.add_argument("--stages", type=int, nargs="+", default=list(sweep.STAGES))
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"workers, at most {JOBS}")
    parser.add_argument("--out", type=Path, default=REPO / "build" / "sweep_periods")
    parser.add_argument("--fixture", type=Path, default=FIXTURE)
    parser.add_argument("--summary", action="store_true", help="print the fixture's comparison without running")
    arguments = parser.parse_args(argv)
    try:
        if arguments.summary:
            summary(read_fixture(arguments.fixture))
        else:
            record(arguments.stages, arguments.jobs, arguments.out, arguments.fixture)
    except BenchError as error:
        print(f"sweep periods study: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
