#!/usr/bin/env python3
"""SKY130 cut-off comparator: which threshold lets CUT fall at the source current's zero crossing.

We run the cut-off bench's fixture and flip (benches/cutoff.py) with the schematic bf_fbr at the
four locked corners and read how high VP stands above VREC at the crossing. Ideal comparators
then compare three ways to sense the end of conduction: a replica of the rectifier's junction at
a small current density, an active diode with a pass switch, and a diode-connected 5 V NMOS as
the replica. DC sweeps then show how a drawn replica junction drifts from the rectifier's with
its shape, and the script also checks the charge lost by a flip placed away from the crossing.

Run with python3 docs/studies/cutoff_sky130.py after make leaves-sky130 and make
bigflip_sky130_n4 (PDK_ROOT set, ngspice on PATH). Every figure of cutoff_sky130.md is printed as
a "name = value" line and written to tests/cases/cutoff/study_sky130.json.
"""

import argparse
import json
import math
import shutil
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))
import cutoff  # noqa: E402
import flip  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

RECTIFIER = REPO / "build" / "cells" / "sky130" / "bf_fbr.spice"
STAND_INS = REPO / "tests" / "cases" / "cutoff"
RESULT = STAND_INS / "study_sky130.json"
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"

# the architecture's probe
PROBE_THRESHOLD_V = 0.1

# replica densities, as the current of one rectifier junction at the same density
REPLICA_NA = (5.0, 10.0, 20.0, 25.0, 30.0, 35.0, 40.0, 45.0, 50.0, 60.0, 70.0, 100.0, 200.0)
# The chosen replica is the rectifier's junction scaled down this many times, so that its bias
# is small beside the comparator's tail.
REPLICA_SCALE = 50

# offsets for the sensitivity, each way, and the search for the offset each scheme tolerates
OFFSET_V = 3.0e-3
WINDOW_STEP_V = 0.5e-3
WIDEST_WINDOW_V = 60.0e-3
# periods of the run without flips that finds its steady state
STEADY_PERIODS = 3

# active diode: pass switch, and the turn-on level that keeps it open without flips
PASS_OHM = 100.0e3
TURN_ON_V = 0.3
# The pass PMOS is sized at the lowest V_REC, where its gate on VSS sees the least drive, and at
# the slowest corner, 30 mV across it.
PASS_L_UM = 0.5
PASS_DROP_V = 0.03
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"

# drawn replicas: squares of these sides, each biased to match the rectifier's junction at tt at
# the current it carries at the crossing
DRAWN_SIDES_UM = (1.0, 2.0, 5.0, 10.0)
DRAWN_MATCH_NA = 35.0
# the cell's replica bias, at which the rectifier's own junction is read when hot
CELL_BIAS_NA = 0.6

# diode-connected NMOS, body on its source in an isolated p-well, calibrated at tt
NMOS_W_UM = 1.0
NMOS_L_UM = 4.0

# Estimates of the supply, not simulated: a comparator tail of 1 nA from VDD_HV serves each
# scheme, whose own bias comes on top.
TAIL_A = 1.0e-9

# loss check: the flip this far from the crossing, at tt and the middle V_REC
LOSS_DELAY_S = 300.0e-6
# the terminal's fall after the crossing, read at these times
FALL_TIMES_S = (250.0e-6, 500.0e-6, 750.0e-6)

SWEEP_DECK = """cut-off study: kit junctions and diode-connected NMOS
.include header.spice
Vdiode anode 0 0
Xdiode anode 0 {diode} area={area:g} perim={perimeter:g} rs_int=0
Vgate gate 0 0
Xnmos gate gate 0 0 {nmos} w={w:g} l={l:g}
Vsource source 0 {low:g}
Vdrop source drain {drop:g}
Xpass drain 0 source source {pmos} w=1 l={pass_l:g}
Vdrawn drawn 0 0
{drawn}
.control
stop after $accepted_points
set wr_singlescale
set wr_vecnames
set numdgt=9
dc vdiode 0.1 0.8 0.5m
wrdata junction.dat i(vdiode)
reset
stop after $accepted_points
dc vgate 0.1 0.8 0.5m
wrdata nmos.dat i(vgate)
reset
stop after $accepted_points
dc vsource {low:g} {high:g} {step:g}
wrdata pass.dat i(vdrop)
reset
stop after $accepted_points
dc vdrawn 0.05 0.8 0.5m
wrdata drawn.dat {drawn_columns}
.endc
.end
"""
# 1401 points in the junction and NMOS sweeps, 1501 in the drawn one, which reaches down to the
# rectifier's junction at the cell's bias when hot
SWEEP_POINTS = 2000

# A charge-sharing flip: the flip at half a period sets the new terminal to eta_F times the
# V_PT it found, where the bench's flip sets it to eta_F (V_REC + V_D) whatever came before.
SHARING_SET = """Bpt pt 0 V = v(vp) - v(vn)
Bsample held pt I = (v(sample) / {switch_ohm} + 1e-13) * v(held, pt)
Vsample sample 0 pwl(0 1 {half} 1 {half + edge} 0)
Chold held 0 1n
Bset set 0 V = time < {half} ? {v_set} : {eta_f} * v(held)"""


def corners(limits_file=cutoff.LIMITS_FILE):
    limits = cutoff.read_toml(limits_file, "limits file")
    found = limits.get("corner", [])
    if len(found) < 4:
        raise BenchError(f"{limits_file} names {len(found)} corners, expected the four locked ones")
    return found


def rectifier_junction(kit_file=cutoff.KIT_FILE):
    """Area (um2) and perimeter (um) of one upper rectifier diode, from the kit file."""
    kit = cutoff.read_toml(kit_file, "kit file")
    try:
        side = ngspice_run.number(kit["rectifier"]["upper_diode_side_um"], "upper_diode_side_um")
    except KeyError as error:
        raise BenchError(f"{kit_file}: no {error}") from None
    return side * side, 4 * side


# simulations

def bench(fixture, corner, folder, stand_in, delay=cutoff.FLIP_DELAY_S, deck=None):
    """The bench's four runs at one corner with one stand-in; returns the runs and their columns."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = cutoff.standalone_netlist([stand_in, RECTIFIER], folder)
    setting = ngspice_run.at_corner(corner, netlist, folder, ngspice_run.pdk_root())
    planned, results, cpu, _ = cutoff.simulate(fixture, setting, delay, deck=deck)
    return setting, planned, results, cpu


def drawn_junctions(junction):
    """Area (um2) and perimeter (um) of the rectifier's junction, of the stand-in scaled down from
    it and of each drawn square."""
    shapes = {"rectifier": junction, "stand_in": (junction[0] / REPLICA_SCALE, junction[1] / REPLICA_SCALE)}
    shapes.update({f"{side:g}": (side * side, 4 * side) for side in DRAWN_SIDES_UM})
    return shapes


def sweeps(corner, folder, junction, v_recs):
    """Current against voltage of the rectifier's junction, of the drawn junctions and of the NMOS
    at one corner, and the resistance of a 1 um pass PMOS with its gate on VSS at the lowest and
    highest V_REC."""
    folder.mkdir(parents=True, exist_ok=True)
    ngspice_run.at_corner(corner, RECTIFIER, folder, ngspice_run.pdk_root())
    shapes = drawn_junctions(junction)
    instances = "\n".join(f"Vdrawn{index} drawn drawn{index} 0\n"
                           f"Xdrawn{index} drawn{index} 0 {DIODE} area={area:g} perim={perimeter:g} rs_int=0"
                           for index, (area, perimeter) in enumerate(shapes.values()))
    columns = [f"i(vdrawn{index})" for index in range(len(shapes))]
    deck = folder / "sweep.sp"
    deck.write_text(SWEEP_DECK.format(diode=DIODE, area=junction[0], perimeter=junction[1], nmos=NMOS,
                                      w=NMOS_W_UM, l=NMOS_L_UM, pmos=PMOS, pass_l=PASS_L_UM, drop=PASS_DROP_V,
                                      low=v_recs[0] + PASS_DROP_V, high=v_recs[-1] + PASS_DROP_V,
                                      step=v_recs[-1] - v_recs[0], drawn=instances,
                                      drawn_columns=" ".join(columns)))
    try:
        _, cpu, _ = ngspice_run.run(deck, SWEEP_POINTS)
    except ngspice_run.NgspiceError as error:
        raise BenchError(str(error)) from None
    curves = {}
    for name in ("junction", "nmos"):
        voltage, current = ngspice_run.read_columns(folder / f"{name}.dat", [f"i(v{'diode' if name == 'junction' else 'gate'})"])
        curves[name] = [(v, -i) for v, i in zip(voltage, current)]
    _, current = ngspice_run.read_columns(folder / "pass.dat", ["i(vdrop)"])
    if len(current) != 2 or not max(current) < 0:
        raise BenchError(f"the pass PMOS at {corner['name']} carries {current} A")
    curves["pass_ohm_um"] = {f"{v:g}": PASS_DROP_V / -i for v, i in zip((v_recs[0], v_recs[-1]), current)}
    voltage, *currents = ngspice_run.read_columns(folder / "drawn.dat", columns)
    curves["drawn"] = {name: list(zip(voltage, current)) for name, current in zip(shapes, currents)}
    return curves, cpu


def voltage_at(curve, current):
    """The voltage at which a rising current curve passes `current`, interpolated in log current."""
    for (v0, i0), (v1, i1) in zip(curve, curve[1:]):
        if 0 < i0 <= current <= i1:
            return v0 + (v1 - v0) * math.log(current / i0) / math.log(i1 / i0)
    raise BenchError(f"{current:.3g} A lies outside the swept curve")


def current_at(curve, voltage):
    for (v0, i0), (v1, i1) in zip(curve, curve[1:]):
        if v0 <= voltage <= v1 and i0 > 0 and i1 > 0:
            return i0 * math.exp(math.log(i1 / i0) * (voltage - v0) / (v1 - v0))
    raise BenchError(f"{voltage:.3f} V lies outside the swept curve")


# waveform arithmetic

def height(data, v_rec):
    return [vp - v_rec for vp in data["v(vp)"]]


def threshold_fall(time, above, level, stop):
    """When VP's height falls through `level` after first passing it, in VP's half period: the
    time, or None when it never passes it (too high) or falls only with the flip (too low)."""
    edges = cutoff.crossings(time, above, level, 0.0, stop)
    rises = [t for t, direction in edges if direction > 0]
    if not rises:
        return None, "never rises"
    falls = [t for t, direction in edges if direction < 0 and t > rises[0]]
    if not falls:
        return None, "falls only with the flip"
    return falls[0], None


def signed_errors(waves, levels, fixture):
    """Signed error of a threshold at each V_REC; `levels` maps V_REC to the threshold height."""
    errors = {}
    crossing = cutoff.zero_crossing(fixture)
    for v_rec, (time, above) in waves.items():
        fall, why = threshold_fall(time, above, levels[v_rec], fixture.period / 2)
        errors[v_rec] = (fall - crossing) if fall is not None else why
    return errors


def spread(errors):
    """Earliest and latest signed error in us, or the reason a threshold does not work."""
    reasons = [value for value in errors.values() if isinstance(value, str)]
    if reasons:
        return reasons[0]
    values = [value * 1e6 for value in errors.values()]
    return [min(values), max(values)]


def sensitivity(waves, levels, fixture):
    """us per mV of input offset, from thresholds OFFSET_V either side, the largest over V_REC."""
    worst = 0.0
    for v_rec in waves:
        up = signed_errors({v_rec: waves[v_rec]}, {v_rec: levels[v_rec] + OFFSET_V}, fixture)[v_rec]
        down = signed_errors({v_rec: waves[v_rec]}, {v_rec: levels[v_rec] - OFFSET_V}, fixture)[v_rec]
        if isinstance(up, str) or isinstance(down, str):
            raise BenchError(f"an offset of {OFFSET_V * 1e3:g} mV moves the fall out of VP's half period")
        worst = max(worst, abs(down - up) * 1e6 / (2 * OFFSET_V * 1e3))
    return worst


def delivered(data, start, stop):
    return flip.integral(data["time"], data["i(vrec)"], start, stop)


# the study

def steady_closest(fixture, setting, folder):
    """VP's closest approach to VREC without flips in the last of STEADY_PERIODS periods, rerun
    from the bench's folder with a longer run."""
    setup = folder / "cutoff_setup.spice"
    lines = setup.read_text().splitlines()
    tran = [index for index, line in enumerate(lines) if line.startswith(".tran ")]
    if len(tran) != 1:
        raise BenchError(f"{setup} holds {len(tran)} .tran lines, expected one")
    words = lines[tran[0]].split()
    words[2] = f"{STEADY_PERIODS * fixture.period:.9g}"
    lines[tran[0]] = " ".join(words)
    setup.write_text("\n".join(lines) + "\n")
    try:
        _, cpu, _ = ngspice_run.run(folder / "cutoff.sp", cutoff.ACCEPTED_POINTS * STEADY_PERIODS)
    except ngspice_run.NgspiceError as error:
        raise BenchError(str(error)) from None
    data = cutoff.read_run(folder / f"cutoff_{cutoff.RUN_COUNT}.dat", STEADY_PERIODS * fixture.period)
    start = (STEADY_PERIODS - 1) * fixture.period
    closest = max(vp - fixture.v_rec_max for t, vp in zip(data["time"], data["v(vp)"]) if t >= start)
    return closest, cpu


def offset_window(waves_by_corner, levels, closest, fixture, limit):
    """The largest offset d, either way, at which every fall stays within `limit` of the crossing
    and a threshold lowered by d still clears VP's closest approach without flips."""
    window = 0.0
    while window + WINDOW_STEP_V <= WIDEST_WINDOW_V:
        trial = window + WINDOW_STEP_V
        for name, waves in waves_by_corner.items():
            if levels[name] - trial <= closest[name]:
                return window
            for sign in (1, -1):
                errors = signed_errors(waves, {v: levels[name] + sign * trial for v in waves}, fixture)
                if any(isinstance(e, str) or abs(e) > limit for e in errors.values()):
                    return window
        window = trial
    return window


def study(folder, fixture, report):
    junction = rectifier_junction()
    limit = next(row["max"] for row in cutoff.read_toml(cutoff.LIMITS_FILE, "limits file")["spec"]
                 if row["figure"] == "cutoff.t_err_us") * 1e-6
    result = {"limit_us": limit * 1e6, "corners": {}, "replica": {}, "active": {}, "nmos": {}, "loss": {},
              "cpu_s": 0.0}
    waves_by_corner, curves_by_corner, closest = {}, {}, {}
    crossing = cutoff.zero_crossing(fixture)
    for corner in corners():
        name = corner["name"]
        curves, cpu = sweeps(corner, folder / f"sweep_{name}", junction, fixture.grid)
        result["cpu_s"] += cpu
        setting, planned, results, cpu = bench(fixture, corner, folder / f"replica_{name}",
                                               STAND_INS / "replica.spice")
        result["cpu_s"] += cpu
        bench_figures, *_ = cutoff.evaluate(planned, results, fixture, setting)
        waves = {run.v_rec: (data["time"], height(data, run.v_rec))
                 for run, data in zip(planned, results) if run.flips}
        first = max(height(next(data for run, data in zip(planned, results) if not run.flips), fixture.v_rec_max))
        steady, cpu = steady_closest(fixture, setting, folder / f"replica_{name}")
        result["cpu_s"] += cpu
        waves_by_corner[name], curves_by_corner[name] = waves, curves
        closest[name] = max(first, steady)
        heights = {v_rec: flip.value_at(time, above, crossing) for v_rec, (time, above) in waves.items()}
        probe = signed_errors(waves, {v_rec: PROBE_THRESHOLD_V for v_rec in waves}, fixture)
        result["corners"][name] = {
            "temp": corner["temp"],
            "height_mv": {f"{v:g}": h * 1e3 for v, h in heights.items()},
            "probe_error_us": {f"{v:g}": e * 1e6 for v, e in probe.items()},
            "zero_error_na": {f"{v:g}": current_at(curves["junction"], h) * 1e9 for v, h in heights.items()},
            "noflip_first_mv": first * 1e3,
            "noflip_steady_mv": steady * 1e3,
            "noflip_steady_na": current_at(curves["junction"], steady) * 1e9,
            "standin_t_err_us": bench_figures["t_err_us"],
            "charge_pc": {f"{v:g}": bench_figures[f"charge_pc_{cutoff.label(v)}"] for v in fixture.grid},
            "pass_ohm_um": curves["pass_ohm_um"],
        }
        report(f"{name}: VP {min(heights.values()) * 1e3:.1f} to {max(heights.values()) * 1e3:.1f} mV over VREC "
               f"at the crossing, the +0.1 V probe {max(probe.values()) * 1e6:.0f} us late")

    # a replica junction over a range of densities
    for density in REPLICA_NA:
        levels = {name: voltage_at(curves["junction"], density * 1e-9) for name, curves in curves_by_corner.items()}
        row = {}
        for name, waves in waves_by_corner.items():
            errors = signed_errors(waves, {v: levels[name] for v in waves}, fixture)
            row[name] = {"level_mv": levels[name] * 1e3, "error_us": spread(errors),
                         "noflip_margin_mv": (levels[name] - closest[name]) * 1e3}
        row["offset_window_mv"] = offset_window(waves_by_corner, levels, closest, fixture, limit) * 1e3
        result["replica"][f"{density:g}"] = row
    chosen = max(REPLICA_NA, key=lambda density: result["replica"][f"{density:g}"]["offset_window_mv"])
    result["replica_chosen_na"] = chosen
    levels = {name: voltage_at(curves["junction"], chosen * 1e-9) for name, curves in curves_by_corner.items()}
    result["replica_sensitivity_us_per_mv"] = max(
        sensitivity(waves, {v: levels[name] for v in waves}, fixture) for name, waves in waves_by_corner.items())
    result["junction_slope_mv_per_decade"] = {
        name: (voltage_at(curves["junction"], chosen * 1e-8) - levels[name]) * 1e3
        for name, curves in curves_by_corner.items()}

    # drawn squares against the rectifier's junction
    result["drawn"] = drawn_drift(curves_by_corner, junction)
    report("drawn squares at 85 C: " + ", ".join(
        f"{side} um {square['drift_mv']['ss_hot']:+.1f} mV" for side, square in result["drawn"]["squares"].items()))

    # a diode-connected NMOS, calibrated at tt so that its fall meets the crossing at the middle V_REC
    tt_height = result["corners"]["tt"]["height_mv"][f"{fixture.grid[1]:g}"] * 1e-3
    bias = current_at(curves_by_corner["tt"]["nmos"], tt_height)
    levels = {name: voltage_at(curves["nmos"], bias) for name, curves in curves_by_corner.items()}
    result["nmos"]["bias_pa"] = bias * 1e12
    for name, waves in waves_by_corner.items():
        errors = signed_errors(waves, {v: levels[name] for v in waves}, fixture)
        needed = sum(result["corners"][name]["height_mv"].values()) / len(waves) * 1e-3
        result["nmos"][name] = {"level_mv": levels[name] * 1e3, "error_us": spread(errors),
                                "above_crossing_height_mv": (levels[name] - needed) * 1e3,
                                "noflip_margin_mv": (levels[name] - closest[name]) * 1e3,
                                "slope_mv_per_decade": (voltage_at(curves_by_corner[name]["nmos"], bias * 10)
                                                        - levels[name]) * 1e3}
    result["nmos"]["offset_window_mv"] = offset_window(waves_by_corner, levels, closest, fixture, limit) * 1e3

    # an active diode, its turn-off level at 0 and OFFSET_V either side
    for corner in corners():
        name = corner["name"]
        row = {}
        for offset in (-OFFSET_V, 0.0, OFFSET_V):
            key = f"{offset * 1e3:+g}"
            stand_in = folder / f"active_{name}_{key}.spice"
            stand_in.write_text((STAND_INS / "active_diode.spice").read_text()
                                .replace("turn_on=0.3 turn_off=0 ron=100k",
                                         f"turn_on={TURN_ON_V:g} turn_off={offset:g} ron={PASS_OHM:g}"))
            setting, planned, results, cpu = bench(fixture, corner, folder / f"active_{name}_{key}", stand_in)
            result["cpu_s"] += cpu
            _, measured, idle, *_ = cutoff.evaluate(planned, results, fixture, setting)
            row[key] = {"error_us": [min(p["error"] for p in measured.values()) * 1e6,
                                     max(p["error"] for p in measured.values()) * 1e6],
                        "charge_pc": {f"{v:g}": p["charge"] * 1e12 for v, p in measured.items()}}
        late = row[f"{-OFFSET_V * 1e3:+g}"]["error_us"][1]
        early = row[f"{OFFSET_V * 1e3:+g}"]["error_us"][0]
        row["sensitivity_us_per_mv"] = (late - early) / (2 * OFFSET_V * 1e3)
        nominal = row["+0"]["error_us"]
        row["offset_window_mv"] = min(limit * 1e6 - nominal[1], limit * 1e6 + nominal[0]) / row["sensitivity_us_per_mv"]
        result["active"][name] = row
    names = list(waves_by_corner)
    result["active"]["sensitivity_us_per_mv"] = max(result["active"][name]["sensitivity_us_per_mv"] for name in names)
    result["active"]["offset_window_mv"] = min(result["active"][name]["offset_window_mv"] for name in names)
    result["active"]["peak_drop_mv"] = fixture.current * PASS_OHM * 1e3
    # A pass PMOS that gives PASS_OHM at its weakest point gives less everywhere else, and the
    # comparator's offset then weighs more by the same ratio.
    width = max(max(result["corners"][name]["pass_ohm_um"].values()) for name in names) / PASS_OHM
    result["active"]["pass_width_um"] = width
    strongest = min(min(result["corners"][name]["pass_ohm_um"].values()) for name in names) / width
    result["active"]["pass_ohm_least"] = strongest
    result["active"]["sensitivity_at_least_us_per_mv"] = result["active"]["sensitivity_us_per_mv"] * PASS_OHM / strongest
    result["active"]["offset_window_at_least_mv"] = result["active"]["offset_window_mv"] * strongest / PASS_OHM

    result["loss"] = losses(fixture, folder, report)
    result["estimates"] = estimates(result, junction)
    return result


def drawn_drift(curves_by_corner, junction):
    """How far each drawn junction drifts from the rectifier's at every corner, with its bias set
    to give the rectifier's voltage at DRAWN_MATCH_NA at tt."""
    target = {name: voltage_at(curves["drawn"]["rectifier"], DRAWN_MATCH_NA * 1e-9)
              for name, curves in curves_by_corner.items()}
    result = {"match_na": DRAWN_MATCH_NA, "squares": {}}
    for shape, (area, perimeter) in drawn_junctions(junction).items():
        if shape == "rectifier":
            continue
        bias = current_at(curves_by_corner["tt"]["drawn"][shape], target["tt"])
        row = {"area_um2": area, "perim_um": perimeter, "bias_na": bias * 1e9,
               "drift_mv": {name: (voltage_at(curves["drawn"][shape], bias) - target[name]) * 1e3
                            for name, curves in curves_by_corner.items()}}
        if shape == "stand_in":
            result["stand_in"] = row
        else:
            result["squares"][shape] = row
    result["cell_bias_na"] = CELL_BIAS_NA
    result["rectifier_at_cell_bias_mv"] = {
        name: voltage_at(curves["drawn"]["rectifier"], CELL_BIAS_NA * 1e-9) * 1e3
        for name, curves in curves_by_corner.items()}
    return result


def losses(fixture, folder, report):
    """Charge delivered in VN's half period with the flip at the crossing and LOSS_DELAY_S either
    side, for the bench's flip and a charge-sharing one, against I w dt^2 / 2; and the terminal's
    fall after the crossing."""
    corner = next(corner for corner in corners() if corner["name"] == "tt")
    sharing = folder / "cutoff_sharing.sp"
    text = cutoff.DECK.read_text()
    if "Vset set 0 {v_set}\n" not in text:
        raise BenchError(f"{cutoff.DECK} has no line 'Vset set 0 {{v_set}}' to replace")
    sharing.write_text(text.replace("Vset set 0 {v_set}\n",
                                    SHARING_SET.replace("{eta_f}", f"{fixture.eta_f:.6g}") + "\n"))
    middle = fixture.grid[1]
    half = fixture.period / 2
    charges = {}
    for kind, deck in (("bench", None), ("sharing", sharing)):
        for delay in (-LOSS_DELAY_S, 0.0, LOSS_DELAY_S):
            _, planned, results, _ = bench(fixture, corner, folder / f"loss_{kind}_{delay * 1e6:+.0f}",
                                           STAND_INS / "replica.spice", delay, deck)
            data = next(data for run, data in zip(planned, results) if run.v_rec == middle)
            charges[(kind, delay)] = delivered(data, half, fixture.period)
    omega = 2 * math.pi * fixture.frequency
    q = fixture.current * omega * LOSS_DELAY_S ** 2 / 2
    loss = {"delay_us": LOSS_DELAY_S * 1e6, "q_formula_pc": q * 1e12,
            "q_formula_pct": q / fixture.half_charge * 100,
            "at_limit_pct": (omega * 150e-6) ** 2 / 4 * 100}
    for kind in ("bench", "sharing"):
        nominal = charges[(kind, 0.0)]
        loss[f"{kind}_nominal_pc"] = nominal * 1e12
        loss[f"{kind}_late_pc"] = (nominal - charges[(kind, LOSS_DELAY_S)]) * 1e12
        loss[f"{kind}_early_pc"] = (nominal - charges[(kind, -LOSS_DELAY_S)]) * 1e12

    crossing = cutoff.zero_crossing(fixture)
    _, planned, results, _ = bench(fixture, corner, folder / "fall_tt", STAND_INS / "replica.spice")
    data = next(data for run, data in zip(planned, results) if run.v_rec == middle)
    at_crossing = flip.value_at(data["time"], data["v(vp)"], crossing)
    rate = fixture.current * omega / (2 * fixture.c_p)
    loss["fall_rate_v_per_ms2"] = rate * 1e-6
    loss["fall"] = {f"{t * 1e6:g}": {"formula_mv": rate * t * t * 1e3,
                                     "simulated_mv": (at_crossing - flip.value_at(data["time"], data["v(vp)"],
                                                                                  crossing + t)) * 1e3}
                    for t in FALL_TIMES_S}
    report(f"loss at {LOSS_DELAY_S * 1e6:g} us: formula {q * 1e12:.2f} pC, bench flip late "
           f"{loss['bench_late_pc']:.2f} pC, charge-sharing flip late {loss['sharing_late_pc']:.2f} pC")
    return loss


def estimates(result, junction):
    """Supply and device area of each scheme's sensing element at the typical supply; estimates."""
    vdd = 5.0
    replica_bias = result["replica_chosen_na"] * 1e-9 / REPLICA_SCALE
    nmos_bias = result["nmos"]["bias_pa"] * 1e-12
    window = result["replica"][f"{result['replica_chosen_na']:g}"]["offset_window_mv"]
    return {
        "vdd_hv": vdd,
        "tail_na": TAIL_A * 1e9,
        "replica": {"bias_na": replica_bias * 1e9, "power_nw": (replica_bias + TAIL_A) * vdd * 1e9,
                    "area_um2": junction[0] / REPLICA_SCALE, "pair_area_relative": 1.0},
        "nmos": {"bias_na": nmos_bias * 1e9, "power_nw": (nmos_bias + TAIL_A) * vdd * 1e9,
                 "area_um2": NMOS_W_UM * NMOS_L_UM},
        "active": {"bias_na": 0.0, "power_nw": TAIL_A * vdd * 1e9,
                   "area_um2": result["active"]["pass_width_um"] * PASS_L_UM,
                   "pair_area_relative": (window / result["active"]["offset_window_mv"]) ** 2},
    }


def flat(prefix, value, out):
    """name = value lines of a nested result."""
    if isinstance(value, dict):
        for key, item in value.items():
            flat(f"{prefix}_{key}".replace(".", "p").replace("+", "plus").replace("-", "minus").strip("_"), item, out)
    elif isinstance(value, list):
        for index, item in enumerate(value):
            flat(f"{prefix}_{('early', 'late')[index] if len(value) == 2 else index}", item, out)
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        out.append((prefix, value))
    return out


def load_result(path=RESULT):
    """The committed result, refused when missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; run python3 docs/studies/cutoff_sky130.py")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not valid JSON: {error}") from None
    required = ("corners", "replica", "replica_chosen_na", "replica_sensitivity_us_per_mv", "drawn", "active",
                "nmos", "loss", "estimates")
    missing = [key for key in required if not isinstance(result, dict) or key not in result]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="The SKY130 cut-off comparator study.")
    parser.add_argument("--out", type=Path, default=RESULT, help="result file")
    parser.add_argument("--keep", type=Path, help="keep the run folders here")
    arguments = parser.parse_args(argv)
    try:
        if not RECTIFIER.is_file():
            raise BenchError(f"{RECTIFIER} is missing; run make leaves-sky130")
        fixture = cutoff.load_fixture()
        folder = Path(arguments.keep or tempfile.mkdtemp(prefix="cutoff_study_"))
        try:
            result = study(folder, fixture, lambda line: print(line))
        finally:
            if arguments.keep is None:
                shutil.rmtree(folder, ignore_errors=True)
        for name, value in flat("", result, []):
            print(f"{name} = {value:.6g}")
        arguments.out.write_text(json.dumps(result, indent=1) + "\n")
    except BenchError as error:
        print(f"cutoff study: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
