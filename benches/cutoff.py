#!/usr/bin/env python3
"""Cut-off comparator bench: how closely the fall of CUT follows the source current's zero
crossing, and what the comparator draws from its supplies.

piezo_180p drives bf_fbr with V_REC held by an ideal source, and one bf_cutoff watches VP. An
ideal bench switch stands for the flip a fixed delay after each crossing, so that VP conducts in
every other half period at any V_REC. One ngspice process runs one period at each of three V_REC
and one at V_REC,max without flips, where VP comes close to conduction and CUT must stay low.
"""

import argparse
import json
import math
import os
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flip  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "cutoff.sp"
LIMITS_FILE = REPO / "signoff" / "bigflip_cutoff_sky130.limits.toml"
CASE_FILE = REPO / "tests" / "cases" / "piezo_180p.toml"
KIT_FILE = REPO / "kits" / "sky130.toml"
# The flip's efficiency is the signed-off N = 4 instance's.
SIZING_FILE = REPO / "build" / "bigflip_sky130_n4" / "sizing.json"
EXTRACTED = REPO / "build" / "extracted"

COMPARATOR = "bf_cutoff"
COMPARATOR_PORTS = ["T", "VREC", "CUT", "VDD_HV", "VDD_LV", "VSS"]
RECTIFIER = "bf_fbr"
RECTIFIER_PORTS = ["VP", "VN", "VREC", "VSS"]

LOWEST_VREC_V = 1.0

# flip timing
# The flip comes 1 ms after each crossing, far past the 150 us limit, so that a late CUT falls
# by itself and is measured. A flip at the crossing would pull VP down there and make a late
# comparator look punctual; one at VREC itself falls about 0.7 ms late.
FLIP_DELAY_S = 1.0e-3
FLIP_WINDOW_S = 20.0e-6
# The bench switches are conductances that ramp over EDGE_S, since an abrupt switch across a
# terminal stopped ngspice with "timestep too small" at the flip.
EDGE_S = 1.0e-6
SWITCH_OHM = 10.0e3

# steps and bound
TSTEP_S = 10.0e-9
TMAX_S = 5.0e-6
# four times the 1431 points of the longest run with the replica stand-in at any corner
ACCEPTED_POINTS = 5724

# VP has conducted when its half period put more than this share of the source's half-period
# charge 2 Cp Voc into VREC. With flips it puts in 500 pC or more (70 %). Without flips at
# V_REC,max it settles at 9 pC a period at 85 C (1.3 %), through the soft knee of its diode.
CONDUCTION_SHARE = 0.1

COLUMNS = ["v(vp)", "v(cut)", "i(vrec)", "i(vhv)", "i(vlv)"]
RUN_COUNT = 4
FIGURES = ["t_err_us", "p_nw"]


@dataclass(frozen=True)
class Fixture:
    c_p: float
    frequency: float
    voc: float
    eta_f: float
    v_d: float
    v_rec_max: float

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def current(self):
        return 2.0 * math.pi * self.frequency * self.c_p * self.voc

    @property
    def half_charge(self):
        return 2.0 * self.c_p * self.voc

    @property
    def grid(self):
        return (LOWEST_VREC_V, (LOWEST_VREC_V + self.v_rec_max) / 2, self.v_rec_max)


@dataclass(frozen=True)
class Run:
    index: int
    v_rec: float
    flips: bool
    v_set: float
    phase_deg: float


def read_toml(path, what):
    if not Path(path).is_file():
        raise BenchError(f"{what} {path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path} is not valid TOML: {error}") from None


def load_fixture(case_file=CASE_FILE, kit_file=KIT_FILE, sizing_file=SIZING_FILE):
    """The source, the flip and V_REC,max, from the case, the kit and the instance's sizing."""
    case = read_toml(case_file, "case file")
    kit = read_toml(kit_file, "kit file")
    if not Path(sizing_file).is_file():
        raise BenchError(f"{sizing_file} is missing; run make bigflip_sky130_n4")
    try:
        sizing = json.loads(Path(sizing_file).read_text())
        if case["model"] != "piezo":
            raise BenchError(f"{case_file}: the cut-off bench takes a piezoelectric case, not {case['model']}")
        fixture = Fixture(ngspice_run.number(case["capacitance_pf"], "capacitance_pf") * 1e-12,
                          ngspice_run.number(case["frequency_hz"], "frequency_hz"),
                          ngspice_run.number(case["voc_v"], "voc_v"),
                          ngspice_run.number(sizing["eta_f"], "eta_f"),
                          ngspice_run.number(kit["limits"]["diode_drop_typ_v"], "diode_drop_typ_v"),
                          ngspice_run.number(kit["limits"]["vrec_max_v"], "vrec_max_v"))
    except (AttributeError, KeyError, TypeError) as error:
        raise BenchError(f"{case_file}, {kit_file} or {sizing_file}: no {error}") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{sizing_file} is not valid JSON: {error}") from None
    if min(fixture.c_p, fixture.frequency, fixture.voc) <= 0 or not 0 < fixture.eta_f < 1:
        raise BenchError("the case needs a positive Cp, f and Voc and the sizing an eta_f between 0 and 1")
    if not LOWEST_VREC_V < fixture.v_rec_max < 2 * fixture.voc:
        raise BenchError(f"V_REC,max {fixture.v_rec_max:g} V lies outside {LOWEST_VREC_V:g} V to 2 Voc")
    return fixture


# runs

def runs(fixture, delay=FLIP_DELAY_S):
    """The three flipped runs, each starting just after the flip that sets VP, and the run without
    flips."""
    phase = 360.0 * fixture.frequency * delay
    planned = [Run(index, v_rec, True, fixture.eta_f * (v_rec + fixture.v_d), phase)
               for index, v_rec in enumerate(fixture.grid, 1)]
    # Without flips the run starts at the crossing where VP is lowest, at the level where VP's two
    # equal junctions share the source's swing over V_REC,max. That is where this fixture settles:
    # at 85 C the first period comes within 5 mV of the steady state.
    start = -(2.0 * fixture.voc - fixture.v_rec_max) / 2
    planned.append(Run(len(planned) + 1, fixture.v_rec_max, False, start, 0.0))
    if len(planned) != RUN_COUNT:
        raise BenchError(f"{len(planned)} runs planned, and the deck holds {RUN_COUNT}")
    return planned


def zero_crossing(fixture, delay=FLIP_DELAY_S):
    """Run time of the crossing that ends VP's conduction half period."""
    return fixture.period / 2 - delay


def by_run(planned, field):
    """A parameter expression that takes each run's value of `field` from run_index."""
    values = [getattr(run, field) for run in planned]
    values = [float(value) for value in values]
    text = f"{values[-1]:.9g}"
    for run, value in reversed(list(zip(planned[:-1], values[:-1]))):
        text = f"run_index == {run.index} ? {value:.9g} : {text}"
    return "{" + text + "}"


def setup_text(fixture, planned, delay=FLIP_DELAY_S):
    lines = [f"* {len(planned)} runs of one period, flip {delay * 1e6:g} us after each crossing",
             f".param i_source={fixture.current:.9g} f_source={fixture.frequency:g} c_p={fixture.c_p:.6g}",
             f".param half={fixture.period / 2:.9g} window={FLIP_WINDOW_S:g} edge={EDGE_S:g} switch_ohm={SWITCH_OHM:g}",
             ".param run_index=1",
             f".param v_rec={by_run(planned, 'v_rec')}",
             f".param flips={by_run(planned, 'flips')}",
             f".param v_set={by_run(planned, 'v_set')}",
             f".param phase={by_run(planned, 'phase_deg')}",
             f".tran {TSTEP_S:g} {fixture.period:.9g} 0 {TMAX_S:g}"]
    return "\n".join(lines) + "\n"


def check_ports(netlist):
    for cell, expected in ((COMPARATOR, COMPARATOR_PORTS), (RECTIFIER, RECTIFIER_PORTS)):
        ports = ngspice_run.subckt_ports(netlist, cell)
        if [port.upper() for port in ports] != expected:
            raise BenchError(f"{cell} has ports {' '.join(ports)}, expected {' '.join(expected)}")


def simulate(fixture, setting, delay=FLIP_DELAY_S, points=ACCEPTED_POINTS, deck=None):
    """Runs the deck (the bench's, unless a study gives another) once in the setting's folder;
    returns the runs, their columns, CPU seconds and the count of diodes given rs_int = 0."""
    ngspice_run.prepare(setting.folder, setting.startup("sky130"))
    diodes = ngspice_run.copy_netlist(setting.netlist, setting.folder / "cells.spice")
    check_ports(setting.folder / "cells.spice")
    if setting.header.resolve() != (setting.folder / "header.spice").resolve():
        shutil.copyfile(setting.header, setting.folder / "header.spice")
    planned = runs(fixture, delay)
    (setting.folder / "cutoff_setup.spice").write_text(setup_text(fixture, planned, delay))
    copy = setting.folder / "cutoff.sp"
    shutil.copyfile(deck or DECK, copy)
    for run in planned:
        (setting.folder / f"cutoff_{run.index}.dat").unlink(missing_ok=True)

    try:
        _, cpu, _ = ngspice_run.run(copy, points)
    except ngspice_run.NgspiceError as error:
        raise BenchError(str(error)) from None
    results = [read_run(setting.folder / f"cutoff_{run.index}.dat", fixture.period) for run in planned]
    return planned, results, cpu, diodes


def read_run(path, stop):
    columns = ngspice_run.read_columns(path, COLUMNS)
    if abs(columns[0][-1] - stop) > 1e-6 * stop:
        raise BenchError(f"{path}: the run ends at {columns[0][-1]:.9g} s, not {stop:.9g} s")
    # wrdata prints nine digits, so the last time point may read a hair short of the stop
    columns[0][-1] = stop
    return dict(zip(["time"] + COLUMNS, columns))


# waveform arithmetic

def crossings(time, values, level, start, stop):
    """Where `values` passes `level` inside the window: (time, +1) rising and (time, -1) falling,
    each interpolated between the points either side."""
    points = [(start, flip.value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, flip.value_at(time, values, stop)))
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 > level) != (v1 > level):
            found.append((t0 + (t1 - t0) * (level - v0) / (v1 - v0), 1 if v1 > level else -1))
    return found


def conducted(charge, fixture):
    return charge > CONDUCTION_SHARE * fixture.half_charge


def judge_half(time, cut, level, start, stop, conducting, what):
    """The time CUT falls in a half period in which VP conducted, where it must start low, rise
    once and fall once; None in a half period without conduction, where it must stay low."""
    edges = crossings(time, cut, level, start, stop)
    starts_high = flip.value_at(time, cut, start) > level
    if not conducting:
        if starts_high or edges:
            raise BenchError(f"CUT rises {what}, without conduction")
        return None
    falls = [t for t, direction in edges if direction < 0]
    if len(falls) != 1:
        raise BenchError(f"CUT falls {len(falls)} times {what}, in which VP conducted, not once")
    if starts_high:
        raise BenchError(f"CUT is high before VP conducts {what}")
    if [direction for _, direction in edges] != [1, -1]:
        raise BenchError(f"CUT rises again after its fall {what}")
    return falls[0]


def worst_error(errors):
    """V_REC and size of the largest timing error, early or late, from {V_REC: signed error}."""
    if not errors:
        raise BenchError("no timing error to take the worst of")
    v_rec = max(errors, key=lambda key: abs(errors[key]))
    return v_rec, abs(errors[v_rec])


def largest_power(powers):
    if not powers:
        raise BenchError("no supply power to take the largest of")
    v_rec = max(powers, key=powers.get)
    return v_rec, powers[v_rec]


def supply_power(data, setting, start, stop):
    """Mean power drawn from VDD_HV and VDD_LV together over the window."""
    energy = (setting.vdd_hv * flip.integral(data["time"], data["i(vhv)"], start, stop)
              + setting.vdd_lv * flip.integral(data["time"], data["i(vlv)"], start, stop))
    return -energy / (stop - start)


def flipped(data, fixture, setting, delay=FLIP_DELAY_S):
    """One flipped run: VP's charge, CUT's fall and its error, and the supply power."""
    time, cut = data["time"], data["v(cut)"]
    level = setting.vdd_lv / 2
    half = fixture.period / 2
    charge = flip.integral(time, data["i(vrec)"], 0.0, half)
    if not conducted(charge, fixture):
        raise BenchError(f"VP put only {charge * 1e12:.2f} pC into VREC in its half period, so the fixture "
                         "did not make it conduct")
    fall = judge_half(time, cut, level, 0.0, half, True, "in VP's half period")
    judge_half(time, cut, level, half, fixture.period, False, "while VP is held at VSS")
    return {"charge": charge, "fall": fall, "error": fall - zero_crossing(fixture, delay),
            "power": supply_power(data, setting, 0.0, fixture.period)}


def rises(time, cut, level, start, stop):
    """How often CUT goes high in a window, counting a start above the level as one."""
    edges = crossings(time, cut, level, start, stop)
    return sum(1 for _, direction in edges if direction > 0) + (flip.value_at(time, cut, start) > level)


def without_flips(data, fixture, setting):
    """The run without flips: VP must not conduct, and every rise of CUT is counted, for the row
    that holds it to none."""
    time, cut = data["time"], data["v(cut)"]
    charge = flip.integral(time, data["i(vrec)"], 0.0, fixture.period)
    if conducted(charge, fixture):
        raise BenchError(f"VP put {charge * 1e12:.1f} pC into VREC without flips, so it conducts there")
    closest = max(vp - fixture.v_rec_max for vp in data["v(vp)"])
    return {"charge": charge, "closest": closest, "rises": rises(time, cut, setting.vdd_lv / 2, 0.0, fixture.period),
            "power": supply_power(data, setting, 0.0, fixture.period)}


def label(v_rec):
    return f"{v_rec:.2f}".replace(".", "v")


def evaluate(planned, results, fixture, setting, delay=FLIP_DELAY_S):
    """Every run judged, and the figures."""
    measured = {}
    for run, data in zip(planned, results):
        if run.flips:
            measured[run.v_rec] = flipped(data, fixture, setting, delay)
        else:
            idle = without_flips(data, fixture, setting)
    worst_vrec, t_err = worst_error({v_rec: point["error"] for v_rec, point in measured.items()})
    power_vrec, p_max = largest_power({v_rec: point["power"] for v_rec, point in measured.items()})
    figures = {"t_err_us": t_err * 1e6, "p_nw": p_max * 1e9}
    for v_rec, point in measured.items():
        figures[f"t_err_signed_us_{label(v_rec)}"] = point["error"] * 1e6
        figures[f"p_nw_{label(v_rec)}"] = point["power"] * 1e9
        figures[f"charge_pc_{label(v_rec)}"] = point["charge"] * 1e12
    figures["noflip_vp_minus_vrec_mv"] = idle["closest"] * 1e3
    figures["noflip_charge_pc"] = idle["charge"] * 1e12
    figures["noflip_cut_rises"] = idle["rises"]
    return figures, measured, idle, worst_vrec, power_vrec


def run(fixture, setting, report=print, seed=None):
    planned, results, cpu, diodes = simulate(fixture, setting)
    figures, measured, idle, worst_vrec, power_vrec = evaluate(planned, results, fixture, setting)

    report(f"cut-off bench: {COMPARATOR} on VP at {setting.corner}, {setting.temp:g} C"
           + ("" if seed is None else f", sample seed {seed}")
           + f", rs_int set to 0 on {diodes} diode_pw2nd_05v5 instances, ngspice {cpu:.1f} s of CPU")
    report(f"flip {FLIP_DELAY_S * 1e6:g} us after each crossing to eta_F {fixture.eta_f:.4f} of V_REC plus "
           f"{fixture.v_d:g} V, conduction above {CONDUCTION_SHARE * fixture.half_charge * 1e12:.0f} pC")
    report("V_REC (V), charge into VREC (pC), CUT falls (ms), crossing (ms), supplies (nW)")
    for v_rec, point in measured.items():
        report(f"  {v_rec:.2f} {point['charge'] * 1e12:8.2f} {point['fall'] * 1e3:.4f} "
               f"{zero_crossing(fixture) * 1e3:.4f} {point['power'] * 1e9:.3f}")
    report(f"worst timing at V_REC {worst_vrec:g} V, largest supply power at V_REC {power_vrec:g} V")
    report(f"without flips at {fixture.v_rec_max:g} V: VP at most {idle['closest'] * 1e3:.1f} mV over VREC, "
           f"{idle['charge'] * 1e12:.2f} pC into VREC, CUT rose {idle['rises']} times")
    for name, value in figures.items():
        report(f"{name} = {value:.6g}")
    report(f"cpu_s = {cpu:.1f}")

    record = {"corner": setting.corner, "temp": setting.temp, "seed": seed, "cpu_s": cpu,
              "flip_delay_s": FLIP_DELAY_S, "zero_crossing_s": zero_crossing(fixture),
              "runs": [{"vrec_v": v_rec, "charge_pc": point["charge"] * 1e12, "fall_s": point["fall"],
                        "error_us": point["error"] * 1e6, "power_nw": point["power"] * 1e9}
                       for v_rec, point in measured.items()],
              "noflip": {"vrec_v": fixture.v_rec_max, "closest_mv": idle["closest"] * 1e3,
                         "charge_pc": idle["charge"] * 1e12, "power_nw": idle["power"] * 1e9},
              "figures": figures}
    (setting.folder / "cutoff.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def standalone_netlist(netlists, folder):
    """The given netlists in one file, as signoff hands the extracted cells to the bench."""
    paths = [Path(path) for path in netlists] or [EXTRACTED / f"{COMPARATOR}.spice", EXTRACTED / f"{RECTIFIER}.spice"]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"netlist {path} is missing")
    Path(folder).mkdir(parents=True, exist_ok=True)
    combined = Path(folder) / "netlist.spice"
    combined.write_text("".join(path.read_text().rstrip("\n") + "\n" for path in paths))
    return combined


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cut-off comparator bench on bf_cutoff and bf_fbr.")
    parser.add_argument("--netlist", type=Path, action="append", default=[],
                        help="netlist holding bf_cutoff and bf_fbr outside signoff; may be given more than once")
    parser.add_argument("--corner", default="tt", help="corner of the limits file outside signoff")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    parser.add_argument("--out", type=Path, help="run folder outside signoff")
    arguments = parser.parse_args(argv)
    try:
        fixture = load_fixture()
        setting = ngspice_run.from_signoff()
        seed = os.environ.get("SIGNOFF_SEED") if setting is not None else None
        if setting is None:
            out = arguments.out or REPO / "build" / "benches" / f"cutoff_{arguments.corner}"
            netlist = standalone_netlist(arguments.netlist, out)
            setting = ngspice_run.standalone(arguments.limits, arguments.corner, netlist, out, ngspice_run.pdk_root())
        run(fixture, setting, seed=seed)
    except BenchError as error:
        print(f"cutoff: error: {error}", file=sys.stderr)
        return 1
    except (OSError, ValueError, KeyError) as error:
        print(f"cutoff: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
