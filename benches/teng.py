#!/usr/bin/env python3
"""Triboelectric bench: harvested power and both flip efficiencies of a bigflip instance at each
V_REC of a grid, driven by the charge-defined source of benches/teng_source.sp.

Each V_REC is one ngspice run of benches/teng.sp that starts from the model's steady state at
that V_REC and flips at every zero crossing of the source current. V_REC is an ideal source whose
current we integrate over whole periods, and a point counts once its last two periods agree to
0.2 %. Before any run the bench checks its own source: with the source off and nothing attached,
a charged C_T must keep its charge over a period.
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
GRID_FACTORS = (0.8, 0.9, 1.0, 1.1, 1.2)

# periods and steps
PERIOD_COUNTS = (6, 10)
CONVERGED = 0.002
TSTEP_S = 10.0e-9
TMAX_S = 20.0e-6
# When a flip pulls the held terminal about 0.1 V below VSS, the lower diode's junction charge
# steps there in ngspice-45 (the power bench's note on TMAX) and a run can stop with "timestep
# too small" at a phase edge. A smaller maximum step does not help, since the step is already
# tiny at the edge, so such a run is tried again with slower phase edges. At three points that
# stopped, 2, 5 and 10 ns edges gave powers within 0.1 % of each other. On SG13G2 a 1 ns edge at
# the end of a return slot can hold the time step near 1e-10 s for good, without an error to
# retry on, so that kit starts from 5 ns.
EDGES_S = {"sky130": (flip.EDGE_S, 2.0e-9, 5.0e-9), "sg13g2": (5.0e-9, 10.0e-9, 20.0e-9)}

# source check
CHARGE_KEPT = 0.001
CHECK_VOLTAGE_V = 1.0
CHECK_STEPS = 2000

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
    v_d: float
    eta_p: float
    eta_n: float
    periods: int
    edge: float
    cpu: float
    start: dict

    @property
    def p_sshi(self):
        return self.powers[-1]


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

def setup_text(instance, source, ports, setting, v_rec, start, periods, edge=flip.EDGE_S):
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
        lines.append(f"V{name} {name} 0 {flip.pwl(phases[name], setting.vdd_lv, stop, edge)}")

    if len(start["plates"]) != instance.stages:
        raise BenchError(f"{len(start['plates'])} start voltages for {instance.stages} stages")
    ics = [f"v(vn)={start['before_flip_n_v']:.6g}", "v(vp)=0"]
    ics += [f"v(xdut.plate{k})={plate:.6g}" for k, plate in enumerate(start["plates"], 1)]
    lines.append(".ic " + " ".join(ics))
    lines.append(f".tran {TSTEP_S:g} {stop:.9g} 0 {TMAX_S:g}")
    return "\n".join(lines) + "\n"


# waveform arithmetic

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

def simulate(instance, source, setting, ports, v_rec, start, periods):
    """One run, tried with each phase edge of EDGES_S until ngspice gets through."""
    failures = []
    for edge in EDGES_S[instance.kit]:
        folder = setting.folder / f"vrec_{v_rec:.4f}_{periods}p_{edge * 1e9:g}ns"
        ngspice_run.prepare(folder, (setting.folder / ".spiceinit").read_text())
        for name in ("header.spice", "cells.spice"):
            (folder / name).unlink(missing_ok=True)
            (folder / name).symlink_to((setting.folder / name).resolve())
        shutil.copyfile(SOURCE_MODEL, folder / SOURCE_MODEL.name)
        shutil.copyfile(DECK, folder / DECK.name)
        (folder / "teng_setup.spice").write_text(
            setup_text(instance, source, ports, setting, v_rec, start, periods, edge))
        try:
            _, cpu, _ = ngspice_run.run(folder / DECK.name)
        except ngspice_run.NgspiceError as error:
            if "timestep too small" not in str(error).lower():
                raise BenchError(str(error)) from None
            failures.append(f"{edge * 1e9:g} ns edges: {error}")
            continue
        columns = ngspice_run.read_columns(folder / "teng.dat", ["v(vp)", "v(vn)", "i(vrec)"])
        stop = periods * source.period
        if abs(columns[0][-1] - stop) > 1e-6 * stop:
            raise BenchError(f"{folder}: the run ends at {columns[0][-1]:.9g} s, not {stop:.9g} s")
        # wrdata prints nine digits, so the last time point may read a hair short of the stop
        columns[0][-1] = stop
        return columns, edge, cpu
    raise BenchError(f"V_REC {v_rec:g} V stopped at every phase edge: " + "; ".join(failures))


def run_point(instance, source, setting, ports, v_rec):
    """One converged grid point, started from the model's steady state at the sizer's drop."""
    start = model_point(instance, source, v_rec, instance.drop_typ, setting.capacitor)
    cpu = 0.0
    for periods in PERIOD_COUNTS:
        columns, edge, used = simulate(instance, source, setting, ports, v_rec, start, periods)
        cpu += used
        powers, v_d, eta_p, eta_n = point_figures(columns, source, instance.stages, v_rec, periods)
        if settled(powers):
            return Point(v_rec, powers, v_d, eta_p, eta_n, periods, edge, cpu, start)
    listed = ", ".join(f"{p * 1e9:.4f}" for p in powers)
    raise BenchError(f"V_REC {v_rec:g} V has not settled to {CONVERGED:.1%} in {periods} periods: {listed} nW")


def report_points(points, report=print, figures=True):
    report("V_REC (V), P (nW), eta_p, eta_n, V_D (V), periods, phase edge (ns), CPU (s)")
    for point in points:
        report(f"  {point.v_rec:.4f} {point.p_sshi * 1e9:9.4f} {point.eta_p:.4f} {point.eta_n:.4f} "
               f"{point.v_d:.4f} {point.periods:2d} {point.edge * 1e9:g} {point.cpu:.1f}")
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
        ngspice_run.run(deck)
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
