#!/usr/bin/env python3
"""Triboelectric bench: harvested power and both flip efficiencies of a bigflip instance at each
V_REC of a grid, driven by the charge-defined source of benches/teng_source.sp.

Each V_REC is one ngspice run of benches/teng.sp that starts from the model's steady state at
that V_REC and flips at every zero crossing of the source current. V_REC is an ideal source whose
current we integrate over whole periods. From that start each period's power moves by a fraction
of the step before, so we fit P_n = L + A r^n through the last three periods and take the limit L
as the point's power once the fit shows a converging approach close to its end. Before any run
the bench checks its own source: with the source off and nothing attached, a charged C_T must
keep its charge over a period.
"""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flip  # noqa: E402
import ngspice_run  # noqa: E402
import power  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "teng.sp"
SOURCE_MODEL = Path(__file__).resolve().parent / "teng_source.sp"
LIMITS_FILE = REPO / "signoff" / "bigflip_sky130_n4.limits.toml"
BIGFLIP = REPO / "target" / "release" / "bigflip"

# grid around the model's maximum
GRID_FACTORS = (0.85, 1.0, 1.15)

# periods and the limit fit
# A point runs five periods in one run and is judged at four, then at five, and fails when neither
# fit is accepted. Its first four periods are the run of four, so a point that settles at four costs
# one period more than before and one that needs five costs four fewer. Three
# periods would give a fit, but at N = 4 on SKY130 its limit lies up to 0.35 % above the six-period
# power, where four periods agree to 0.02 %. At six the N = 1 points have settled to a few parts in
# 1e5 per period and ngspice's scatter puts their fitted ratio above the bound.
PERIOD_STEPS = (4, 5)
RATIO_LIMIT = 0.7
LIMIT_TOLERANCE = 0.01
TSTEP_S = 10.0e-9

# tries and bound
# Each kit runs the power bench's list of tries (power.ATTEMPTS). On SG13G2 the step can shrink to
# about 1e-15 s at the end of a return slot and crawl on without an error, so only the bound ends
# such a try, and the tighter the bound the less CPU a crawl costs. A clean period took 708, 936,
# 1386 and 2278 accepted points at N = 1, 2, 4 and 8 on SG13G2 and a few less on SKY130 (the sweep
# of 2026-12-21), about 600 + 210 N, and the bound is twice 600 + 220 N.
POINTS_BASE = 600
POINTS_PER_STAGE = 220
POINTS_MARGIN = 2


def accepted_points_per_period(stages):
    return POINTS_MARGIN * (POINTS_BASE + POINTS_PER_STAGE * stages)

# source check
CHARGE_KEPT = 0.001
CHECK_VOLTAGE_V = 1.0
CHECK_STEPS = 2000
# three times the 2008 points of the check on teng_b7_sky130
CHECK_ACCEPTED_POINTS = 6024

MODEL_FIGURES = ["power_nw", "eta_p", "eta_n", "before_flip_n_v", "validity_bound_v",
                 "maximum_vrec_v", "maximum_power_nw", "bound_limited"]


@dataclass(frozen=True)
class Source:
    name: str
    path: Path
    c_min: float
    ratio: float
    frequency: float
    voc: float

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def current(self):
        return 2.0 * math.pi * self.frequency * self.c_min * self.voc

    @property
    def half_period_charge(self):
        return 2.0 * self.c_min * self.voc

    @property
    def paper_voc(self):
        return 2.0 * self.voc

    @property
    def validity_bound(self):
        return self.paper_voc / (self.ratio - 1.0)

    def capacitance(self, t):
        return self.c_min * (1.0 + (self.ratio - 1.0) * (1.0 + math.cos(2.0 * math.pi * self.frequency * t)) / 2.0)


@dataclass(frozen=True)
class Instance:
    name: str
    kit: str
    stages: int
    drop_typ: float
    ck_pf: dict


@dataclass
class Point:
    v_rec: float
    powers: list
    limit: float
    ratio: float
    v_d: float
    eta_p: float
    eta_n: float
    periods: int
    attempt: power.Attempt
    cpu: float
    start: dict
    failures: list

    @property
    def p_sshi(self):
        return self.limit


def load_source(path):
    """The triboelectric case file; anything else stops the bench."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            case = tomllib.load(handle)
        if case.get("model") != "triboelectric":
            raise BenchError(f"{path}: the triboelectric bench takes a triboelectric case, not {case.get('model')!r}")
        source = Source(case["name"], path, float(case["capacitance_min_pf"]) * 1e-12,
                        float(case["capacitance_ratio"]), float(case["frequency_hz"]), float(case["voc_v"]))
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    values = (source.c_min, source.frequency, source.voc)
    if not all(math.isfinite(v) and v > 0.0 for v in values) or not source.ratio > 1.0:
        raise BenchError(f"{path}: capacitance, frequency and Voc must be above zero and the ratio above 1")
    return source


def load_instance(cell, build=REPO / "build"):
    sizing_path = Path(build) / cell / "sizing.json"
    if not sizing_path.is_file():
        raise BenchError(f"{sizing_path} is missing; run make {cell}")
    try:
        sizing = json.loads(sizing_path.read_text())
        instance = Instance(cell, sizing["kit"], int(sizing["stages"]), float(sizing["diode_drop_v"]),
                            {key: float(value) for key, value in sizing["realised_capacitance_pf"].items()})
    except (OSError, AttributeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{sizing_path}: {error}") from None
    return instance


# the model

def model_point(instance, source, v_rec, v_d, capacitor="typ", bigflip=BIGFLIP):
    """The tool's triboelectric model at one V_REC: power, both efficiencies, the start voltages
    and its maximum, all at the given diode drop and the realised Ck of the capacitor corner."""
    if not Path(bigflip).is_file():
        raise BenchError(f"{bigflip} is not built (make tool)")
    if capacitor not in instance.ck_pf:
        raise BenchError(f"the sizing report has no realised Ck at capacitor corner {capacitor}")
    command = [str(bigflip), "power", "--kit", instance.kit, "--kits", str(REPO / "kits"),
               "--case", str(source.path), "--stages", str(instance.stages),
               "--diode-drop", f"{v_d:.6f}", "--vrec", f"{v_rec:.6f}", "--ck", f"{instance.ck_pf[capacitor]:.6f}"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise BenchError(f"bigflip power at V_REC {v_rec:g} V: {run.stderr.strip()}")
    plates = [f"plate{k}_v" for k in range(1, instance.stages + 1)]
    found = ngspice_run.read_figures(run.stdout, MODEL_FIGURES + plates)
    found["plates"] = [found.pop(name) for name in plates]
    return found


def grid_centre(instance, source, capacitor="typ"):
    """The model's V_REC of the maximum at the sizer's drop, which the grid is built around."""
    return model_point(instance, source, 2.0 * source.validity_bound, instance.drop_typ, capacitor)["maximum_vrec_v"]


def grid(centre):
    return [round(centre * factor, 6) for factor in GRID_FACTORS]


# the maximum of a grid

@dataclass(frozen=True)
class GridValue:
    v_rec: float
    value: float


def grid_maximum(pairs):
    """The vertex of a parabola through the best (V_REC, power) pair and its two neighbours. A
    best pair on either end of the grid is undecided and fails."""
    if len(pairs) < 3:
        raise BenchError(f"a grid of {len(pairs)} points cannot place a maximum")
    for v_rec, value in pairs:
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (v_rec, value)):
            raise BenchError(f"grid point ({v_rec!r}, {value!r}) is not a pair of numbers")
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise BenchError("the grid's V_REC do not rise from point to point")
    points = [GridValue(v, p) for v, p in pairs]
    index = power.best_point(points, lambda point: point.value)
    if index in (0, len(points) - 1):
        raise BenchError(f"the best point lies on the grid's edge at {points[index].v_rec:g} V, "
                         "so the maximum is undecided")
    return power.vertex(points, index, lambda point: point.value)


def above_bound(points, bound):
    """The points that the comparison may use, and those at or below the validity bound."""
    kept = [point for point in points if point.v_rec > bound]
    dropped = [point for point in points if not point.v_rec > bound]
    return kept, dropped


def compare(instance, source, points, capacitor="typ", model=model_point):
    """The model's maximum and ngspice's, each the vertex over the same grid, with the model at
    the bench's own diode drop at its best point."""
    kept, dropped = above_bound(points, source.validity_bound)
    simulated = grid_maximum([(point.v_rec, point.p_sshi) for point in kept])
    best = max(kept, key=lambda point: point.p_sshi)
    curve = [model(instance, source, point.v_rec, best.v_d, capacitor) for point in kept]
    predicted = grid_maximum([(point.v_rec, value["power_nw"] * 1e-9) for point, value in zip(kept, curve)])
    exact = (curve[0]["maximum_vrec_v"], curve[0]["maximum_power_nw"] * 1e-9)
    return {"simulated": simulated, "model": predicted, "exact": exact, "v_d": best.v_d,
            "kept": kept, "curve": curve, "dropped": dropped}


# the deck

def setup_text(instance, source, ports, setting, v_rec, start, periods, attempt=power.ATTEMPTS["sky130"][0]):
    """The block, its sources and start voltages, and the run, for one V_REC."""
    stop = periods * source.period
    lines = [f"* {instance.name} on {source.name} at V_REC {v_rec:.4f} V, {periods} periods",
             f".param teng_c_min={source.c_min:.9g} teng_ratio={source.ratio:.9g} "
             f"teng_f={source.frequency:.9g} teng_i={source.current:.9g}",
             f"Xdut {' '.join(flip.port_net(port) for port in ports)} {instance.name}",
             "Vhv vdd_hv 0 {vdd}", "Vlv vdd_lv 0 {vdd_lv}", f"Vrec vrec 0 {v_rec:.6g}"]

    # the first flip, at C_T,max, takes VN high to VP high
    phases = power.crossing_schedule(instance.stages, periods, source.period)
    phase_ports = sorted(flip.port_net(port) for port in ports if port.lower().startswith("phi_"))
    if set(phases) != set(phase_ports):
        raise BenchError(f"the schedule drives {sorted(phases)}, the block has {phase_ports}")
    for name in phase_ports:
        lines.append(f"V{name} {name} 0 {flip.pwl(phases[name], setting.vdd_lv, stop, attempt.edge)}")

    if len(start["plates"]) != instance.stages:
        raise BenchError(f"{len(start['plates'])} start voltages for {instance.stages} stages")
    ics = [f"v(vn)={start['before_flip_n_v']:.6g}", "v(vp)=0"]
    ics += [f"v(xdut.plate{k})={plate:.6g}" for k, plate in enumerate(start["plates"], 1)]
    lines.append(".ic " + " ".join(ics))
    if attempt.reltol is not None:
        lines.append(f".option reltol={attempt.reltol:g}")
    lines.append(f".tran {TSTEP_S:g} {stop:.9g} 0 {attempt.tmax:g}")
    return "\n".join(lines) + "\n"


# waveform arithmetic

def period_limit(powers):
    """The limit L and ratio r of P_n = L + A r^n through the last three periods' powers, both
    NaN when the first two of them are equal or r is 1."""
    if not isinstance(powers, (list, tuple)):
        raise BenchError(f"the period powers are {powers!r}, not a list")
    if len(powers) < 3:
        raise BenchError(f"{len(powers)} period powers, fewer than the three of a fit")
    for value in powers:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"a period's power is {value!r}, not a number")
    first, second, third = powers[-3:]
    step, next_step = second - first, third - second
    if step == 0.0 or next_step == step:
        return math.nan, math.nan
    ratio = next_step / step
    return third + next_step * ratio / (1.0 - ratio), ratio


def limit_accepted(powers):
    """The fitted limit and ratio, and whether they count: the ratio strictly between 0 and
    RATIO_LIMIT and the limit within LIMIT_TOLERANCE of a last period that carries power."""
    limit, ratio = period_limit(powers)
    last = powers[-1]
    accepted = last > 0.0 and 0.0 < ratio < RATIO_LIMIT and abs(limit - last) <= LIMIT_TOLERANCE * last
    return limit, ratio, accepted


def settle(run, figures, what, steps=PERIOD_STEPS):
    """Runs run(periods) once for the last count of `steps` and judges figures(result, count), whose
    first item is the period powers, at each count in turn until a fit is accepted; returns the
    count, its limit and ratio, and its figures. The first periods of a longer run are the run of
    fewer periods, so one run serves every count. A point past the last count fails."""
    result = run(steps[-1])
    for periods in steps:
        found = figures(result, periods)
        limit, ratio, accepted = limit_accepted(found[0])
        if accepted:
            return periods, limit, ratio, found
    listed = ", ".join(f"{value * 1e9:.4f}" for value in found[0])
    raise BenchError(f"{what} has not settled in {periods} periods: {listed} nW, fitted ratio {ratio:.3g} "
                     f"and limit {limit * 1e9:.4f} nW, where the ratio must lie between 0 and {RATIO_LIMIT} "
                     f"and the limit within {LIMIT_TOLERANCE:.0%} of the last period")


def point_figures(columns, source, stages, v_rec, periods):
    """Per-period powers, the conduction drop and both efficiencies of the last period."""
    time, v_p, v_n, i_rec = columns
    period = source.period
    powers = [v_rec * mean for mean in power.period_means(time, i_rec, period, periods)]
    last = ((periods - 1) * period, periods * period)
    high = [max(p, n) for p, n in zip(v_p, v_n)]
    v_d = power.conduction_drop(time, high, v_rec, i_rec, *last)
    v_pt = [p - n for p, n in zip(v_p, v_n)]
    eta_n, eta_p = power.flip_efficiencies(time, v_pt, period, stages, periods)
    return powers, v_d, eta_p, eta_n


# runs

def simulate(instance, source, setting, ports, v_rec, start, periods, failed):
    """One run, tried with each of the kit's tries until ngspice gets through; the failed tries go
    into `failed`. Returns the columns, the try and the run's CPU seconds."""
    attempts = power.ATTEMPTS[instance.kit]

    def attempt_run(attempt):
        folder = setting.folder / f"vrec_{v_rec:.4f}_{periods}p_try{attempts.index(attempt) + 1}"
        ngspice_run.prepare(folder, (setting.folder / ".spiceinit").read_text())
        for name in ("header.spice", "cells.spice"):
            (folder / name).unlink(missing_ok=True)
            (folder / name).symlink_to((setting.folder / name).resolve())
        shutil.copyfile(SOURCE_MODEL, folder / SOURCE_MODEL.name)
        shutil.copyfile(DECK, folder / DECK.name)
        (folder / "teng_setup.spice").write_text(
            setup_text(instance, source, ports, setting, v_rec, start, periods, attempt))
        _, cpu, _ = ngspice_run.run(folder / DECK.name, accepted_points_per_period(instance.stages) * periods)
        columns = ngspice_run.read_columns(folder / "teng.dat", ["v(vp)", "v(vn)", "i(vrec)"])
        stop = periods * source.period
        if abs(columns[0][-1] - stop) > 1e-6 * stop:
            raise BenchError(f"{folder}: the run ends at {columns[0][-1]:.9g} s, not {stop:.9g} s")
        # wrdata prints nine digits, so the last time point may read a hair short of the stop
        columns[0][-1] = stop
        return columns, cpu

    (columns, cpu), attempt = power.first_through(attempts, attempt_run, f"V_REC {v_rec:g} V over {periods} periods",
                                                  failed)
    return columns, attempt, cpu


class PointError(BenchError):
    """A grid point that failed, with the ngspice CPU seconds its runs took."""

    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


def run_point(instance, source, setting, ports, v_rec):
    """One settled grid point, started from the model's steady state at the sizer's drop."""
    start = model_point(instance, source, v_rec, instance.drop_typ, setting.capacitor)
    spent = {"cpu": 0.0, "failed": []}

    def run_periods(periods):
        failed = []
        try:
            columns, attempt, cpu = simulate(instance, source, setting, ports, v_rec, start, periods, failed)
        finally:
            spent["cpu"] += sum(error.cpu for _, error in failed)
            spent["failed"] += [f"{periods} periods, {power.attempt_text(tried)}: {error}" for tried, error in failed]
        spent["cpu"] += cpu
        return columns, attempt

    def figures(result, periods):
        columns, attempt = result
        return (*point_figures(columns, source, instance.stages, v_rec, periods), attempt)

    try:
        periods, limit, ratio, (powers, v_d, eta_p, eta_n, attempt) = settle(run_periods, figures, f"V_REC {v_rec:g} V")
    except BenchError as error:
        raise PointError(str(error), spent["cpu"]) from None
    return Point(v_rec, powers, limit, ratio, v_d, eta_p, eta_n, periods, attempt, spent["cpu"], start,
                 spent["failed"])


def report_points(points, report=print, figures=True):
    report("V_REC (V), P (nW), last period (nW), ratio, eta_p, eta_n, V_D (V), periods, CPU (s), try")
    for point in points:
        report(f"  {point.v_rec:.4f} {point.p_sshi * 1e9:9.4f} {point.powers[-1] * 1e9:9.4f} {point.ratio:5.3f} "
               f"{point.eta_p:.4f} {point.eta_n:.4f} {point.v_d:.4f} {point.periods:2d} {point.cpu:6.1f} "
               f"{power.attempt_text(point.attempt)}")
        for failure in point.failures:
            report(f"    failed try at {point.v_rec:.4f} V, {failure}")
    if not figures:
        return
    for index, point in enumerate(points, 1):
        report(f"vrec_v_{index} = {point.v_rec:.6g}")
        report(f"p_sshi_uw_{index} = {point.p_sshi * 1e6:.6g}")
        report(f"eta_p_{index} = {point.eta_p:.6g}")
        report(f"eta_n_{index} = {point.eta_n:.6g}")


def report_maximum(result, report=print):
    (v_sim, p_sim), (v_model, p_model), (v_exact, p_exact) = (
        result["simulated"], result["model"], result["exact"])
    report(f"maximum: ngspice {v_sim:.4f} V {p_sim * 1e9:.4f} nW, model over the grid {v_model:.4f} V "
           f"{p_model * 1e9:.4f} nW, tool {v_exact:.4f} V {p_exact * 1e9:.4f} nW, at the bench's drop "
           f"{result['v_d']:.4f} V")
    for point in result["dropped"]:
        report(f"V_REC {point.v_rec:.4f} V lies at or below the validity bound and is not compared")


# the source's own checks

CHECK_DECK = """bigflip triboelectric source check
.include {model}
Xsource vp 0 teng_source c_min={c_min:.9g} ratio={ratio:.9g} f_source={frequency:.9g} i_source={current:.9g}
{extra}
.ic v(vp)={v0:g}
.tran {step:.9g} {stop:.9g} 0 {step:.9g}
.control
stop after $accepted_points
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata check.dat {vectors}
.endc
.end
"""


def run_check_deck(source, folder, model, current, v0, extra, vectors, stop):
    folder = Path(folder)
    ngspice_run.prepare(folder)
    if not Path(model).is_file():
        raise BenchError(f"source model {model} is missing")
    shutil.copyfile(model, folder / "teng_source.sp")
    deck = folder / "check.sp"
    deck.write_text(CHECK_DECK.format(model="teng_source.sp", c_min=source.c_min, ratio=source.ratio,
                                      frequency=source.frequency, current=current, v0=v0, extra=extra,
                                      step=stop / CHECK_STEPS, stop=stop, vectors=" ".join(vectors)))
    try:
        ngspice_run.run(deck, CHECK_ACCEPTED_POINTS)
    except ngspice_run.NgspiceError as error:
        raise BenchError(str(error)) from None
    columns = ngspice_run.read_columns(folder / "check.dat", vectors)
    if abs(columns[0][-1] - stop) > 1e-6 * stop:
        raise BenchError(f"the check ends at {columns[0][-1]:.9g} s, not {stop:.9g} s")
    columns[0][-1] = stop
    return columns


def charge_kept(source, folder, model=SOURCE_MODEL, v0=CHECK_VOLTAGE_V):
    """The largest departure of C_T V from its start over one period, with the source off and
    nothing attached; the source fails its check beyond CHARGE_KEPT."""
    time, voltage = run_check_deck(source, folder, model, 0.0, v0, "", ["v(vp)"], source.period)
    charge = source.capacitance(0.0) * v0
    worst = max(abs(source.capacitance(t) * v / charge - 1.0) for t, v in zip(time, voltage))
    if not worst <= CHARGE_KEPT:
        raise BenchError(f"with the source off C_T V moves by {worst:.3%} over a period, "
                         f"more than {CHARGE_KEPT:.1%}: the transducer is not charge-defined")
    return worst


def half_period_charge(source, folder, model=SOURCE_MODEL):
    """Charge the source drives through a short between its terminals in the first half period."""
    extra = "Vshort vp 0 0"
    time, current = run_check_deck(source, folder, model, source.current, 0.0, extra, ["i(vshort)"],
                                   source.period / 2)
    return flip.integral(time, current, 0.0, source.period / 2)


# one instance outside the sweep

def run(instance, source, setting, v_recs, jobs=1, report=print):
    charge_kept(source, setting.folder / "source_check")
    ports, diodes = power.prepare(instance, setting, rectifier=False)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        points = list(pool.map(lambda v: run_point(instance, source, setting, ports, v), v_recs))
    report(f"teng bench: {instance.name} on {source.name} at {setting.corner}, rs_int set to 0 on {diodes} "
           f"rectifier diode instances, start from the model at V_D = {instance.drop_typ:g} V")
    report_points(points, report)
    try:
        report_maximum(compare(instance, source, points, setting.capacitor), report)
    except BenchError as error:
        report(f"maximum: {error}")
    report(f"cpu_s = {sum(point.cpu for point in points):.1f}")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Triboelectric bench on a bigflip instance.")
    parser.add_argument("--cell", default="bigflip_sky130_n4", help="instance name")
    parser.add_argument("--case", type=Path, default=REPO / "tests" / "cases" / "teng_b7_sky130.toml")
    parser.add_argument("--netlist", type=Path, help="netlist to simulate (default: the extracted instance)")
    parser.add_argument("--corner", default="tt", help="corner of the limits file")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    parser.add_argument("--vrec", type=float, nargs="+", help="V_REC of each point (default: the model's grid)")
    parser.add_argument("--jobs", type=int, default=1, help="points run side by side")
    parser.add_argument("--out", type=Path, help="run folder")
    arguments = parser.parse_args(argv)
    try:
        instance = load_instance(arguments.cell)
        source = load_source(arguments.case)
        netlist = arguments.netlist or REPO / "build" / "extracted" / f"{arguments.cell}.spice"
        out = arguments.out or REPO / "build" / "benches" / f"teng_{arguments.cell}_{arguments.corner}"
        setting = ngspice_run.standalone(arguments.limits, arguments.corner, netlist, out, ngspice_run.pdk_root())
        v_recs = arguments.vrec or grid(grid_centre(instance, source, setting.capacitor))
        run(instance, source, setting, v_recs, jobs=arguments.jobs)
    except BenchError as error:
        print(f"teng: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
