#!/usr/bin/env python3
"""Writes the Verilog-A model of a bigflip instance and its corner cards.

The model holds the block's flying capacitors with the extraction's plate parasitics, one
channel, two junctions and two supply terms per switch cell, and the rectifier's four diodes.
We characterise the extracted bf_switch and bf_fbr once per kit and card in one ngspice run of
benches/model/card.sp, fit the model's laws to the sweeps, add each instance's capacitances from
its extracted netlist, and write build/INST/INST.va and build/INST/INST.cards. A card is a locked
corner at its own temperature, or at the leak row's temperature where that differs.
"""

import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
DECK = Path(__file__).resolve().parent / "card.sp"
INSTANCES = {
    "bigflip_sky130_n4": "signoff/bigflip_sky130_n4.limits.toml",
    "bigflip_sky130_n8": "signoff/bigflip_sky130_n8.limits.toml",
    "bigflip_sg13g2_n4": "signoff/bigflip_sg13g2_n4.limits.toml",
}
EXTRACTED = {"sky130": REPO / "build" / "extracted", "sg13g2": REPO / "build" / "extracted" / "sg13g2"}
LEAK_ROW = "leak"

# sweeps
ACROSS_V = 0.01
CM_START_V = -0.5
CM_STEP_V = 0.05
LOW_START_V = -0.8
LOW_STOP_V = 0.0
LOW_STEP_V = 0.05
BOTH_START_V = -0.8
BOTH_STEP_V = 0.02
DIODE_STEP_V = 0.005
UPPER_SPAN_V = 1.2
LOWER_START_V = -1.0
TOP_MARGIN_V = 0.5
EDGE_RISE_S = 0.5e-6
EDGE_WIDTH_S = 1.0e-6
EDGE_STOP_S = 2.5e-6
EDGE_WINDOW_S = 0.25e-6
# three times the 2544 points of the edge run on the SG13G2 card at tt (make views)
ACCEPTED_POINTS = 7632

# closed channel: conductance table over the common-mode voltage
ON_STEP_V = 0.2

# open channel: log-current table over the lower pin's voltage and the voltage across
OPEN_LOW_V = tuple(round(-0.6 + 0.05 * k, 2) for k in range(13))
OPEN_ACROSS_V = (0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5)
# The table holds ln(I / (1 - exp(-Vds / OPEN_KNEE_V))), which stays finite as Vds goes to zero.
OPEN_KNEE_V = 0.025
OPEN_FLOOR_A = 1e-16
# Currents under this are leakage of other parts of the cell, not the channel's; the error report
# ignores them.
OPEN_REPORTED_A = 1e-10

# other fits
DIODE_FIT_A = (10e-9, 1e-6)
# Fits of the open switch stop this far under VDD_HV, where its PMOS drains start to forward-bias.
RAIL_MARGIN_V = 0.3
DRAIN_START_V = -0.8
DRAIN_STEP_V = 0.1
DRAIN_FLOOR_A = 1e-18
JUNCTION_FIT_A = (1e-9, 10e-6)
REVERSE_FROM_V = 0.3
# Pin currents under this are below what any bench reads; the error report scales by it there.
REVERSE_REPORTED_A = 1e-12
# The other pin sits this far above VSS while a junction is read, so that neither its own junction
# nor a large channel current draws on the substrate.
OTHER_PIN_V = (0.15, 0.35)
A_JUNCTION_V = 0.25
GATE_TAU_S = 2e-9
GATE_FLOOR_F = 1e-18
# Every pass terminal gets this conductance to VSS besides its fitted laws. With all switches
# open and the terminals above VSS a top plate otherwise has no DC path that the operating point
# can solve on SG13G2 at 27 C and below; at 4 V it adds 4 fA against tens of pA of leakage.
FLOOR_S = 1e-15

DIGITS = 6


# cards

def load_limits(path):
    with open(REPO / path, "rb") as handle:
        return tomllib.load(handle)


def cards(limits):
    """Card name and its corner: each corner at its own temperature, then at the leak row's."""
    leak_temps = []
    for row in limits.get("spec", []):
        if row.get("name") == LEAK_ROW:
            leak_temps = list(row.get("at", {}).get("temp", []))
    result = []
    for corner in limits.get("corner", []):
        result.append((corner["name"], corner, float(corner["temp"])))
        for temp in leak_temps:
            if float(temp) != float(corner["temp"]):
                result.append((f"{corner['name']}_{temp:g}c", corner, float(temp)))
    if not result:
        raise BenchError("the limits file names no corner")
    return result


def kit_of(limits):
    return {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}[limits["kit"]]


# characterisation run

def setup_text(limits_kit, corner, temp):
    v_rec_max = float(limits_kit["limits"]["vrec_max_v"])
    v_top = top_voltage(limits_kit)
    values = {
        "v_top": v_top, "v_rec": v_rec_max, "cm_start": CM_START_V, "cm_step": CM_STEP_V,
        "low_start": LOW_START_V, "low_stop": LOW_STOP_V, "low_step": LOW_STEP_V,
        "both_start": BOTH_START_V, "both_step": BOTH_STEP_V, "a_junction": A_JUNCTION_V,
        "diode_step": DIODE_STEP_V, "upper_stop": v_rec_max + UPPER_SPAN_V, "lower_start": LOWER_START_V,
        "edge_rise": EDGE_RISE_S, "edge_width": EDGE_WIDTH_S, "edge_stop": EDGE_STOP_S,
    }
    lines = [f"* card at {corner['name']}, {temp:g} C"]
    lines += [f".param {name}={value:.9g}" for name, value in values.items()]
    lines += [f".csparam {name}={value:.9g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def characterise(kit, name, corner, temp, out, kit_data):
    """One card's ngspice run; returns the raw sweeps and the run's CPU seconds."""
    folder = Path(out) / kit / name
    netlist = folder / "extracted.spice"
    folder.mkdir(parents=True, exist_ok=True)
    parts = [EXTRACTED[kit] / f"{cell}.spice" for cell in ("bf_switch", "bf_fbr")]
    for path in parts:
        if not path.is_file():
            raise BenchError(f"netlist {path} is missing")
    netlist.write_text("".join(path.read_text() for path in parts))
    setting = ngspice_run.at_corner(corner, netlist, folder, ngspice_run.pdk_root(), temp, kit=kit)
    ngspice_run.copy_netlist(setting.netlist, folder / "cells.spice")
    (folder / "card_setup.spice").write_text(setup_text(kit_data, corner, temp))
    deck = folder / "card.sp"
    deck.write_text(DECK.read_text())
    for stale in folder.glob("*.dat"):
        stale.unlink()
    try:
        text, cpu, _ = ngspice_run.run(deck, ACCEPTED_POINTS)
    except ngspice_run.NgspiceError as error:
        raise BenchError(str(error)) from None
    statics = ngspice_run.read_figures(text, ["i_hv_on", "i_lv_on", "i_hv_off", "i_lv_off"])
    data = {
        "static": statics,
        "on": ngspice_run.read_columns(folder / "on.dat", ["v(cm)", "i(vsense)"]),
        "off": ngspice_run.read_columns(folder / "off.dat", ["v(a_off)", "v(b_off)", "i(va)", "i(vacross_off)"]),
        "junction": ngspice_run.read_columns(folder / "junction.dat", ["v(b_junction)", "i(va_junction)", "i(vb_junction)"]),
        "both": ngspice_run.read_columns(folder / "both.dat", ["v(both_a)", "i(vboth)", "i(vboth_b)", "i(vhv_both)", "i(vlv_both)"]),
        "upper": ngspice_run.read_columns(folder / "upper.dat", ["v(vp)", "i(vvrec)"]),
        "lower": ngspice_run.read_columns(folder / "lower.dat", ["v(vp)", "i(vvp)"]),
        "reverse": ngspice_run.read_columns(folder / "reverse.dat", ["v(vp)", "i(vvp)", "i(vvrec)"]),
        "edge": ngspice_run.read_columns(folder / "edge.dat", ["i(vhv_edge)", "i(vlv_edge)"]),
    }
    return data, cpu


# fits

def log_fit(features, currents, what):
    """Least squares of ln I on the given feature columns; at least one more point than columns."""
    currents = numpy.asarray(currents, dtype=float)
    if len(features) == 0 or len(currents) <= len(features[0]) or numpy.any(currents <= 0):
        raise BenchError(f"{what}: {len(currents)} points with positive current, too few to fit")
    matrix = numpy.asarray(features, dtype=float)
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.log(currents), rcond=None)
    predicted = numpy.exp(matrix @ solution)
    worst = float(numpy.max(numpy.abs(predicted / currents - 1.0)))
    return solution, worst


def top_voltage(kit_data):
    """Highest pass-terminal voltage the sweeps reach: V_REC,max plus the cold drop, with margin."""
    limits = kit_data["limits"]
    return float(limits["vrec_max_v"]) + float(limits["diode_drop_cold_v"]) + TOP_MARGIN_V


def closed_points(kit_data):
    """Breakpoints of the closed channel's conductance table, from CM_START_V in ON_STEP_V steps."""
    return int(math.ceil((top_voltage(kit_data) - CM_START_V) / ON_STEP_V - 1e-9)) + 1


def fit_on(columns, points):
    """The closed channel's conductance at each breakpoint, linear between them."""
    _, cm, current = (numpy.asarray(column) for column in columns)
    conductance = current / ACROSS_V
    if numpy.any(conductance <= 0):
        raise BenchError("the closed switch conducts backwards somewhere in its sweep")
    breakpoints = CM_START_V + ON_STEP_V * numpy.arange(points)
    table = numpy.interp(breakpoints, cm, conductance)
    fitted = numpy.interp(cm, breakpoints, table)
    worst = float(numpy.max(numpy.abs(fitted / conductance - 1.0)))
    return {f"on_g{k}": float(value) for k, value in enumerate(table)}, worst


def drain_grid(v_top):
    """Pass-terminal voltages of the drain leakage table."""
    count = int(round((v_top - DRAIN_START_V) / DRAIN_STEP_V)) + 1
    return [round(DRAIN_START_V + DRAIN_STEP_V * m, 3) for m in range(count)]


def fit_drain(both, vdd, v_top):
    """VDD_HV's current of an open switch against the level of its pass terminals.

    VDD_HV feeds each pass terminal a current that grows as the terminal falls (the open PMOS's
    gate-induced drain leakage, its gate at VDD_HV), about twice the cell's static current once a
    terminal sits a diode drop under VSS. We read it with both terminals at one voltage: the least
    current over the sweep is the cell's own, and half the rest goes to each terminal, tabulated as
    its logarithm. Past the rail a point takes the value of the one before it.
    """
    _, voltage, _, _, hv, _ = (numpy.asarray(column) for column in both)
    drawn = -hv
    inside = voltage <= vdd - RAIL_MARGIN_V
    base = float(numpy.min(drawn[inside]))
    grid = drain_grid(v_top)
    table = []
    for value in grid:
        if value > vdd - RAIL_MARGIN_V:
            table.append(table[-1])
            continue
        share = (float(numpy.interp(value, voltage, drawn)) - base) / 2.0
        table.append(math.log(max(share, DRAIN_FLOOR_A)))
    parameters = {"hv_open": base, "drain": table}
    model = base + 2.0 * drain(parameters, voltage[inside], grid)
    return parameters, float(numpy.max(numpy.abs(model / drawn[inside] - 1.0)))


def drain(parameters, voltage, grid=None):
    """Current VDD_HV feeds one pass terminal of an open switch, linear in its logarithm between the
    table's points and held past its ends."""
    grid = numpy.asarray(grid if grid is not None else parameters["drain_grid"])
    return numpy.exp(numpy.interp(numpy.asarray(voltage, dtype=float), grid, parameters["drain"]))


def pin_current(parameters, voltage, pin):
    """Current from one pass terminal, A or B, of an open switch to VSS: its forward junction, its
    reverse leakage and the model's floor, less what VDD_HV feeds it."""
    voltage = numpy.asarray(voltage, dtype=float)
    return (-parameters[f"junction_{pin}_current"] * numpy.expm1(-voltage / parameters[f"junction_{pin}_slope"])
            + parameters[f"reverse_{pin}_current"] * numpy.tanh(voltage / 0.1)
            + parameters[f"reverse_{pin}_conductance"] * voltage + FLOOR_S * voltage - drain(parameters, voltage))


def fit_junctions(off, junction_sweep, drain_parameters):
    """Each pass terminal's forward junction, read with the other pin just above VSS.

    A and B have diffusions of different size, since the pass devices' fingers share their middle
    diffusions, so each gets its own law. The substrate's current is what enters neither pin nor
    comes from VDD_HV, which leaves the channel's current out.
    """
    laws, worsts = {}, []
    _, v_a, v_b, i_a, i_b = (numpy.asarray(column) for column in off)
    substrate = i_a + i_b - drain(drain_parameters, v_a) - drain(drain_parameters, v_b)
    chosen = (v_b >= OTHER_PIN_V[0]) & (v_b <= OTHER_PIN_V[1])
    sweeps = {"a": (v_a[chosen], substrate[chosen])}
    _, v_b, i_a, i_b = (numpy.asarray(column) for column in junction_sweep)
    substrate = i_a + i_b - drain(drain_parameters, A_JUNCTION_V) - drain(drain_parameters, v_b)
    sweeps["b"] = (v_b, substrate)
    for pin, (voltage, current) in sweeps.items():
        chosen = (voltage < 0) & (current > JUNCTION_FIT_A[0]) & (current < JUNCTION_FIT_A[1])
        (log_current, inverse_slope), worst = log_fit([[1.0, -v] for v in voltage[chosen]], current[chosen],
                                                      f"junction of pin {pin.upper()}")
        laws[f"junction_{pin}_current"] = math.exp(log_current)
        laws[f"junction_{pin}_slope"] = 1.0 / inverse_slope
        worsts.append(worst)
    return laws, max(worsts)


def fit_reverse(both, fitted, vdd):
    """Each pass terminal's reverse leakage to VSS, read with both pins at one voltage, as a constant
    and a conductance that is never negative.

    At these currents, tens of picoamperes, the held leak of a top plate is set, so each pin's own
    reading counts rather than the average of the two.
    """
    _, voltage, i_a, i_b, _, _ = (numpy.asarray(column) for column in both)
    chosen = (voltage >= REVERSE_FROM_V) & (voltage <= vdd - RAIL_MARGIN_V)
    laws, worsts = {}, []
    for pin, current in (("a", -i_a), ("b", -i_b)):
        target = current[chosen] + drain(fitted, voltage[chosen])
        matrix = numpy.column_stack([numpy.tanh(voltage[chosen] / 0.1), voltage[chosen]])
        solution, *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
        if solution[1] < 0:
            solution = numpy.array([float(numpy.mean(target / matrix[:, 0])), 0.0])
        laws[f"reverse_{pin}_current"] = float(solution[0])
        laws[f"reverse_{pin}_conductance"] = float(solution[1])
        model = matrix @ solution - drain(fitted, voltage[chosen])
        scale = numpy.maximum(numpy.abs(current[chosen]), REVERSE_REPORTED_A)
        worsts.append(float(numpy.max(numpy.abs(model - current[chosen]) / scale)))
    return laws, max(worsts)


def open_acrosses(v_top):
    """The table's steps across the channel that the sweep reaches."""
    return [value for value in OPEN_ACROSS_V if value <= v_top - RAIL_MARGIN_V]


def open_table(parameters, low, across):
    """ln(I / (1 - exp(-Vds / OPEN_KNEE_V))) of the open channel, bilinear in the table and linear
    past its edges, as the model computes it."""
    lows, acrosses = numpy.asarray(OPEN_LOW_V), numpy.asarray(parameters["open_across"])
    k = numpy.clip(numpy.searchsorted(lows, low) - 1, 0, len(lows) - 2)
    across = numpy.clip(across, acrosses[0], acrosses[-1])
    j = numpy.clip(numpy.searchsorted(acrosses, across) - 1, 0, len(acrosses) - 2)
    u = (low - lows[k]) / (lows[k + 1] - lows[k])
    w = (across - acrosses[j]) / (acrosses[j + 1] - acrosses[j])
    table = parameters["open_table"]
    return ((1 - u) * ((1 - w) * table[k, j] + w * table[k, j + 1])
            + u * ((1 - w) * table[k + 1, j] + w * table[k + 1, j + 1]))


def fit_open(off, fitted, vdd, v_top):
    """The open channel's table, read at its grid from the sweep of A's level and the step to B.

    The channel is what enters B less what B's own laws take to VSS, as the model adds those beside
    the channel. B is the higher pin, as a charged top plate is in the held leak, where the channel
    carries only tens of picoamperes. A grid point whose B would sit past the rail takes the value
    of the step before it.
    """
    _, v_a, v_b, _, i_b = (numpy.asarray(column) for column in off)
    across = v_b - v_a
    channel = -i_b - pin_current(fitted, v_b, "b")
    acrosses = open_acrosses(v_top)
    table = numpy.empty((len(OPEN_LOW_V), len(acrosses)))
    for k, low in enumerate(OPEN_LOW_V):
        for j, step in enumerate(acrosses):
            found = numpy.flatnonzero((numpy.abs(v_a - low) < 1e-6) & (numpy.abs(across - step) < 1e-6))
            if len(found) != 1:
                raise BenchError(f"open channel: the sweep has no point at A = {low:g} V, {step:g} V across")
            index = found[0]
            if v_b[index] > vdd - RAIL_MARGIN_V:
                if j == 0:
                    raise BenchError(f"open channel: A = {low:g} V already sits past the rail")
                table[k, j] = table[k, j - 1]
                continue
            knee = -math.expm1(-step / OPEN_KNEE_V)
            table[k, j] = math.log(max(float(channel[index]), OPEN_FLOOR_A) / knee)

    # The current must fall as the lower pin rises, since the model extrapolates the last two rows
    # to pins above VSS; near VSS the cold corners leave only the floor and noise.
    for k in range(1, len(OPEN_LOW_V)):
        table[k] = numpy.minimum(table[k], table[k - 1])
    parameters = {"open_across": acrosses, "open_table": table}

    # error of the table between its grid points, where the channel carries a real current
    inside = ((v_b <= vdd - RAIL_MARGIN_V) & (v_a >= OPEN_LOW_V[0]) & (v_a <= OPEN_LOW_V[-1])
              & (across >= acrosses[0]) & (across <= acrosses[-1]) & (channel > OPEN_REPORTED_A))
    model = numpy.exp(open_table(parameters, v_a[inside], across[inside])) * -numpy.expm1(-across[inside] / OPEN_KNEE_V)
    worst = float(numpy.max(numpy.abs(model / channel[inside] - 1.0)))
    return parameters, worst


def fit_diode(voltage, current, what):
    chosen = (current > DIODE_FIT_A[0]) & (current < DIODE_FIT_A[1])
    (log_is, inverse_slope), worst = log_fit([[1.0, v] for v in voltage[chosen]], current[chosen], what)
    return math.exp(log_is), 1.0 / inverse_slope, worst


def fit_bridge(upper, lower, reverse, v_rec):
    _, v_p, i_rec = (numpy.asarray(column) for column in upper)
    upper_current, upper_slope, upper_worst = fit_diode(v_p - v_rec, i_rec, "upper diode")
    _, v_low, i_low = (numpy.asarray(column) for column in lower)
    lower_current, lower_slope, lower_worst = fit_diode(-v_low, i_low, "lower diode")
    _, v_rev, i_vp, i_vrec = (numpy.asarray(column) for column in reverse)
    # VP at VSS: both upper diodes reverse by V_REC; VP at V_REC: VP's lower diode reverse
    upper_reverse = max(float(-i_vrec[0]) / 2.0, 0.0)
    lower_reverse = max(float(-i_vp[-1]), 0.0)
    return ({"upper_current": upper_current, "upper_slope": upper_slope, "upper_reverse": upper_reverse,
             "lower_current": lower_current, "lower_slope": lower_slope, "lower_reverse": lower_reverse},
            {"upper diode": upper_worst, "lower diode": lower_worst})


def window_charge(time, current, start, stop, static_before, static_after):
    """Charge a supply delivers over a window around one edge, less the static current of the states
    before and after the edge (taken from the operating point, since the supply current rings
    after an edge)."""
    time = numpy.asarray(time)
    drawn = -numpy.asarray(current)
    inside = (time >= start) & (time <= stop)
    total = float(numpy.trapezoid(drawn[inside], time[inside]))
    middle = (start + stop) / 2.0
    return total - static_before * (middle - start) - static_after * (stop - middle)


def fit_edges(edge, statics, vdd):
    """Gate charge per edge as a capacitance charged from VDD_HV, and the static supply currents.

    The charge VDD_LV delivers at an edge is under a tenth of VDD_HV's on both kits, so the model
    leaves it out and keeps that supply's static currents only.
    """
    time, i_hv, i_lv = edge
    rise = (EDGE_RISE_S - EDGE_WINDOW_S / 2, EDGE_RISE_S + EDGE_WINDOW_S / 2)
    fall_at = EDGE_RISE_S + EDGE_WIDTH_S
    fall = (fall_at - EDGE_WINDOW_S / 2, fall_at + EDGE_WINDOW_S / 2)
    hv = (statics["i_hv_off"], statics["i_hv_on"])
    lv = (statics["i_lv_off"], statics["i_lv_on"])
    charges = {"hv_rise": window_charge(time, i_hv, *rise, *hv), "hv_fall": window_charge(time, i_hv, *fall, *hv[::-1]),
               "lv_rise": window_charge(time, i_lv, *rise, *lv), "lv_fall": window_charge(time, i_lv, *fall, *lv[::-1])}
    return ({"gate_rise": max(charges["hv_rise"] / vdd, GATE_FLOOR_F),
             "gate_fall": max(charges["hv_fall"] / vdd, GATE_FLOOR_F), "gate_tau": GATE_TAU_S,
             "hv_open": statics["i_hv_off"], "hv_closed": statics["i_hv_on"],
             "lv_open": statics["i_lv_off"], "lv_closed": statics["i_lv_on"]}, charges)


def fit_card(data, v_rec, vdd, points, v_top):
    parameters, quality = {}, {}
    parameters["on"], quality["closed channel"] = fit_on(data["on"], points)
    drain_parameters, quality["VDD_HV against its pass terminals"] = fit_drain(data["both"], vdd, v_top)
    drain_parameters["drain_grid"] = drain_grid(v_top)
    parameters.update(drain_parameters)
    junction_parameters, quality["switch junctions"] = fit_junctions(data["off"], data["junction"], drain_parameters)
    parameters.update(junction_parameters)
    reverse_parameters, quality["pin leakage"] = fit_reverse(data["both"], parameters, vdd)
    parameters.update(reverse_parameters)
    parameters["open"], quality["open channel"] = fit_open(data["off"], parameters, vdd, v_top)
    bridge, worsts = fit_bridge(data["upper"], data["lower"], data["reverse"], v_rec)
    parameters.update(bridge)
    quality.update(worsts)
    edges, charges = fit_edges(data["edge"], data["static"], vdd)
    edges.pop("hv_open")
    parameters.update(edges)
    quality["edge charge, VDD_LV against VDD_HV"] = max(abs(charges["lv_rise"]), abs(charges["lv_fall"])) / max(
        charges["hv_rise"], charges["hv_fall"])
    return parameters, quality


def card_values(parameters):
    """A card's values by the model's parameter names."""
    values = {key: value for key, value in parameters.items() if key not in ("on", "open", "drain", "drain_grid")}
    for m, value in enumerate(parameters["drain"]):
        values[f"drain_{m}"] = float(value)
    values.update(parameters["on"])
    for k, row in enumerate(parameters["open"]["open_table"]):
        for j, value in enumerate(row):
            values[f"open_{k}_{j}"] = float(value)
    return values


# instance capacitances

def net_capacitance(lines, indices, net):
    """Every capacitor of the extracted subcircuit on one net, whatever its other end."""
    total = 0.0
    for index in indices:
        match = ngspice_run.CAPACITOR_LINE.match(lines[index])
        if match and net.upper() in (match.group(2).upper(), match.group(3).upper()):
            if match.group(2).upper() != match.group(3).upper():
                total += ngspice_run.number(match.group(4), f"capacitor {match.group(1)}")
    return total


def instance_capacitances(cell, kit, sizing, kit_data):
    """Plate capacitance per capacitor corner and the terminals' wiring, in F.

    The plate holds the sizer's realised capacitance (on SG13G2 at the fingers' field value) and
    the extraction's capacitors on the plate net, less the fingers as Magic counts them, since the
    realised value already holds them.
    """
    path = EXTRACTED[kit] / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    lines = path.read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise BenchError(f"{path} holds no subcircuit {cell}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), len(lines))
    indices = range(start + 1, end)
    stages = int(sizing["stages"])
    realised = sizing.get("realised_field_capacitance_pf") or sizing["realised_capacitance_pf"]
    fingers = 0.0
    unit = kit_data.get("unit", {})
    if "finger_capacitance_pf" in unit:
        fingers = int(sizing["units_per_capacitor"]) * float(unit["finger_capacitance_pf"]) * 1e-12
    wiring = {}
    for k in range(1, stages + 1):
        extracted = net_capacitance(lines, indices, f"plate{k}")
        if extracted <= fingers:
            raise BenchError(f"{path}: plate{k} holds {extracted * 1e12:.3f} pF of capacitors, "
                             f"not more than the fingers' {fingers * 1e12:.3f} pF")
        wiring[f"plate{k}"] = extracted - fingers
    for net in ("VP", "VN", "VREC"):
        wiring[net.lower()] = net_capacitance(lines, indices, net)
    return {corner: float(value) * 1e-12 for corner, value in realised.items()}, wiring


# writers

def ports(stages):
    names = ["VP", "VN", "VREC", "VSS", "VDD_HV", "VDD_LV"]
    names += [f"PHI_P{k}" for k in range(1, stages + 1)] + [f"PHI_N{k}" for k in range(1, stages + 1)]
    return names + ["PHI_0P", "PHI_0N"]


def switches(stages):
    """Each switch cell's name, its A and B nets and its phase input, as the netlister places them."""
    result = []
    for k in range(1, stages + 1):
        result.append((f"sp{k}", "VP", f"PLATE{k}", f"PHI_P{k}"))
        result.append((f"sn{k}", "VN", f"PLATE{k}", f"PHI_N{k}"))
    result.append(("s0p", "VP", "VSS", "PHI_0P"))
    result.append(("s0n", "VN", "VSS", "PHI_0N"))
    return result


@dataclass(frozen=True)
class Grids:
    """The breakpoints of the model's tables, fixed per kit."""
    closed: int
    acrosses: list
    drains: list


def grids(kit_data):
    v_top = top_voltage(kit_data)
    return Grids(closed_points(kit_data), open_acrosses(v_top), drain_grid(v_top))


def switch_parameters(grid):
    names = [f"on_g{k}" for k in range(grid.closed)] + [f"drain_{m}" for m in range(len(grid.drains))]
    names += [f"open_{k}_{j}" for k in range(len(OPEN_LOW_V)) for j in range(len(grid.acrosses))]
    return names + ["junction_a_current", "junction_a_slope", "junction_b_current", "junction_b_slope",
                    "reverse_a_current", "reverse_a_conductance", "reverse_b_current", "reverse_b_conductance",
                    "gate_rise", "gate_fall", "gate_tau", "hv_open", "hv_closed", "lv_open",
                    "lv_closed"]


DIODE_PARAMETERS = ["upper_current", "upper_slope", "upper_reverse", "lower_current", "lower_slope",
                    "lower_reverse"]


def card_keys(stages, grid):
    return set(switch_parameters(grid) + DIODE_PARAMETERS
               + [f"c_plate{k}" for k in range(1, stages + 1)] + ["c_vp", "c_vn", "c_vrec"])


def closed_function(points):
    """The closed channel's conductance against the common-mode voltage, linear between breakpoints
    and held past the ends."""
    lines = ["    analog function real closed;", "        input common;", "        real common, x;",
             "        begin",
             f"            x = min(max(common, {CM_START_V:g}), {CM_START_V + ON_STEP_V * (points - 1):.6g});"]
    for k in range(points - 1):
        upper = CM_START_V + ON_STEP_V * (k + 1)
        keyword = "if" if k == 0 else "else if"
        test = f"{keyword} (x < {upper:.6g})" if k < points - 2 else "else"
        lines.append(f"            {test}")
        lines.append(f"                closed = on_g{k} + (on_g{k + 1} - on_g{k}) * (x - {upper - ON_STEP_V:.6g}) / {ON_STEP_V:g};")
    lines += ["        end", "    endfunction"]
    return lines


def open_function(acrosses):
    """ln(I / (1 - exp(-Vds / OPEN_KNEE_V))) of the open channel: bilinear in the table, linear past
    the lower pin's range, where the rows fall towards higher pins, and held past the range across."""
    lows = OPEN_LOW_V
    lines = ["    analog function real open_log;", "        input low, across;",
             "        real low, across, x, l0, l1, a0, a1, t00, t01, t10, t11, u, w;", "        begin",
             f"            x = min(max(across, {acrosses[0]:g}), {acrosses[-1]:g});"]
    for k in range(len(lows) - 1):
        keyword = "if" if k == 0 else "else if"
        test = f"{keyword} (low < {lows[k + 1]:g})" if k < len(lows) - 2 else "else"
        lines += [f"            {test} begin", f"                l0 = {lows[k]:g};", f"                l1 = {lows[k + 1]:g};"]
        for j in range(len(acrosses) - 1):
            inner = "if" if j == 0 else "else if"
            inner_test = f"{inner} (x < {acrosses[j + 1]:g})" if j < len(acrosses) - 2 else "else"
            lines.append(f"                {inner_test} begin")
            lines.append(f"                    a0 = {acrosses[j]:g}; a1 = {acrosses[j + 1]:g};")
            lines.append(f"                    t00 = open_{k}_{j}; t01 = open_{k}_{j + 1}; "
                         f"t10 = open_{k + 1}_{j}; t11 = open_{k + 1}_{j + 1};")
            lines.append("                end")
        lines.append("            end")
    lines += ["            u = (low - l0) / (l1 - l0);", "            w = (x - a0) / (a1 - a0);",
              "            open_log = (1 - u) * ((1 - w) * t00 + w * t01) + u * ((1 - w) * t10 + w * t11);",
              "        end", "    endfunction"]
    return lines


def drain_function(drains):
    """The drain leakage VDD_HV feeds one pass terminal, linear in its logarithm between the table's
    points and held past its ends."""
    lines = ["    analog function real drain_leak;", "        input level;", "        real level, x;", "        begin",
             f"            x = min(max(level, {drains[0]:g}), {drains[-1]:g});"]
    for m in range(len(drains) - 1):
        keyword = "if" if m == 0 else "else if"
        test = f"{keyword} (x < {drains[m + 1]:g})" if m < len(drains) - 2 else "else"
        lines.append(f"            {test}")
        lines.append(f"                drain_leak = exp(drain_{m} + (drain_{m + 1} - drain_{m}) * (x - {drains[m]:g}) / "
                     f"{drains[m + 1] - drains[m]:g});")
    lines += ["        end", "    endfunction"]
    return lines


def verilog_a(cell, stages, grid):
    plates = [f"PLATE{k}" for k in range(1, stages + 1)]
    gates = [f"gate_{edge}_{name}" for name, *_ in switches(stages) for edge in ("rise", "fall")]
    pins = ports(stages) + plates
    lines = [
        f"// {cell}: behavioural model, written by benches/model/cards.py; do not edit.",
        "`include \"disciplines.vams\"",
        "",
        f"module {cell}_core({', '.join(pins)});",
        f"    inout {', '.join(pins)};",
        f"    electrical {', '.join(pins)};",
        f"    electrical {', '.join(gates)};",
        "",
        "    // capacitances",
    ]
    lines += [f"    parameter real c_{plate.lower()} = 180e-12 from (0:inf);" for plate in plates]
    lines += [f"    parameter real c_{net} = 0 from [0:inf);" for net in ("vp", "vn", "vrec")]
    lines += ["", "    // switch cell"]
    lines += [f"    parameter real {name} = 0;" for name in switch_parameters(grid)]
    lines += ["", "    // rectifier"]
    lines += [f"    parameter real {name} = 0;" for name in DIODE_PARAMETERS]
    lines += [""] + closed_function(grid.closed) + [""] + open_function(grid.acrosses) + [""] + drain_function(grid.drains)
    lines += [
        "",
        "    real vlv, closing, opening, s, va, vb, open;",
        "",
        "    analog begin",
        "        vlv = V(VDD_LV, VSS);",
        "",
        "        // flying capacitors and terminal wiring",
    ]
    lines += [f"        I({plate}, VSS) <+ c_{plate.lower()} * ddt(V({plate}, VSS));" for plate in plates]
    lines += [f"        I({net}, VSS) <+ c_{net.lower()} * ddt(V({net}, VSS));" for net in ("VP", "VN", "VREC")]
    lines += ["", "        // rectifier"]
    for terminal in ("VP", "VN"):
        lines.append(f"        I({terminal}, VREC) <+ upper_current * (limexp(V({terminal}, VREC) / upper_slope) - 1)"
                     f" + upper_reverse * tanh(V({terminal}, VREC) / 0.1);")
    for terminal in ("VP", "VN"):
        lines.append(f"        I(VSS, {terminal}) <+ lower_current * (limexp(V(VSS, {terminal}) / lower_slope) - 1)"
                     f" + lower_reverse * tanh(V(VSS, {terminal}) / 0.1);")
    for name, a, b, phase in switches(stages):
        rise, fall = f"gate_rise_{name}", f"gate_fall_{name}"
        lines += [
            "",
            f"        // switch {name.upper()}",
            f"        closing = 0.5 * (1 + tanh((V({phase}, VSS) - 0.6 * vlv) / (0.02 * vlv + 1e-3)));",
            f"        opening = 0.5 * (1 - tanh((V({phase}, VSS) - 0.4 * vlv) / (0.02 * vlv + 1e-3)));",
            f"        I(VDD_HV, {rise}) <+ gate_rise / gate_tau * closing * V(VDD_HV, {rise});",
            f"        I({rise}, VSS) <+ gate_rise / gate_tau * opening * V({rise}, VSS) + gate_rise * ddt(V({rise}, VSS));",
            f"        I(VDD_HV, {fall}) <+ gate_fall / gate_tau * opening * V(VDD_HV, {fall});",
            f"        I({fall}, VSS) <+ gate_fall / gate_tau * closing * V({fall}, VSS) + gate_fall * ddt(V({fall}, VSS));",
            f"        s = V({rise}, VSS) / max(V(VDD_HV, VSS), 0.5);",
            f"        va = V({a}, VSS);",
            f"        vb = V({b}, VSS);",
            f"        open = limexp(open_log(min(va, vb), abs(va - vb))) * (1 - exp(-abs(va - vb) / {OPEN_KNEE_V:g}));",
            "        I(" + a + ", " + b + ") <+ s * closed(0.5 * (va + vb)) * (va - vb) + (1 - s) * (va >= vb ? open : -open);",
        ]
        for pin, net in (("a", a), ("b", b)):
            if net != "VSS":
                lines.append(f"        I({net}, VSS) <+ -junction_{pin}_current * (limexp(-V({net}, VSS) / junction_{pin}_slope) - 1)"
                             f" + reverse_{pin}_current * tanh(V({net}, VSS) / 0.1)"
                             f" + (reverse_{pin}_conductance + {FLOOR_S:g}) * V({net}, VSS);")
            lines.append(f"        I(VDD_HV, {net}) <+ (1 - s) * drain_leak(V({net}, VSS));")
        lines += [
            "        I(VDD_HV, VSS) <+ hv_open + s * (hv_closed - hv_open);",
            "        I(VDD_LV, VSS) <+ lv_open + s * (lv_closed - lv_open);",
        ]
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


def library(cell, stages, grid, entries, header):
    """The ngspice library of corner cards: one section per card, each with the instance's subcircuit."""
    declared = card_keys(stages, grid)
    plates = [f"plate{k}" for k in range(1, stages + 1)]
    nets = [port.lower() for port in ports(stages)]
    lines = [f"* {cell}: corner cards of its Verilog-A model, written by benches/model/cards.py from",
             "* characterisation runs of the extracted bf_switch and bf_fbr and from the instance's",
             "* extracted netlist; do not edit."]
    lines += [f"* {line}" for line in header]
    for name, temp, values in entries:
        lines += ["", f".lib {name}", f"* valid at {temp:g} C", f".subckt {cell} {' '.join(port.upper() for port in nets)}",
                  f"Ncore {' '.join(port.upper() for port in nets)} {' '.join(plates)} {cell}_{name}",
                  ".ends", f".model {cell}_{name} {cell}_core"]
        for key in sorted(values):
            if key not in declared:
                raise BenchError(f"card {name} has a value {key} that the model does not declare")
            lines.append(f"+ {key}={values[key]:.{DIGITS}g}")
        lines.append(f".endl {name}")
    return "\n".join(lines) + "\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    part.replace(path)


def kit_cards(kit, limits, out, jobs, report):
    """Fitted switch and rectifier parameters per card, from the kit's characterisation runs."""
    with open(REPO / "kits" / f"{kit}.toml", "rb") as handle:
        kit_data = tomllib.load(handle)
    v_rec = float(kit_data["limits"]["vrec_max_v"])
    entries = cards(limits)

    def one(entry):
        name, corner, temp = entry
        data, cpu = characterise(kit, name, corner, temp, out, kit_data)
        parameters, quality = fit_card(data, v_rec, float(corner["vdd"]), closed_points(kit_data),
                                       top_voltage(kit_data))
        return name, corner, temp, parameters, quality, cpu

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, entries))
    for name, _, temp, _, quality, cpu in results:
        report(f"card {kit} {name} at {temp:g} C: ngspice {cpu:.1f} s, worst fit error "
               + ", ".join(f"{what} {value:.1%}" for what, value in quality.items()))
    return kit_data, results


CAPACITOR_NAMES = {"sky130": ngspice_run.CAPACITOR_CORNERS, "sg13g2": ngspice_run.SG13G2_CAPACITOR_CORNERS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog-A model and corner cards of bigflip instances.")
    parser.add_argument("--cell", action="append", choices=sorted(INSTANCES), help="instance (default all)")
    parser.add_argument("--out", type=Path, default=REPO / "build" / "model", help="characterisation runs")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    cells = arguments.cell or sorted(INSTANCES)
    try:
        by_kit = {}
        for cell in cells:
            limits = load_limits(INSTANCES[cell])
            kit = kit_of(limits)
            if kit not in by_kit:
                by_kit[kit] = kit_cards(kit, limits, arguments.out, arguments.jobs, print)
            kit_data, results = by_kit[kit]
            sizing_path = REPO / "build" / cell / "sizing.json"
            if not sizing_path.is_file():
                raise BenchError(f"{sizing_path} is missing; run make {cell}")
            sizing = json.loads(sizing_path.read_text())
            stages = int(sizing["stages"])
            plate, wiring = instance_capacitances(cell, kit, sizing, kit_data)
            entries = []
            for name, corner, temp, parameters, _, _ in results:
                density = CAPACITOR_NAMES[kit][corner.get("cap", "typ")]
                values = card_values(parameters)
                for k in range(1, stages + 1):
                    values[f"c_plate{k}"] = plate[density] + wiring[f"plate{k}"]
                for net in ("vp", "vn", "vrec"):
                    values[f"c_{net}"] = wiring[net]
                entries.append((name, temp, values))
            header = [f"flying capacitors at the realised {'field-value ' if 'realised_field_capacitance_pf' in sizing else ''}"
                      f"capacitance of each capacitor corner with the extraction's plate wiring"]
            grid = grids(kit_data)
            write(REPO / "build" / cell / f"{cell}.va", verilog_a(cell, stages, grid))
            write(REPO / "build" / cell / f"{cell}.cards", library(cell, stages, grid, entries, header))
            print(f"cards: wrote build/{cell}/{cell}.va and {cell}.cards, {len(entries)} cards")
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"cards: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
