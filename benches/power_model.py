#!/usr/bin/env python3
"""Power model check: the power bench's bias-flip points against the tool's power equation.

For each V_REC point of the power bench we ask `bigflip power` for the model's power at the flip
efficiency the flip bench measured and at the diode drop the power bench saw at that point, and
compare the gross power into V_REC with it. The check passes when every point lies within
LIMIT_PCT of the model and the bench's best V_REC is where the model puts its maximum, on the
V_REC,max bound or off it alike. Anything missing or garbled stops the check with an error.
Each run writes its points and verdict to build/benches/power_model/CONFIG.json for the datasheet.
"""

import argparse
import json
import subprocess
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import BenchError, number, read_figures  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
SIGNOFF_RUNS = REPO / "build" / "signoff"
CASE_FILE = REPO / "tests" / "cases" / "piezo_180p.toml"
BIGFLIP = REPO / "target" / "release" / "bigflip"
OUT = REPO / "build" / "benches" / "power_model"

# acceptance
CORNER = "tt"
LIMIT_PCT = 10.0
MINIMUM_POINTS = 4
VREC_TOLERANCE_V = 1e-3

TOOL_FIGURES = ["power_nw", "maximum_vrec_v", "maximum_power_nw", "bound_limited"]


@dataclass(frozen=True)
class Point:
    vrec: float
    bench_nw: float
    v_d: float


@dataclass(frozen=True)
class Bench:
    points: list
    best_vrec: float
    bound_limited: bool


@dataclass(frozen=True)
class Model:
    power_nw: float
    maximum_vrec: float
    bound_limited: bool


# flip log

def read_eta(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"flip log {path} is missing")
    try:
        eta = read_figures(path.read_text(errors="replace"), ["eta_f"])["eta_f"]
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    if not 0.0 < eta < 1.0:
        raise BenchError(f"{path}: eta_f is {eta:g}, not between 0 and 1")
    return eta


# power report

def unique_keys(pairs):
    keys = [key for key, _ in pairs]
    for key in keys:
        if keys.count(key) > 1:
            raise BenchError(f"key {key} appears twice")
    return dict(pairs)


def entry(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise BenchError(f"{where} has no {key}")
    return table[key]


def json_number(table, key, where):
    value = entry(table, key, where)
    # JSON true and false would pass as 1 and 0, and a quoted number as a number.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{where}.{key} is {value!r}, not a number")
    return number(value, f"{where}.{key}")


def flip_points(data):
    table = entry(data, "flip", "the report")
    if not isinstance(table, list):
        raise BenchError("flip is not a list of points")
    points = []
    for index, row in enumerate(table):
        where = f"flip[{index}]"
        points.append(Point(json_number(row, "vrec_v", where),
                            json_number(row, "p_rec_uw", where) * 1e3,
                            json_number(row, "v_d", where)))

    ordered = sorted(point.vrec for point in points)
    for lower, upper in zip(ordered, ordered[1:]):
        if upper - lower < VREC_TOLERANCE_V:
            raise BenchError(f"two flip points at V_REC {lower:.4f} V")
    if len(points) < MINIMUM_POINTS:
        raise BenchError(f"{len(points)} flip points, the check needs at least {MINIMUM_POINTS}")
    return points


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"power report {path} is missing")
    try:
        data = json.loads(path.read_text(), object_pairs_hook=unique_keys)
        corner = entry(data, "corner", "the report")
        if corner != CORNER:
            raise BenchError(f"the report is of corner {corner}, the check needs {CORNER}")
        points = flip_points(data)
        figures = entry(data, "figures", "the report")
        best_vrec = json_number(figures, "vrec_flip", "figures")
        bound_limited = json_number(figures, "flip_bound_limited", "figures")
    except (BenchError, OSError, ValueError, OverflowError) as error:
        raise BenchError(f"{path}: {error}") from None
    if bound_limited not in (0.0, 1.0):
        raise BenchError(f"{path}: figures.flip_bound_limited is {bound_limited:g}, not 1 or 0")
    return Bench(points, best_vrec, bound_limited == 1.0)


# model

def read_model(text):
    try:
        figures = read_figures(text, TOOL_FIGURES)
    except BenchError as error:
        raise BenchError(f"bigflip power printed what we cannot read: {error}") from None
    if figures["bound_limited"] not in (0.0, 1.0):
        raise BenchError(f"bigflip power printed bound_limited = {figures['bound_limited']:g}")
    return Model(figures["power_nw"], figures["maximum_vrec_v"], figures["bound_limited"] == 1.0)


def tool_model(bigflip, kit, case, eta, v_d, vrec):
    """The model at one point, from `bigflip power` run in the repository, where the kits lie."""
    command = [str(Path(bigflip).resolve()), "power", "--kit", kit, "--case", str(Path(case).resolve()),
               "--eta", repr(eta), "--diode-drop", repr(v_d), "--vrec", repr(vrec)]
    try:
        done = subprocess.run(command, cwd=REPO, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"{bigflip} power: {error}") from None
    if done.returncode != 0:
        lines = done.stderr.strip().splitlines()
        raise BenchError(f"bigflip power exited with {done.returncode}: "
                         f"{lines[-1] if lines else 'nothing on stderr'}")
    return read_model(done.stdout)


# comparison

def deviation(bench_nw, model_nw):
    if not model_nw > 0.0:
        raise BenchError(f"the model gives {model_nw:g} nW, no power to compare with")
    return bench_nw / model_nw - 1.0


def within_limit(change):
    return abs(change) * 100.0 <= LIMIT_PCT


def worst(deviations):
    """The (V_REC, deviation) pair furthest from the model, above or below it."""
    if not deviations:
        raise BenchError("no flip point to judge")
    return max(deviations, key=lambda pair: abs(pair[1]))


def best_point(points, vrec):
    for point in points:
        if abs(point.vrec - vrec) <= VREC_TOLERANCE_V:
            return point
    raise BenchError(f"figures.vrec_flip is {vrec:g} V, which is none of the flip points")


def maximum_agrees(bench, model):
    return (abs(model.maximum_vrec - bench.best_vrec) <= VREC_TOLERANCE_V
            and model.bound_limited == bench.bound_limited)


def bound_text(bound_limited):
    return "on the bound" if bound_limited else "off the bound"


def compare(bench, eta, model):
    """Every flip point against the model and the maximum's place; the check's whole record."""
    best = best_point(bench.points, bench.best_vrec)
    points = []
    maximum = None
    for point in bench.points:
        figures = model(eta, point.v_d, point.vrec)
        points.append({"vrec_v": point.vrec, "v_d": point.v_d, "bench_nw": point.bench_nw,
                       "model_nw": figures.power_nw, "deviation": deviation(point.bench_nw, figures.power_nw)})
        if point is best:
            maximum = figures

    agrees = maximum_agrees(bench, maximum)
    vrec, change = worst([(point["vrec_v"], point["deviation"]) for point in points])
    return {
        "corner": CORNER, "eta_f": eta, "limit_pct": LIMIT_PCT, "points": points,
        "maximum": {"bench_vrec_v": bench.best_vrec, "bench_bound_limited": bench.bound_limited,
                    "model_vrec_v": maximum.maximum_vrec, "model_bound_limited": maximum.bound_limited,
                    "agrees": agrees},
        "worst": {"vrec_v": vrec, "deviation": change},
        "passed": agrees and within_limit(change),
    }


def print_result(result, report=print):
    for point in result["points"]:
        report(f"V_REC {point['vrec_v']:.3f} V: bench {point['bench_nw']:.3f} nW, "
               f"model {point['model_nw']:.3f} nW, deviation {point['deviation'] * 100:+.2f} %")
    maximum = result["maximum"]
    report(f"maximum: bench at {maximum['bench_vrec_v']:.3f} V {bound_text(maximum['bench_bound_limited'])}, "
           f"model at {maximum['model_vrec_v']:.3f} V {bound_text(maximum['model_bound_limited'])}, "
           f"{'in agreement' if maximum['agrees'] else 'in disagreement'}")
    worst_point = result["worst"]
    report(f"power model check: worst deviation {worst_point['deviation'] * 100:+.2f} % at V_REC "
           f"{worst_point['vrec_v']:.3f} V, limit {LIMIT_PCT:g} %: {'passed' if result['passed'] else 'failed'}")


def check(bench, eta, model, report=print):
    """Compares every flip point and the maximum; True when the check passes."""
    result = compare(bench, eta, model)
    print_result(result, report)
    return result["passed"]


def write_result(path, config, kit, result):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(json.dumps({"config": config, "kit": kit, **result}, indent=1) + "\n")
    part.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power bench against the tool's power model at tt.")
    parser.add_argument("--config", default="bigflip_sky130_n4", help="configuration whose sign-off run is read")
    parser.add_argument("--power", type=Path, help="power.json of the tt power bench")
    parser.add_argument("--flip", type=Path, help="log of the tt flip bench")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--case", type=Path, default=CASE_FILE, help="transducer case of the power bench")
    parser.add_argument("--bigflip", type=Path, default=BIGFLIP, help="the tool")
    parser.add_argument("--out", type=Path, help=f"the check's record (default {OUT.relative_to(REPO)}/CONFIG.json)")
    arguments = parser.parse_args(argv)
    runs = SIGNOFF_RUNS / arguments.config / "spec"
    out = arguments.out or OUT / f"{arguments.config}.json"
    out.unlink(missing_ok=True)
    try:
        eta = read_eta(arguments.flip or runs / "flip" / CORNER / "command.log")
        bench = read_report(arguments.power or runs / "power" / CORNER / "power.json")
        result = compare(bench, eta, partial(tool_model, arguments.bigflip, arguments.kit, arguments.case))
    except BenchError as error:
        print(f"power model check: error: {error}", file=sys.stderr)
        return 1
    print_result(result)
    write_result(out, arguments.config, arguments.kit, result)
    return 0 if result["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
