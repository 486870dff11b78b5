#!/usr/bin/env python3
"""Long triboelectric runs of one kit and stage count, to see after how many periods the fit settles.

We run the sweep's three grid points for PERIODS periods from the sizer's start, with the sweep's
list of tries, and judge the sweep's fit at every count from three periods up. The period powers
go to a fixture in tests/cases/sweep/, which tests/test_sweep_long.py reads. When a run of the
study is ended early, --assemble writes the fixture from the run folders it left, with each try
that did not run through and how it ended.
"""

import argparse
import dataclasses
import json
import math
import re
import shutil
import sys
import time
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
import power  # noqa: E402
import sweep  # noqa: E402
import teng  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
PERIODS = 8


def fixture_path(kit, stages):
    return REPO / "tests" / "cases" / "sweep" / f"periods_{kit}_n{stages}_long.json"


def run_point(instance, source, setting, ports, v_rec, periods):
    start = teng.model_point(instance, source, v_rec, instance.drop_typ, setting.capacitor)
    failed = []
    columns, attempt, cpu = teng.simulate(instance, source, setting, ports, v_rec, start, periods, failed)
    powers, v_d, _, _ = teng.point_figures(columns, source, instance.stages, v_rec, periods)
    return {"vrec_v": v_rec, "periods": periods, "powers_nw": [round(value * 1e9, 9) for value in powers],
            "v_d": round(v_d, 6), "try": power.attempt_text(attempt), "cpu_s": round(cpu, 2),
            "failed_tries": [f"{power.attempt_text(tried)}: {error}" for tried, error in failed],
            "failed_cpu_s": round(sum(error.cpu for _, error in failed), 2)}


def fits(powers_nw):
    """The fit of every count from three periods up: count, limit (nW), ratio, accepted."""
    watts = [value * 1e-9 for value in powers_nw]
    rows = []
    for count in range(3, len(watts) + 1):
        limit, ratio, accepted = teng.limit_accepted(watts[:count])
        rows.append((count, limit * 1e9, ratio, accepted))
    return rows


def first_accepted(powers_nw, first=min(teng.PERIOD_STEPS)):
    """The first count from `first` up whose fit is accepted, with its limit, or None."""
    for count, limit, _, accepted in fits(powers_nw):
        if count >= first and accepted:
            return count, limit
    return None


def read_fixture(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; run benches/sweep_long_study.py")
    try:
        data = json.loads(path.read_text())
        for point in data["points"]:
            if point["powers_nw"] is None:
                if not point["failed_tries"]:
                    raise BenchError(f"{point['vrec_v']} V has neither period powers nor failed tries")
                continue
            if len(point["powers_nw"]) != point["periods"]:
                raise BenchError(f"{point['vrec_v']} V: {len(point['powers_nw'])} powers for {point['periods']} periods")
            for value in point["powers_nw"]:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise BenchError(f"{point['vrec_v']} V: a period's power is {value!r}")
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"{path} is garbled: {error!r}") from None
    return data


def assemble(kit, stages, periods, out, report=print):
    """The fixture from the run folders that record() left in `out`: for each grid V_REC the try
    that reached the stop, with the tries before it listed as failed. It serves when a run of the
    study was ended before all its points were written."""
    folder = Path(out).resolve() / kit / f"n{stages}" / "teng"
    sizings = Path(out).resolve() / kit / "teng"
    instance = teng.load_instance(f"bigflip_{kit}_n{stages}", sizings)
    field = sweep.field_value(kit, sizings / instance.name / "sizing.json", piezo=False)
    if field is not None:
        instance = dataclasses.replace(instance, ck_pf=field["ck_pf"])
    source = teng.load_source(sweep.CASES / f"{sweep.TRIBOELECTRIC_CASES[(kit, stages)]}.toml")
    stop = periods * source.period
    points = []
    for v_rec in teng.grid(teng.grid_centre(instance, source, "typ")):
        tries = sorted(folder.glob(f"vrec_{v_rec:.4f}_{periods}p_try*"), key=lambda path: int(path.name.rsplit("try", 1)[1]))
        failed, point = [], None
        for run in tries:
            data = run / "teng.dat"
            columns = ngspice_run.read_columns(data, ["v(vp)", "v(vn)", "i(vrec)"]) if data.is_file() else None
            if columns is None or abs(columns[0][-1] - stop) > 1e-6 * stop:
                failed.append(f"{run.name}: {try_end(run / 'teng.log')}")
                continue
            columns[0][-1] = stop
            powers, v_d, _, _ = teng.point_figures(columns, source, instance.stages, v_rec, periods)
            point = {"vrec_v": v_rec, "periods": periods, "powers_nw": [round(value * 1e9, 9) for value in powers],
                     "v_d": round(v_d, 6), "try": run.name.rsplit("_", 1)[1], "failed_tries": failed}
            break
        if point is None:
            if not failed:
                raise BenchError(f"V_REC {v_rec:g} V has no run in {folder}")
            point = {"vrec_v": v_rec, "periods": periods, "powers_nw": None, "failed_tries": failed}
        points.append(point)
    data = {"kit": kit, "stages": stages, "corner": sweep.CORNER, "case": sweep.TRIBOELECTRIC_CASES[(kit, stages)],
            "drop_v": instance.drop_typ, "grid_factors": list(teng.GRID_FACTORS), "points": points,
            "maximum": maximum(points, instance, source)}
    path = fixture_path(kit, stages)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    report(f"long study: {path}")
    summary(data, report)


def try_end(log):
    """How a try ended, from its log: ngspice's error line, the bound, or the last time it
    reached before it was stopped."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    for line in text.splitlines():
        if "timestep too small" in line.lower():
            return line[line.lower().index("timestep too small"):].strip()
    if ngspice_run.BOUND_MET.search(text):
        return "reached its bound of accepted time points"
    times = re.findall(r"Reference value\s*:\s*(\S+)", text)
    return f"stopped at {float(times[-1]):.6g} s" if times else "no log"


def maximum(points, instance, source, capacitor="typ"):
    """ngspice's maximum over the settled points against the model's, as the sweep compares them."""
    settled = []
    for point in points:
        if point["powers_nw"] is None:
            return None
        found = first_accepted(point["powers_nw"])
        if found is None:
            return None
        settled.append(types.SimpleNamespace(v_rec=point["vrec_v"], p_sshi=found[1] * 1e-9, v_d=point["v_d"]))
    result = teng.compare(instance, source, settled, capacitor)
    (v_sim, p_sim), (v_model, p_model) = result["simulated"], result["model"]
    return {"simulated_v": round(v_sim, 6), "simulated_nw": round(p_sim * 1e9, 6),
            "model_v": round(v_model, 6), "model_nw": round(p_model * 1e9, 6), "v_d": result["v_d"]}


def record(kit, stages, periods, out, report=print):
    out = Path(out).resolve()
    if out.exists():
        shutil.rmtree(out)
    netlists = sweep.build(kit, [stages], out / kit)
    instance, source, setting, ports = sweep.teng_setting(kit, stages, netlists[stages],
                                                          out / kit / f"n{stages}" / "teng")
    grid = teng.grid(teng.grid_centre(instance, source, setting.capacitor))
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(grid)) as pool:
        futures = [pool.submit(run_point, instance, source, setting, ports, v_rec, periods) for v_rec in grid]
        points = [future.result() for future in futures]
    wall = time.monotonic() - started
    data = {"kit": kit, "stages": stages, "corner": sweep.CORNER, "case": sweep.TRIBOELECTRIC_CASES[(kit, stages)],
            "drop_v": instance.drop_typ, "grid_factors": list(teng.GRID_FACTORS), "wall_s": round(wall, 1),
            "points": points, "maximum": maximum(points, instance, source, setting.capacitor)}
    path = fixture_path(kit, stages)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    report(f"long study: {path}, {wall:.0f} s of wall time")
    summary(data, report)


def summary(data, report=print):
    best = data.get("maximum")
    if best:
        report(f"maximum: ngspice {best['simulated_v']:.4f} V, {best['simulated_nw']:.4f} nW; "
               f"model {best['model_v']:.4f} V, {best['model_nw']:.4f} nW, at the drop {best['v_d']:.4f} V")
    for point in data["points"]:
        if point["powers_nw"] is None:
            report(f"V_REC {point['vrec_v']:.4f} V: no try ran through")
            for line in point["failed_tries"]:
                report(f"  {line}")
            continue
        report(f"V_REC {point['vrec_v']:.4f} V, {point['try']}: "
               + ", ".join(f"{value:.4f}" for value in point["powers_nw"]) + " nW")
        for count, limit, ratio, accepted in fits(point["powers_nw"]):
            gap = limit / point["powers_nw"][count - 1] - 1.0
            report(f"  {count} periods: limit {limit:.4f} nW ({gap:+.2%} of the last), ratio {ratio:.3f}, "
                   f"{'accepted' if accepted else 'refused'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long triboelectric runs of the sweep's grid at one N.")
    parser.add_argument("--kit", default="sg13g2", choices=sweep.KITS)
    parser.add_argument("--stages", type=int, default=8, choices=sweep.STAGES)
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--out", type=Path, default=REPO / "build" / "sweep_long")
    parser.add_argument("--summary", action="store_true", help="print the fixture's fits without running")
    parser.add_argument("--assemble", action="store_true", help="write the fixture from the run folders in --out")
    arguments = parser.parse_args(argv)
    try:
        if arguments.summary:
            summary(read_fixture(fixture_path(arguments.kit, arguments.stages)))
        elif arguments.assemble:
            assemble(arguments.kit, arguments.stages, arguments.periods, arguments.out)
        else:
            record(arguments.kit, arguments.stages, arguments.periods, arguments.out)
    except BenchError as error:
        print(f"sweep_long_study: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
