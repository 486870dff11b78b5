#!/usr/bin/env python3
"""Stack bench of the stacked bank: each capacitor against the sizer's value, and the largest
voltage on one MiM unit.

One ngspice run of benches/stack.sp gives both figures. A transient steps every top to the stack
voltage from a 0 V operating point while the bias source lifts the midpoints to half through a
bench resistor on the same edge, and we read the largest voltage on either unit over the whole
run. Four AC runs then drive one top at a time with the other tops held, and give each capacitor
as C = I / (omega V) while its midpoint floats on the bias resistor alone.
"""

import argparse
import json
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flip  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "stack.sp"
LIMITS_FILE = REPO / "signoff" / "bigflip_sky130_stack.limits.toml"
STACKS = 4
UNITS_IN_SERIES = 2

# step, read over the whole run
STEP_S = 100.0e-9
EDGE_S = 10.0e-9
STOP_S = 1.0e-6
TSTEP_S = 1.0e-9
TMAX_S = 5.0e-9
# three times the 220 points of the step in bigflip_sky130_stack's sign-off runs
ACCEPTED_POINTS = 660
# We size the bias resistor so that its time constant with the stack's capacitance is this many
# runs long, and the midpoint follows the capacitive divider alone while we read it.
HOLD_RATIO = 1000.0

# capacitance runs
AC_V = 1.0
AC_LOW_HZ = 10.0e3
AC_HIGH_HZ = 100.0e3
AC_AGREE = 1.0e-3

FIGURES = ["c_err_pct", "v_unit_max"]


@dataclass(frozen=True)
class Bank:
    name: str
    stacks: int
    units_per_element: int
    v_stack: float
    v_mid: float
    realised_pf: dict


@dataclass(frozen=True)
class Stack:
    number: int
    capacitance: float
    error_pct: float
    upper_v: float
    lower_v: float
    offset_v: float


@dataclass(frozen=True)
class Result:
    stacks: list
    expected: float
    r_bias: float
    c_err_pct: float
    v_unit_max: float
    cpu: float


# inputs

def load_bank(sizing_path, name):
    sizing_path = Path(sizing_path)
    if not sizing_path.is_file():
        raise BenchError(f"{sizing_path} is missing; run make {name}")
    try:
        sizing = json.loads(sizing_path.read_text())
        instance = sizing["instance"]
        stacks, series = int(sizing["stages"]), int(sizing["units_in_series"])
        units = int(sizing["units_per_element"])
        v_stack = ngspice_run.number(sizing["worst_plate_v"], "worst_plate_v")
        midpoints = [ngspice_run.number(value, "midpoint_v") for value in sizing["midpoint_v"]]
        realised = {corner: ngspice_run.number(sizing["realised_capacitance_pf"][corner],
                                               f"realised_capacitance_pf.{corner}")
                    for corner in ("low", "typ", "high")}
    except (OSError, AttributeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{sizing_path}: {type(error).__name__} {error}") from None
    if instance != name:
        raise BenchError(f"{sizing_path} sizes {instance}, not {name}")
    if stacks != STACKS or series != UNITS_IN_SERIES or len(midpoints) != 1:
        raise BenchError(f"{sizing_path}: the bench drives {STACKS} stacks of {UNITS_IN_SERIES} units "
                         f"with one midpoint each, the report has {stacks} stacks of {series}")
    if not (v_stack > midpoints[0] > 0 and units > 0 and all(value > 0 for value in realised.values())):
        raise BenchError(f"{sizing_path}: voltages, units or capacitances out of range")
    return Bank(name, stacks, units, v_stack, midpoints[0], realised)


def bank_ports(netlist, bank):
    """The bank's ports in netlist order, once they are the stacks' tops and midpoints and VSS."""
    if re.search(r"(?im)^\s*\.include\b", Path(netlist).read_text()):
        raise BenchError(f"{netlist} includes other files; flatten it first (--schematic)")
    ports = ngspice_run.subckt_ports(netlist, bank.name)
    expected = ([f"TOP{k}" for k in range(1, bank.stacks + 1)]
                + [f"MID{k}" for k in range(1, bank.stacks + 1)] + ["VSS"])
    if sorted(port.upper() for port in ports) != sorted(expected):
        raise BenchError(f"{bank.name} has ports {' '.join(ports)}, expected {' '.join(expected)}")
    return ports


def bias_resistance(bank, capacitor):
    return HOLD_RATIO * STOP_S / (bank.realised_pf[capacitor] * 1e-12)


def setup_text(bank, ports, r_bias):
    return "\n".join([
        f"* {bank.name}, {bank.v_stack:g} V across each stack, midpoint biased to {bank.v_mid:g} V "
        f"through {r_bias / 1e6:.4g} Mohm",
        f".param v_stack={bank.v_stack:.6g} v_mid={bank.v_mid:.6g} r_bias={r_bias:.6g} "
        f"t_step={STEP_S:g} t_edge={EDGE_S:g}",
        f".csparam tran_step={TSTEP_S:g} tran_stop={STOP_S:g} tran_max={TMAX_S:g} "
        f"f_low={AC_LOW_HZ:g} f_high={AC_HIGH_HZ:g}",
        f"Xbank {' '.join(flip.port_net(port) for port in ports)} {bank.name}",
    ]) + "\n"


def read_runs(folder, stacks=STACKS):
    names = [name for k in range(1, stacks + 1) for name in (f"v(top{k})", f"v(mid{k})")]
    tran = ngspice_run.read_columns(Path(folder) / "stack_tran.dat", names)
    ac = [ngspice_run.read_columns(Path(folder) / f"stack_ac{k}.dat", ["i_re", "i_im"])
          for k in range(1, stacks + 1)]
    return tran, ac


# arithmetic

def capacitance(columns, number):
    """C = I / (omega V) of one AC run; both frequencies must give the same."""
    frequency, _, i_im = columns
    if len(frequency) != 2 or any(abs(got / wanted - 1) > 1e-6 for got, wanted
                                  in zip(frequency, (AC_LOW_HZ, AC_HIGH_HZ))):
        raise BenchError(f"the AC run of stack {number} is not at {AC_LOW_HZ:g} and {AC_HIGH_HZ:g} Hz")
    # ngspice counts a source's current into its positive terminal, so the stack draws -i.
    values = [-current / (2 * math.pi * hertz * AC_V) for hertz, current in zip(frequency, i_im)]
    if values[-1] <= 0:
        raise BenchError(f"stack {number} shows no capacitance ({values[-1]:.4g} F)")
    if abs(values[0] - values[1]) > AC_AGREE * values[1]:
        raise BenchError(f"stack {number} reads {values[0] * 1e12:.4f} pF at {AC_LOW_HZ:g} Hz and "
                         f"{values[1] * 1e12:.4f} pF at {AC_HIGH_HZ:g} Hz, so more than its "
                         f"capacitance loads the top")
    return values[-1]


def error_pct(measured, expected):
    return 100.0 * (measured - expected) / expected


def largest_error(errors):
    if not errors:
        raise BenchError("no stack to judge")
    return max(abs(error) for error in errors)


def unit_extremes(time, top, mid):
    """Largest |TOP - MID| and |MID - VSS| of one stack, the operating point at t = 0 included."""
    if time[0] != 0.0:
        raise BenchError(f"the run starts at {time[0]:.4g} s, without its operating point")
    if abs(time[-1] - STOP_S) > 1e-3 * STOP_S:
        raise BenchError(f"the run ends at {time[-1]:.6g} s, not at {STOP_S:g} s")
    return (max(abs(top_v - mid_v) for top_v, mid_v in zip(top, mid)),
            max(abs(mid_v) for mid_v in mid))


def largest_unit(stacks):
    if not stacks:
        raise BenchError("no stack to judge")
    return max(max(stack.upper_v, stack.lower_v) for stack in stacks)


def figures(tran, ac, bank, capacitor):
    expected = bank.realised_pf[capacitor] * 1e-12
    time = tran[0]
    stacks = []
    for k in range(1, bank.stacks + 1):
        top, mid = tran[2 * k - 1], tran[2 * k]
        measured = capacitance(ac[k - 1], k)
        upper, lower = unit_extremes(time, top, mid)
        offset = flip.value_at(time, mid, STEP_S + EDGE_S) - bank.v_mid
        stacks.append(Stack(k, measured, error_pct(measured, expected), upper, lower, offset))
    return stacks, expected


# run

def run(bank, setting, report=print):
    ngspice_run.prepare(setting.folder)
    ngspice_run.copy_netlist(setting.netlist, setting.folder / "cells.spice")
    ports = bank_ports(setting.folder / "cells.spice", bank)
    if setting.header.resolve() != (setting.folder / "header.spice").resolve():
        shutil.copyfile(setting.header, setting.folder / "header.spice")
    r_bias = bias_resistance(bank, setting.capacitor)
    (setting.folder / "stack_setup.spice").write_text(setup_text(bank, ports, r_bias))
    deck = setting.folder / "stack.sp"
    shutil.copyfile(DECK, deck)
    for k in range(bank.stacks + 1):
        (setting.folder / (f"stack_ac{k}.dat" if k else "stack_tran.dat")).unlink(missing_ok=True)

    try:
        _, cpu, _ = ngspice_run.run(deck, ACCEPTED_POINTS)
    except ngspice_run.NgspiceError as error:
        raise BenchError(str(error)) from None
    tran, ac = read_runs(setting.folder, bank.stacks)
    stacks, expected = figures(tran, ac, bank, setting.capacitor)
    result = Result(stacks, expected, r_bias, largest_error([stack.error_pct for stack in stacks]),
                    largest_unit(stacks), cpu)
    write_report(result, bank, setting, report)
    return result


def write_report(result, bank, setting, report=print):
    hold_ratio = result.r_bias * min(stack.capacitance for stack in result.stacks) / STOP_S
    report(f"stack bench: {bank.name} at {setting.corner}, {setting.temp:g} C, capacitor corner "
           f"{setting.capacitor}, sizer's value {result.expected * 1e12:.3f} pF")
    report(f"capacitance: {AC_V:g} V AC on one top at a time at {AC_LOW_HZ / 1e3:g} and "
           f"{AC_HIGH_HZ / 1e3:g} kHz with the other tops held, C = I / (omega V)")
    report(f"midpoint in the AC runs: MID floats with only its {result.r_bias / 1e6:.4g} Mohm bias "
           f"resistor to the bias source, an AC ground")
    report(f"step: {bank.v_stack:g} V on every top and {bank.v_mid:g} V on the bias source, together "
           f"at {STEP_S * 1e9:g} ns over {EDGE_S * 1e9:g} ns from a 0 V operating point, read to "
           f"{STOP_S * 1e6:g} us")
    report(f"bias resistor times the smallest stack: {hold_ratio:.0f} times the run")
    report("stack  C (pF)      error (%)   TOP-MID max (V)  MID-VSS max (V)  MID offset at step (V)")
    for stack in result.stacks:
        report(f"{stack.number:<5}  {stack.capacitance * 1e12:<10.4f}  {stack.error_pct:<+10.4f}  "
               f"{stack.upper_v:<15.6f}  {stack.lower_v:<15.6f}  {stack.offset_v:+.6f}")
    report(f"c_err_pct = {result.c_err_pct:.6g}")
    report(f"v_unit_max = {result.v_unit_max:.9g}")
    report(f"cpu_s = {result.cpu:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stack bench on the stacked capacitor bank.")
    parser.add_argument("--cell", default="bigflip_sky130_stack", help="bank name")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", type=Path, help="flat netlist to simulate outside signoff")
    source.add_argument("--schematic", action="store_true",
                        help="simulate a flattened copy of the built schematic outside signoff")
    parser.add_argument("--corner", default="tt", help="corner of the limits file outside signoff")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    parser.add_argument("--out", type=Path, help="run folder outside signoff")
    arguments = parser.parse_args(argv)
    try:
        setting = ngspice_run.from_signoff(low_voltage=False)
        bank = load_bank(REPO / "build" / arguments.cell / "sizing.json", arguments.cell)
        if setting is None:
            folder = f"stack_{arguments.cell}_{arguments.corner}" + "_schematic" * arguments.schematic
            out = arguments.out or REPO / "build" / "benches" / folder
            if arguments.schematic:
                netlist = ngspice_run.flatten(REPO / "build" / arguments.cell / f"{arguments.cell}.spice",
                                  out / "schematic.spice")
            else:
                netlist = arguments.netlist or REPO / "build" / "extracted" / f"{arguments.cell}.spice"
            setting = ngspice_run.standalone(arguments.limits, arguments.corner, netlist, out,
                                             ngspice_run.pdk_root(), low_voltage=False)
        run(bank, setting)
    except BenchError as error:
        print(f"stack: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
