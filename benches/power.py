#!/usr/bin/env python3
"""Power bench of an extracted bigflip instance against the bf_fbr baseline.

The piezo case drives either bf_fbr alone or the block, with V_REC held by an ideal source whose
current we integrate over whole periods. Each grid point is one ngspice run of benches/power.sp
that starts from the voltages the model predicts and runs until two successive periods agree to
1 %. With --unloaded the block charges a 100 nF storage capacitor instead, and a phase source
decides at each zero crossing whether to flip, so the run shows where V_REC and the signal nets
end up without a load.
"""

import argparse
import json
import math
import shutil
import sys
import tomllib
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flip  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
Attempt = namedtuple("Attempt", "tmax reltol edge")
DECK = Path(__file__).resolve().parent / "power.sp"
LIMITS_FILE = REPO / "signoff" / "bigflip_sky130_n4.limits.toml"
RECTIFIER = "bf_fbr"

# grids
FBR_GRID_V = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
# SG13G2's V_REC,max of 2.0 V would put a fourth point at 0.5 V, a quarter of the bound, which
# locates nothing and costs about 90 s of CPU in the configuration and as much again in the
# finger check, so that kit takes three.
FLIP_POINTS = {"sky130": 4, "sg13g2": 3}
FLIP_STEP_V = 0.5

# periods and steps
PERIOD_COUNTS = (2, 4)
# The SG13G2 block with every phase low has never settled in two periods: its plates float and
# take the first periods to find their level. So that point starts at four.
FIRST_PERIODS = {("sg13g2", "idle"): 4}
CONVERGED = 0.01
TSTEP_S = 10.0e-9
# ngspice-45 charges the kit diode's sidewall above fcs * php (0.1 V forward) with the bottom
# junction's coefficient, so the junction charge steps there. Newton cannot cross the step when
# the time step happens to be small at that moment and the run stops with "timestep too small".
# A point that stops so, or that reaches its bound of accepted time points, is run again with the
# next try of its kit's list. The triboelectric bench runs its points with the same lists.
# On SKY130 the next tries slow the phase edges to 2 and then 5 ns, which got the triboelectric
# bench's stopped points through with powers within 0.1 % of each other, and only then move the
# maximum step. No SKY130 point of the power bench has needed a second try so far.
# On SG13G2 the failures are more frequent and move with the step sequence: one deck stopped
# where the same deck with another maximum step, tolerance or integration method ran through. So
# each try there changes the maximum step as well. The block's flips also stop at 1 ns phase
# edges, as in the triboelectric bench, and the dantenna bridge at 85 C stopped at every maximum
# step with ngspice's default reltol of 1e-3, so that kit starts at 5 ns and ends on a reltol of
# 1e-4.
TIGHT_RELTOL = 1.0e-4
ATTEMPTS = {
    "sky130": (Attempt(20.0e-6, None, flip.EDGE_S), Attempt(20.0e-6, None, 2.0e-9), Attempt(20.0e-6, None, 5.0e-9),
               Attempt(15.0e-6, None, flip.EDGE_S), Attempt(25.0e-6, None, flip.EDGE_S)),
    "sg13g2": (Attempt(20.0e-6, None, 5.0e-9), Attempt(15.0e-6, None, 10.0e-9), Attempt(25.0e-6, None, 20.0e-9),
               Attempt(20.0e-6, TIGHT_RELTOL, 10.0e-9), Attempt(15.0e-6, TIGHT_RELTOL, 20.0e-9)),
}
# three times the 2412 per period of bigflip_sky130_n8's model, 3.5 V at sf_cold (make check-model)
ACCEPTED_POINTS_PER_PERIOD = 7236

# operating timing of the flips
SLOT_S = flip.SLOT_S
GAP_S = flip.GAP_S

# only the start voltages use this slope of the diode drop with temperature
DROP_SLOPE_V_PER_K = 2.0e-3

# unloaded run
STORAGE_F = 100.0e-9
UNLOADED_PERIODS = 3
SAMPLE_LEAD_S = 2.0e-6
SAMPLE_WIDTH_S = 1.0e-6

FIGURES = ["p_fbr_uw", "p_idle_uw", "p_flip_uw", "p_ratio", "vrec_fbr", "vrec_flip", "v_headroom"]
UNLOADED_FIGURES = ["vrec_max", "v_headroom"]


@dataclass(frozen=True)
class Instance:
    name: str
    kit: str
    stages: int
    fractions: list
    v_rec_max: float
    drop_typ: float
    c_p: float
    frequency: float
    voc: float
    signal_nets: list

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def current(self):
        return 2.0 * math.pi * self.frequency * self.c_p * self.voc


@dataclass
class Point:
    mode: str
    v_rec: float
    powers: list
    drives: list
    v_d: float
    highest: tuple
    periods: int
    attempt: Attempt
    source_charge: float
    etas: list

    @property
    def p_rec(self):
        return self.powers[-1]

    @property
    def p_drive(self):
        return self.drives[-1]

    @property
    def p_net(self):
        return self.powers[-1] - self.drives[-1]


def read_signal_nets(path):
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing; run make")
    nets = [line.strip() for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not nets or any(not net.replace("_", "").isalnum() for net in nets):
        raise BenchError(f"{path} lists no signal nets or a garbled one")
    return nets


def load_instance(cell, build=REPO / "build"):
    sizing_path = Path(build) / cell / "sizing.json"
    if not sizing_path.is_file():
        raise BenchError(f"{sizing_path} is missing; run make {cell}")
    try:
        sizing = json.loads(sizing_path.read_text())
        with open(REPO / "kits" / f"{sizing['kit']}.toml", "rb") as handle:
            kit = tomllib.load(handle)
        with open(REPO / "tests" / "cases" / f"{sizing['case']}.toml", "rb") as handle:
            case = tomllib.load(handle)
        if case["model"] != "piezo":
            raise BenchError(f"{sizing_path}: the power bench takes a piezoelectric case, not {case['model']}")
        instance = Instance(cell, sizing["kit"], int(sizing["stages"]),
                            [float(value) for value in sizing["steady_state_fractions"]],
                            float(sizing["vrec_max_v"]), float(kit["limits"]["diode_drop_typ_v"]),
                            float(case["capacitance_pf"]) * 1e-12, float(case["frequency_hz"]),
                            float(case["voc_v"]), read_signal_nets(Path(build) / cell / "signal_nets.txt"))
    except (OSError, AttributeError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{sizing_path}: {error}") from None
    if len(instance.fractions) != instance.stages:
        raise BenchError(f"{sizing_path}: {len(instance.fractions)} start fractions for {instance.stages} stages")
    return instance


def fbr_grid(instance, temp):
    """The baseline's grid points under the bridge's open-circuit voltage Voc - 2 V_D.

    A point above it only drains the transducer's start charge and never settles. V_D is the
    start voltages' estimate at the corner's temperature, which holds at the source's peak
    current and is high near open circuit. So the bound comes out low, and the points we drop
    lie well above the maximum, which sits near half of it.
    """
    open_circuit = instance.voc - 2.0 * drop_guess(instance, temp)
    grid = [v_rec for v_rec in FBR_GRID_V if v_rec < open_circuit]
    if len(grid) < 3:
        raise BenchError(f"the bridge's open-circuit voltage at {temp:g} C, about {open_circuit:.3f} V, "
                         "leaves fewer than three baseline points")
    return grid


def flip_grid(v_rec_max, points=FLIP_POINTS["sky130"]):
    return [round(v_rec_max - FLIP_STEP_V * k, 6) for k in range(points - 1, -1, -1)]


def drop_guess(instance, temp):
    return instance.drop_typ - DROP_SLOPE_V_PER_K * (temp - 27.0)


# phase sources

def crossing_schedule(stages, periods, period):
    """Phase intervals of flips that start at every zero crossing, VN high before the first."""
    phases = {}
    half = period / 2
    on = SLOT_S - GAP_S
    for k in range(2 * periods):
        start = k * half
        sign = "n" if k % 2 == 0 else "p"
        held, opposite = ("phi_0n", "phi_0p") if sign == "p" else ("phi_0p", "phi_0n")
        slot_starts = [start + j * SLOT_S for j in range(2 * stages + 1)]
        for number, slot_start in enumerate(slot_starts, 1):
            phase = flip.slot_phase(sign, stages, number)
            if phase is not None:
                flip.add_interval(phases, phase, slot_start, slot_start + on)
        short = slot_starts[stages]
        flip.add_interval(phases, held, start, short + on)
        flip.add_interval(phases, opposite, short, short + half + on)
    return phases


def sample_pulses(periods, period):
    """Decision pulses just before every crossing after the first."""
    half = period / 2
    intervals = [(k * half - SAMPLE_LEAD_S, k * half - SAMPLE_LEAD_S + SAMPLE_WIDTH_S)
                 for k in range(1, 2 * periods)]
    return flip.pwl(intervals, 1.0, periods * period)


def probe(net):
    """The bench node of one of the block's signal nets."""
    name = net.lower()
    return f"v({name})" if name in ("vp", "vn", "vrec") else f"v(xdut.{name})"


def setup_text(instance, mode, v_rec, v_d, periods, attempt, ports, setting):
    """The cell under test, its sources and start voltages, and the run, for one point."""
    period = instance.period
    stop = periods * period
    lines = [f"* {mode} at V_REC {v_rec:.4f} V, start drop {v_d:.4f} V, {periods} periods",
             f".param i_source={instance.current:.9g} f_source={instance.frequency:g} c_p={instance.c_p:.6g}"]
    saves = ["v(vp)", "v(vn)", "v(vrec)", "i(vsense)"]
    ics = []
    if mode == "fbr":
        lines.append(f"Xfbr vp vn vrec 0 {RECTIFIER}")
        ics += [f"v(vn)={v_rec + v_d:.6g}", f"v(vp)={-v_d:.6g}"]
    else:
        lines.append(f"Xdut {' '.join(flip.port_net(port) for port in ports)} {instance.name}")
        lines += ["Vhv vdd_hv 0 {vdd}", "Vlv vdd_lv 0 {vdd_lv}"]
        saves += ["i(vhv)", "i(vlv)"] + [probe(net) for net in instance.signal_nets
                                         if net.lower() not in ("vp", "vn", "vrec")]
        phase_ports = sorted(flip.port_net(port) for port in ports if port.lower().startswith("phi_"))
        if mode == "idle":
            lines += [f"V{name} {name} 0 0" for name in phase_ports]
            ics += [f"v(vn)={v_rec + v_d:.6g}", f"v(vp)={-v_d:.6g}"]
        else:
            phases = crossing_schedule(instance.stages, periods, period)
            if set(phases) != set(phase_ports):
                raise BenchError(f"the schedule drives {sorted(phases)}, the block has {phase_ports}")
            for name in phase_ports:
                wave = flip.pwl(phases[name], setting.vdd_lv, stop, attempt.edge)
                if mode == "flip":
                    lines.append(f"V{name} {name} 0 {wave}")
                else:
                    lines.append(f"Vraw_{name} raw_{name} 0 {wave}")
                    lines.append(f"B{name} {name} 0 V = v(raw_{name}) * (1 - v(hold))")
            v_0 = v_rec + v_d
            ics += [f"v(vn)={v_0:.6g}", "v(vp)=0"]
            ics += [f"v(xdut.plate{k})={fraction * v_0:.6g}" for k, fraction in enumerate(instance.fractions, 1)]
    if mode == "unloaded":
        rise = 2.0 * instance.c_p * instance.voc / STORAGE_F
        lines += [f"Crec vrec 0 {STORAGE_F:g}",
                  "* decision before each crossing, latched: every phase low once V_REC plus one",
                  "* half period's rise would pass V_REC,max",
                  f"Bwant want 0 V = (v(hold) > 0.5 || v(vrec) + {rise:.6g} > {instance.v_rec_max:.6g}) ? 1 : 0",
                  "Ssample hold want sample 0 decision_switch",
                  "Chold hold 0 1n",
                  f"Vsample sample 0 {sample_pulses(periods, period)}",
                  ".model decision_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13"]
        ics += [f"v(vrec)={v_rec:.6g}", "v(hold)=0"]
        saves.append("v(hold)")
    else:
        lines.append(f"Vrec vrec 0 {v_rec:.6g}")
        saves.append("i(vrec)")
    lines.append(".save " + " ".join(saves))
    lines.append(".ic " + " ".join(ics))
    if attempt.reltol is not None:
        lines.append(f".option reltol={attempt.reltol:g}")
    lines.append(f".tran {TSTEP_S:g} {stop:.9g} 0 {attempt.tmax:g}")
    return "\n".join(lines) + "\n", saves


# waveform arithmetic

def column(save):
    """The heading that `wrdata all` gives a saved vector."""
    if save.startswith("v(") and save.endswith(")"):
        return save[2:-1]
    if save.startswith("i(") and save.endswith(")"):
        return save[2:-1] + "#branch"
    raise BenchError(f"no column for {save}")


def period_means(time, values, period, periods):
    return [flip.integral(time, values, j * period, (j + 1) * period) / period for j in range(periods)]


def converged(powers):
    """Whether the last two periods' powers agree to CONVERGED."""
    if len(powers) < 2:
        raise BenchError("fewer than two periods to compare")
    last, before = powers[-1], powers[-2]
    if last <= 0.0:
        return False
    return abs(last - before) <= CONVERGED * abs(last)


def conduction_drop(time, high, v_rec, current, start, stop, terminals=1):
    """Charge-weighted mean drop of the conducting diodes, per diode, over one window.

    The current of the V_REC source rings from point to point, as the trapezoidal rule makes a
    capacitor on an ideal source ring, so we weight each step by the charge it carries, which
    the ringing does not change, and never by a point's current.
    """
    charge = weighted = 0.0
    points = [(t, h, i) for t, h, i in zip(time, high, current) if start <= t <= stop]
    for (t0, h0, i0), (t1, h1, i1) in zip(points, points[1:]):
        step = (i0 + i1) * (t1 - t0) / 2
        if step > 0.0:
            charge += step
            weighted += step * ((h0 + h1) / 2 - v_rec) / terminals
    if charge <= 0.0:
        raise BenchError(f"no conduction at V_REC {v_rec:.4f} V to read the diode drop from")
    return weighted / charge


def highest_net(time, columns):
    """The signal net that reaches the highest voltage, its value and when."""
    best = None
    for name, values in columns.items():
        index = max(range(len(values)), key=values.__getitem__)
        if best is None or values[index] > best[1]:
            best = (name, values[index], time[index])
    if best is None:
        raise BenchError("no signal net to read")
    return best


def flip_efficiencies(time, v_pt, period, stages, periods):
    """eta of both flips of the last period, read across each sequence."""
    length = (2 * stages + 1) * SLOT_S
    start = (periods - 1) * period
    etas = []
    for offset in (0.0, period / 2):
        before = flip.value_at(time, v_pt, start + offset)
        after = flip.value_at(time, v_pt, start + offset + length)
        if abs(before) < flip.STEP_FLOOR_V:
            raise BenchError(f"V_PT before the flip at {start + offset:.6g} s is {before:.3g} V")
        etas.append(-after / before)
    return etas


def best_point(points, key):
    """Index of the grid point of largest key."""
    if len(points) < 3:
        raise BenchError("a grid needs at least three points")
    return max(range(len(points)), key=lambda k: key(points[k]))


def vertex(points, index, key):
    """V_REC and value at the vertex of a parabola through the best point and its neighbours."""
    (x0, y0), (x1, y1), (x2, y2) = [(points[k].v_rec, key(points[k])) for k in (index - 1, index, index + 1)]
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    c = (x1 * x2 * (x1 - x2) * y0 + x2 * x0 * (x2 - x0) * y1 + x0 * x1 * (x0 - x1) * y2) / denominator
    if a >= 0.0:
        return x1, y1
    x = -b / (2 * a)
    if not x0 <= x <= x2:
        return x1, y1
    return x, a * x * x + b * x + c


def fbr_maximum(points):
    """The baseline's maximum: the vertex through the best point, which must lie inside the grid."""
    index = best_point(points, lambda point: point.p_rec)
    if index in (0, len(points) - 1):
        edge = points[index].v_rec
        raise BenchError(f"the baseline's best point lies on the grid's edge at {edge:g} V, so its maximum is undecided")
    return vertex(points, index, lambda point: point.p_rec)


def flip_maximum(points, v_rec_max):
    """The bias-flip maximum of net power: bound-limited at V_REC,max, or a vertex inside the grid."""
    index = best_point(points, lambda point: point.p_net)
    last = len(points) - 1
    if index == last:
        if abs(points[last].v_rec - v_rec_max) > 1e-9:
            raise BenchError(f"the grid ends at {points[last].v_rec:g} V, not at V_REC,max {v_rec_max:g} V")
        return points[last].v_rec, points[last].p_net, True
    if index == 0:
        raise BenchError(f"the bias-flip best point lies on the grid's lower edge at {points[0].v_rec:g} V, "
                         "so its maximum is undecided")
    v_rec, power = vertex(points, index, lambda point: point.p_net)
    return v_rec, power, False


def headroom(vdd_hv, points):
    highest = max((point.highest for point in points), key=lambda item: item[1])
    return vdd_hv - highest[1], highest


# runs

def attempt_text(attempt, phases=True):
    text = f"TMAX {attempt.tmax * 1e6:g} us"
    if phases:
        text += f", {attempt.edge * 1e9:g} ns edges"
    return text + ("" if attempt.reltol is None else f", reltol {attempt.reltol:g}")


def attempt_record(attempt):
    return {"tmax_s": attempt.tmax, "reltol": attempt.reltol, "edge_s": attempt.edge}


def first_through(attempts, attempt_run, what, failed):
    """The result of attempt_run for the first try that ngspice gets through, and that try.

    A run whose time step collapsed or that reached its bound of accepted time points is a failed
    try: it goes into `failed` with its error and the next try follows. Any other error, or a
    failed last try, fails the point.
    """
    for attempt in attempts:
        try:
            return attempt_run(attempt), attempt
        except ngspice_run.NgspiceError as error:
            failed.append((attempt, error))
            if not error.retry:
                raise BenchError(str(error)) from None
    raise BenchError(f"{what} stopped at every attempt: "
                     + "; ".join(f"{attempt_text(attempt)}: {error}" for attempt, error in failed))


class Runner:
    """Runs points of one corner in numbered folders under the bench's run folder."""

    def __init__(self, instance, setting, ports):
        self.instance = instance
        self.setting = setting
        self.ports = ports
        self.count = 0
        self.cpu = 0.0
        self.failures = []

    def simulate(self, mode, v_rec, v_d, periods, attempts=None):
        """One run, tried with each of the kit's attempts until ngspice gets through."""

        def attempt_run(attempt):
            self.count += 1
            folder = self.setting.folder / f"{self.count:02d}_{mode}_{v_rec:.3f}"
            ngspice_run.prepare(folder, self.setting.startup(self.instance.kit))
            for name in ("header.spice", "cells.spice"):
                (folder / name).unlink(missing_ok=True)
                (folder / name).symlink_to((self.setting.folder / name).resolve())
            text, saves = setup_text(self.instance, mode, v_rec, v_d, periods, attempt, self.ports, self.setting)
            (folder / "power_setup.spice").write_text(text)
            shutil.copyfile(DECK, folder / "power.sp")
            _, cpu, _ = ngspice_run.run(folder / "power.sp", ACCEPTED_POINTS_PER_PERIOD * periods)
            self.cpu += cpu
            stop = periods * self.instance.period
            columns = ngspice_run.read_columns(folder / "power.dat", [column(save) for save in saves])
            if abs(columns[0][-1] - stop) > 1e-6 * stop:
                raise BenchError(f"{folder}: the run ends at {columns[0][-1]:.9g} s, not {stop:.9g} s")
            # wrdata prints nine digits, so the last time point may read a hair short of the stop
            columns[0][-1] = stop
            return dict(zip(["time"] + saves, columns))

        failed = []
        try:
            return first_through(attempts or ATTEMPTS[self.instance.kit], attempt_run,
                                 f"{mode} at V_REC {v_rec:g} V", failed)
        finally:
            self.cpu += sum(error.cpu for _, error in failed)
            self.failures += [f"{mode} at V_REC {v_rec:g} V, {attempt_text(attempt)}: {error}"
                              for attempt, error in failed]

    def point(self, mode, v_rec, v_d):
        """One converged grid point."""
        first = FIRST_PERIODS.get((self.instance.kit, mode), PERIOD_COUNTS[0])
        for periods in [count for count in PERIOD_COUNTS if count >= first]:
            data, attempt = self.simulate(mode, v_rec, v_d, periods)
            time, period = data["time"], self.instance.period
            powers = [v_rec * mean for mean in period_means(time, data["i(vrec)"], period, periods)]
            if converged(powers):
                break
        else:
            # At the default reltol the SG13G2 block's charge per half period scatters by about
            # 3 % at -40 C with every phase low, so an unsettled point gets one run at the tight
            # tolerance before we give up on it.
            if attempt.reltol is None:
                data, attempt = self.simulate(mode, v_rec, v_d, periods, [attempt._replace(reltol=TIGHT_RELTOL)])
                time = data["time"]
                powers = [v_rec * mean for mean in period_means(time, data["i(vrec)"], period, periods)]
            if not converged(powers):
                listed = ", ".join(f"{power * 1e9:.3f}" for power in powers)
                raise BenchError(f"{mode} at V_REC {v_rec:g} V has not converged to {CONVERGED:.0%} "
                                 f"in {periods} periods: {listed} nW")

        last = ((periods - 1) * period, periods * period)
        drives = [0.0] * periods
        highest = ("none", -math.inf, 0.0)
        etas = []
        if mode == "fbr":
            v_pt = [abs(p - n) for p, n in zip(data["v(vp)"], data["v(vn)"])]
            v_d = conduction_drop(time, v_pt, v_rec, data["i(vrec)"], *last, terminals=2)
        else:
            hv = period_means(time, data["i(vhv)"], period, periods)
            lv = period_means(time, data["i(vlv)"], period, periods)
            drives = [-self.setting.vdd_hv * h - self.setting.vdd_lv * v for h, v in zip(hv, lv)]
            signals = {net: data[probe(net)] for net in self.instance.signal_nets}
            highest = highest_net(time, signals)
            high_terminal = [max(p, n) for p, n in zip(data["v(vp)"], data["v(vn)"])]
            v_d = conduction_drop(time, high_terminal, v_rec, data["i(vrec)"], *last) if mode == "flip" else math.nan
            if mode == "flip":
                v_pt = [p - n for p, n in zip(data["v(vp)"], data["v(vn)"])]
                etas = flip_efficiencies(time, v_pt, period, self.instance.stages, periods)
        start = last[0]
        charge = flip.integral(time, data["i(vsense)"], start, start + period / 2)
        return Point(mode, v_rec, powers, drives, v_d, highest, periods, attempt, charge, etas)

    def unloaded(self, v_d):
        rise = 2.0 * self.instance.c_p * self.instance.voc / STORAGE_F
        start = self.instance.v_rec_max - rise
        data, attempt = self.simulate("unloaded", start, v_d, UNLOADED_PERIODS)
        time = data["time"]
        signals = {net: data[probe(net)] for net in self.instance.signal_nets}
        highest = highest_net(time, signals)
        half = self.instance.period / 2
        held = [k for k in range(1, 2 * UNLOADED_PERIODS)
                if flip.value_at(time, data["v(hold)"], k * half) > 0.5]
        if not held:
            raise BenchError("the phase source never held the phases low, so the run does not show the bound")
        return {"start": start, "rise": rise, "vrec_max": max(data["v(vrec)"]), "highest": highest,
                "held_from": held[0], "attempt": attempt}


def prepare(instance, setting, rectifier=True):
    ngspice_run.prepare(setting.folder, setting.startup(instance.kit))
    diodes = ngspice_run.copy_netlist(setting.netlist, setting.folder / "cells.spice")
    ports = ngspice_run.subckt_ports(setting.folder / "cells.spice", instance.name)
    if rectifier:
        rectifier_ports = ngspice_run.subckt_ports(setting.folder / "cells.spice", RECTIFIER)
        if [port.upper() for port in rectifier_ports] != ["VP", "VN", "VREC", "VSS"]:
            raise BenchError(f"{RECTIFIER} has ports {' '.join(rectifier_ports)}, expected VP VN VREC VSS")
    if setting.header.resolve() != (setting.folder / "header.spice").resolve():
        shutil.copyfile(setting.header, setting.folder / "header.spice")
    return ports, diodes


def bias_flip(runner, v_d):
    """The bias-flip grid, each point started from the drop `v_d`, and its maximum of net power."""
    instance = runner.instance
    grid = flip_grid(instance.v_rec_max, FLIP_POINTS[instance.kit])
    flips = [runner.point("flip", v_rec, v_d) for v_rec in grid]
    return flips, flip_maximum(flips, instance.v_rec_max)


def run(instance, setting, report=print):
    ports, diodes = prepare(instance, setting)
    runner = Runner(instance, setting, ports)
    guess = drop_guess(instance, setting.temp)

    # baseline: bf_fbr alone
    fbr = [runner.point("fbr", v_rec, guess) for v_rec in fbr_grid(instance, setting.temp)]
    vrec_fbr, p_fbr = fbr_maximum(fbr)
    best_fbr = max(fbr, key=lambda point: point.p_rec)

    # the block with every phase low, beside the baseline
    idle = runner.point("idle", best_fbr.v_rec, best_fbr.v_d)

    # bias-flip grid
    flips, (vrec_flip, p_flip, bound_limited) = bias_flip(runner, best_fbr.v_d)
    v_headroom, highest = headroom(setting.vdd_hv, flips + [idle])

    figures = {"p_fbr_uw": p_fbr * 1e6, "p_idle_uw": idle.p_rec * 1e6, "p_flip_uw": p_flip * 1e6,
               "p_ratio": p_flip / p_fbr, "vrec_fbr": vrec_fbr, "vrec_flip": vrec_flip,
               "v_headroom": v_headroom}

    report(f"power bench: {instance.name} at {setting.corner}, {setting.temp:g} C, rs_int set to 0 on "
           f"{diodes} rectifier diode instances")
    report("baseline, bf_fbr alone: V_REC (V), P_REC (nW), V_D (V), periods, try")
    for point in fbr:
        report(f"  {point.v_rec:.3f} {point.p_rec * 1e9:10.4f} {point.v_d:.4f} {point.periods} "
               f"{attempt_text(point.attempt, phases=False)}")
    report(f"block with every phase low at {idle.v_rec:.3f} V: {idle.p_rec * 1e9:.4f} nW into VREC, "
           f"{idle.p_drive * 1e9:.4f} nW from the supplies, {idle.periods} periods")
    report("bias flip: V_REC (V), P_REC (nW), drivers (nW), net (nW), V_D (V), eta_p, eta_n, periods, try")
    for point in flips:
        report(f"  {point.v_rec:.3f} {point.p_rec * 1e9:10.4f} {point.p_drive * 1e9:8.4f} {point.p_net * 1e9:10.4f} "
               f"{point.v_d:.4f} {point.etas[0]:.4f} {point.etas[1]:.4f} {point.periods} "
               f"{attempt_text(point.attempt)}")
    if bound_limited:
        report(f"bias-flip maximum: bound-limited at V_REC,max = {vrec_flip:g} V")
    report(f"highest signal net: {highest[0]} at {highest[1]:.4f} V, {highest[2] * 1e3:.4f} ms")
    report(f"source charge per half period at {best_fbr.v_rec:g} V: {best_fbr.source_charge * 1e12:.3f} pC")
    for name in FIGURES:
        report(f"{name} = {figures[name]:.6g}")
    report(f"runs = {runner.count}")
    report(f"cpu_s = {runner.cpu:.1f}")

    record = {
        "cell": instance.name, "corner": setting.corner, "vdd_hv": setting.vdd_hv,
        "v_rec_max": instance.v_rec_max,
        "fbr": [{"vrec_v": point.v_rec, "p_rec_uw": point.p_rec * 1e6, "v_d": point.v_d,
                 "source_charge_pc": point.source_charge * 1e12,
                 "periods": point.periods, **attempt_record(point.attempt)} for point in fbr],
        "idle": {"vrec_v": idle.v_rec, "p_rec_uw": idle.p_rec * 1e6, "p_drv_uw": idle.p_drive * 1e6,
                 "periods": idle.periods, **attempt_record(idle.attempt)},
        "flip": [{"vrec_v": point.v_rec, "p_rec_uw": point.p_rec * 1e6, "p_drv_uw": point.p_drive * 1e6,
                  "p_net_uw": point.p_net * 1e6, "v_d": point.v_d, "eta_p": point.etas[1],
                  "eta_n": point.etas[0], "periods": point.periods,
                  **attempt_record(point.attempt)} for point in flips],
        "figures": dict(figures, flip_bound_limited=int(bound_limited)),
        # signoff voids a run whose output holds an ngspice error, so the failed tries go here
        "failed_tries": runner.failures,
    }
    (setting.folder / "power.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def run_without_baseline(instance, setting, record, report=print):
    """The block with every phase low and the bias-flip grid, for a netlist without bf_fbr such as the
    Verilog-A model. The idle point sits at the V_REC of the baseline maximum in `record`, the
    power.json of a run on the extracted block at the same corner, and starts from its drop."""
    try:
        idle_vrec = float(record["idle"]["vrec_v"])
        v_d = float(max(record["fbr"], key=lambda point: float(point["p_rec_uw"]))["v_d"])
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the extracted block's power record: {error!r}") from None
    ports, _ = prepare(instance, setting, rectifier=False)
    runner = Runner(instance, setting, ports)
    idle = runner.point("idle", idle_vrec, v_d)
    flips, (vrec_flip, p_flip, bound_limited) = bias_flip(runner, v_d)
    report(f"power bench without baseline: {instance.name} at {setting.corner}, {setting.temp:g} C")
    report(f"block with every phase low at {idle.v_rec:.3f} V: {idle.p_rec * 1e9:.4f} nW into VREC, "
           f"{idle.p_drive * 1e9:.4f} nW from the supplies, {idle.periods} periods")
    report("bias flip: V_REC (V), P_REC (nW), drivers (nW), net (nW), eta_p, eta_n, periods")
    for point in flips:
        report(f"  {point.v_rec:.3f} {point.p_rec * 1e9:10.4f} {point.p_drive * 1e9:8.4f} {point.p_net * 1e9:10.4f} "
               f"{point.etas[0]:.4f} {point.etas[1]:.4f} {point.periods}")
    figures = {"p_idle_uw": idle.p_rec * 1e6, "p_idle_drv_uw": idle.p_drive * 1e6, "p_flip_uw": p_flip * 1e6,
               "vrec_flip": vrec_flip}
    for name, value in figures.items():
        report(f"{name} = {value:.6g}")
    report(f"cpu_s = {runner.cpu:.1f}")
    return {"figures": figures,
            "idle": {"vrec_v": idle.v_rec, "p_rec_uw": idle.p_rec * 1e6, "p_drv_uw": idle.p_drive * 1e6},
            "flip": [{"vrec_v": point.v_rec, "p_rec_uw": point.p_rec * 1e6, "p_drv_uw": point.p_drive * 1e6,
                      "p_net_uw": point.p_net * 1e6} for point in flips],
            "cpu_s": runner.cpu}


def run_unloaded(instance, setting, report=print):
    ports, diodes = prepare(instance, setting, rectifier=False)
    runner = Runner(instance, setting, ports)
    result = runner.unloaded(drop_guess(instance, setting.temp))
    name, value, when = result["highest"]
    figures = {"vrec_max": result["vrec_max"], "v_headroom": setting.vdd_hv - value}
    report(f"unloaded run: {instance.name} at {setting.corner}, {setting.temp:g} C, {STORAGE_F * 1e9:g} nF on VREC "
           f"from {result['start']:.4f} V, one half period's rise taken as {result['rise'] * 1e3:.2f} mV, "
           f"rs_int set to 0 on {diodes} rectifier diode instances")
    report(f"phases held low from crossing {result['held_from']} of {2 * UNLOADED_PERIODS - 1}")
    report(f"highest signal net: {name} at {value:.4f} V, {when * 1e3:.4f} ms")
    for key in UNLOADED_FIGURES:
        report(f"{key} = {figures[key]:.6g}")
    report(f"cpu_s = {runner.cpu:.1f}")
    return figures


def standalone_netlist(cell, folder, kit="sky130", extracted=REPO / "build" / "extracted"):
    """The block and bf_fbr in one file, as signoff hands them to the bench. SG13G2 extractions
    lie in a folder of their own."""
    extracted = Path(extracted) / ("" if kit == "sky130" else kit)
    paths = [extracted / f"{cell}.spice", extracted / f"{RECTIFIER}.spice"]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"netlist {path} is missing")
    Path(folder).mkdir(parents=True, exist_ok=True)
    combined = Path(folder) / "extracted.spice"
    combined.write_text("".join(path.read_text() for path in paths))
    return combined


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power bench on an extracted bigflip instance.")
    parser.add_argument("--cell", default="bigflip_sky130_n4", help="instance name")
    parser.add_argument("--unloaded", action="store_true", help="the run with an unloaded storage capacitor")
    parser.add_argument("--corner", default="tt", help="corner of the limits file outside signoff")
    parser.add_argument("--temp", type=float, help="temperature outside signoff")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    parser.add_argument("--out", type=Path, help="run folder outside signoff")
    arguments = parser.parse_args(argv)
    name = "unloaded" if arguments.unloaded else "power"
    try:
        instance = load_instance(arguments.cell)
        setting = ngspice_run.from_signoff()
        if setting is None:
            out = arguments.out or REPO / "build" / "benches" / f"{name}_{arguments.cell}_{arguments.corner}"
            netlist = standalone_netlist(arguments.cell, out.parent / f"{out.name}_netlist", instance.kit)
            setting = ngspice_run.standalone(arguments.limits, arguments.corner, netlist, out,
                                             ngspice_run.pdk_root(), arguments.temp, kit=instance.kit)
        (run_unloaded if arguments.unloaded else run)(instance, setting)
    except BenchError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
