#!/usr/bin/env python3
"""Flip bench of an extracted bigflip instance: flip efficiency, settling and driver energy.

We start the flying capacitors at the tool's predicted steady state, run six flips of
alternating sign at the operating timing and one more with 50 us windows, all in one ngspice
run of benches/flip.sp, and work out the figures from the waveforms it writes. Steady state is
accepted only when the last two flips of each sign agree to 0.002; otherwise, or when anything
is missing or garbled, the bench prints no figure and exits non-zero.
"""

import argparse
import json
import shutil
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "flip.sp"
LIMITS_FILE = REPO / "signoff" / "bigflip_sky130_n4.limits.toml"

# V_REC during the flips, so that V0 = V_REC + V_D sits below V_REC,max on each kit
FLIP_VREC_V = {"sky130": 3.0, "sg13g2": 1.7}

# operating timing and the settling windows
SLOT_S = 2.0e-6
GAP_S = 0.2e-6
WINDOW_S = 50.0e-6
EDGE_S = 1.0e-9
FLIPS = 6
TSTEP_S = 10.0e-9
TMAX_S = 250.0e-9
# three times the 11191 points of bigflip_sky130_n8's model at sf_cold (make check-model)
ACCEPTED_POINTS = 33573

# acceptance
CONVERGED = 0.002
SETTLED = 0.01
# A settling point in the last tenth of its window means the node is still moving.
STILL_MOVING = 0.9
# A slot whose node moves less than this has no step to settle and counts as its whole window.
STEP_FLOOR_V = 1.0e-3

COLUMNS = ["v(vp)", "v(vn)", "i(vhv)", "i(vlv)"]
FIGURES = ["eta_p", "eta_n", "eta_f", "eta_err", "t_seq_us", "e_drv_pj"]


@dataclass(frozen=True)
class Instance:
    name: str
    kit: str
    stages: int
    fractions: list
    diode_drop: float
    eta_by_corner: dict
    c_p: float


@dataclass
class Flip:
    sign: str
    start: float
    slot_starts: list
    on_time: float
    end: float

    @property
    def before(self):
        return self.slot_starts[0] - GAP_S / 2

    @property
    def after(self):
        return self.end - GAP_S / 2


@dataclass
class Timeline:
    stages: int
    flips: list
    phases: dict = field(default_factory=dict)
    stop: float = 0.0


def load_instance(cell, build=REPO / "build"):
    sizing_path = Path(build) / cell / "sizing.json"
    if not sizing_path.is_file():
        raise BenchError(f"{sizing_path} is missing; run make {cell}")
    try:
        sizing = json.loads(sizing_path.read_text())
        case_path = REPO / "tests" / "cases" / f"{sizing['case']}.toml"
        with open(case_path, "rb") as handle:
            case = tomllib.load(handle)
        instance = Instance(cell, sizing["kit"], int(sizing["stages"]),
                            [float(value) for value in sizing["steady_state_fractions"]],
                            float(sizing["diode_drop_v"]),
                            {key: float(value) for key, value in sizing["eta_f_by_corner"].items()},
                            float(case["capacitance_pf"]) * 1e-12)
    except (OSError, AttributeError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{sizing_path}: {error}") from None
    if len(instance.fractions) != instance.stages or instance.kit not in FLIP_VREC_V:
        raise BenchError(f"{sizing_path}: steady state or kit does not fit {instance.stages} stages")
    return instance


def slot_phase(sign, stages, slot):
    """Phase input closed in slot 1 .. 2N + 1 of a flip of the given sign, None in the short."""
    first, second = ("P", "N") if sign == "p" else ("N", "P")
    if slot <= stages:
        return f"phi_{first.lower()}{slot}"
    if slot == stages + 1:
        return None
    return f"phi_{second.lower()}{2 * stages + 2 - slot}"


def add_interval(phases, name, on, off):
    intervals = phases.setdefault(name, [])
    if intervals and on <= intervals[-1][1]:
        intervals[-1] = (intervals[-1][0], max(off, intervals[-1][1]))
    else:
        intervals.append((on, off))


def schedule(stages, flips=FLIPS, slot=SLOT_S, gap=GAP_S, window=WINDOW_S):
    """Flips of alternating sign, VP high first, at operating timing, then one with windows."""
    timeline = Timeline(stages, [])
    start = 0.0
    for index in range(flips + 1):
        sign = "p" if index % 2 == 0 else "n"
        held, opposite = ("phi_0n", "phi_0p") if sign == "p" else ("phi_0p", "phi_0n")
        on_time = slot - gap if index < flips else window
        slot_length = on_time + gap
        slot_starts = [start + slot + k * slot_length for k in range(2 * stages + 1)]
        end = slot_starts[-1] + slot_length
        add_interval(timeline.phases, f"conduct_{sign}", start, start + slot - gap)
        for number, slot_start in enumerate(slot_starts, 1):
            phase = slot_phase(sign, stages, number)
            if phase is not None:
                add_interval(timeline.phases, phase, slot_start, slot_start + on_time)
        short = slot_starts[stages]
        add_interval(timeline.phases, held, start, short + on_time)
        add_interval(timeline.phases, opposite, short, end)
        timeline.flips.append(Flip(sign, start, slot_starts, on_time, end))
        start = end
    timeline.stop = start
    return timeline


def pwl(intervals, high, stop, edge=EDGE_S):
    points = [(0.0, high if intervals and intervals[0][0] <= 0.0 else 0.0)]
    for on, off in intervals:
        if on > 0.0:
            points += [(on, 0.0), (on + edge, high)]
        if off < stop:
            points += [(off, high), (off + edge, 0.0)]
    return "pwl(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def port_net(port):
    port = port.lower()
    return "0" if port == "vss" else port


def setup_text(instance, ports, timeline, setting, v_rec):
    v_0 = v_rec + instance.diode_drop
    lines = [f"* {instance.name}, {timeline.stages} stages, V0 {v_0:.4f} V",
             f".param v_rec={v_rec:.6g} v_0={v_0:.6g} c_p={instance.c_p:.6g}",
             f"Xdut {' '.join(port_net(port) for port in ports)} {instance.name}"]
    for name in sorted(timeline.phases):
        high = 1.0 if name.startswith("conduct") else setting.vdd_lv
        lines.append(f"V{name} {name} 0 {pwl(timeline.phases[name], high, timeline.stop)}")
    phase_ports = {port_net(port) for port in ports if port.lower().startswith("phi_")}
    for name in sorted(phase_ports - set(timeline.phases)):
        lines.append(f"V{name} {name} 0 0")
    lines.append(".ic " + " ".join(f"v(xdut.plate{k})={fraction * v_0:.6g}"
                                   for k, fraction in enumerate(instance.fractions, 1)))
    lines.append(f".tran {TSTEP_S:g} {timeline.stop:.9g} 0 {TMAX_S:g}")
    return "\n".join(lines) + "\n"


# waveform arithmetic

def value_at(time, values, t):
    if t < time[0] or t > time[-1]:
        raise BenchError(f"{t:.9g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (t - time[low]) / span


def integral(time, values, start, stop):
    total = 0.0
    points = [(t, v) for t, v in zip(time, values) if start < t < stop]
    points = [(start, value_at(time, values, start))] + points + [(stop, value_at(time, values, stop))]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        total += (v1 + v0) * (t1 - t0) / 2
    return total


def flip_efficiency(time, v_pt, flip):
    before = value_at(time, v_pt, flip.before)
    after = value_at(time, v_pt, flip.after)
    if abs(before) < STEP_FLOOR_V:
        raise BenchError(f"V_PT before the flip at {flip.start:.6g} s is {before:.3g} V")
    return -after / before


def settling_time(time, values, start, window):
    """Time from the slot's start until the node stays within 1 % of its step; the whole window
    when it never settles."""
    stop = start + window
    initial = value_at(time, values, start)
    final = value_at(time, values, stop)
    step = final - initial
    if abs(step) < STEP_FLOOR_V:
        return window
    band = SETTLED * abs(step)
    settled_at = start
    points = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if abs(v0 - final) > band >= abs(v1 - final):
            # the band's edge, between the last point outside it and the first inside
            edge = final + band if v0 > final else final - band
            settled_at = t0 + (t1 - t0) * (edge - v0) / (v1 - v0)
        elif abs(v1 - final) > band:
            settled_at = t1
    if settled_at - start > STILL_MOVING * window:
        return window
    return settled_at - start


def converged(etas, sign):
    """The last flip of one sign, once it agrees with the one before it to CONVERGED."""
    values = [eta for flip_sign, eta in etas if flip_sign == sign]
    if len(values) < 2:
        raise BenchError(f"fewer than two flips of sign {sign}")
    if not abs(values[-1] - values[-2]) < CONVERGED:
        listed = ", ".join(f"{eta:.4f}" for eta in values)
        raise BenchError(f"eta_{sign} has not settled to {CONVERGED} after {len(etas)} flips: {listed}")
    return values[-1]


def efficiencies(etas, predicted):
    eta_p = converged(etas, "p")
    eta_n = converged(etas, "n")
    eta_f = min(eta_p, eta_n)
    return {"eta_p": eta_p, "eta_n": eta_n, "eta_f": eta_f, "eta_err": abs(eta_f - predicted)}


def drive_energy(energies):
    """The larger of the flips' driver energies."""
    if not energies:
        raise BenchError("no flip to take the driver energy from")
    return max(energies)


def sequence_time(settles):
    return sum(settle + GAP_S for settle in settles)


def figures(columns, timeline, setting, instance):
    time, v_p, v_n, i_hv, i_lv = columns
    v_pt = [p - n for p, n in zip(v_p, v_n)]
    operating = timeline.flips[:-1]
    etas = [(flip.sign, flip_efficiency(time, v_pt, flip)) for flip in operating]
    if setting.capacitor not in instance.eta_by_corner:
        raise BenchError(f"the sizing report has no eta_F at capacitor corner {setting.capacitor}")
    predicted = instance.eta_by_corner[setting.capacitor]
    result = efficiencies(etas, predicted)

    # driver energy of the last flip of each sign, quiescent current included
    energies = []
    for flip in operating[-2:]:
        start, stop = flip.slot_starts[0], flip.end
        energies.append(-setting.vdd_hv * integral(time, i_hv, start, stop)
                        - setting.vdd_lv * integral(time, i_lv, start, stop))
    result["e_drv_pj"] = drive_energy(energies) * 1e12

    # Settling is read on V_PT, not on the terminal being switched: that terminal settles in
    # nanoseconds while the held one, pulled below VSS through Cp, still recovers through its
    # ground switch, and the slot is done only when both are.
    window_flip = timeline.flips[-1]
    settles = [settling_time(time, v_pt, slot_start, window_flip.on_time)
               for slot_start in window_flip.slot_starts]
    result["t_seq_us"] = sequence_time(settles) * 1e6
    return result, etas, settles, predicted


def run(instance, setting, report=print, rs_int=0.0):
    ngspice_run.prepare(setting.folder, setting.startup(instance.kit))
    diodes = ngspice_run.copy_netlist(setting.netlist, setting.folder / "cells.spice", rs_int=rs_int)
    ports = ngspice_run.subckt_ports(setting.folder / "cells.spice", instance.name)
    if setting.header.resolve() != (setting.folder / "header.spice").resolve():
        shutil.copyfile(setting.header, setting.folder / "header.spice")
    timeline = schedule(instance.stages)
    v_rec = FLIP_VREC_V[instance.kit]
    (setting.folder / "flip_setup.spice").write_text(setup_text(instance, ports, timeline, setting, v_rec))
    deck = setting.folder / "flip.sp"
    shutil.copyfile(DECK, deck)
    (setting.folder / "flip.dat").unlink(missing_ok=True)

    try:
        _, cpu, _ = ngspice_run.run(deck, ACCEPTED_POINTS)
    except ngspice_run.NgspiceError as error:
        raise BenchError(str(error)) from None
    columns = ngspice_run.read_columns(setting.folder / "flip.dat", COLUMNS)
    result, etas, slots, predicted = figures(columns, timeline, setting, instance)

    report(f"flip bench: {instance.name} at {setting.corner}, rs_int set to {rs_int:g} on {diodes} rectifier "
           f"diode instances, ngspice {cpu:.1f} s of CPU")
    report("flips: " + ", ".join(f"{sign} {eta:.5f}" for sign, eta in etas))
    report("settling per slot (us): " + " ".join(f"{slot * 1e6:.3f}" for slot in slots))
    report(f"predicted eta_F at capacitor corner {setting.capacitor}: {predicted:.6f}")
    for name in FIGURES:
        report(f"{name} = {result[name]:.6g}")
    report(f"cpu_s = {cpu:.1f}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Flip bench on an extracted bigflip instance.")
    parser.add_argument("--cell", default="bigflip_sky130_n4", help="instance name")
    parser.add_argument("--netlist", type=Path, help="netlist to simulate outside signoff")
    parser.add_argument("--corner", default="tt", help="corner of the limits file outside signoff")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    parser.add_argument("--out", type=Path, help="run folder outside signoff")
    parser.add_argument("--diode-rs-int", type=float, default=0.0,
                        help="rs_int of the rectifier diodes, for the run that shows it moves no figure")
    arguments = parser.parse_args(argv)
    try:
        instance = load_instance(arguments.cell)
        setting = ngspice_run.from_signoff()
        if setting is None:
            netlist = arguments.netlist or REPO / "build" / "extracted" / f"{arguments.cell}.spice"
            out = arguments.out or REPO / "build" / "benches" / f"flip_{arguments.cell}_{arguments.corner}"
            setting = ngspice_run.standalone(arguments.limits, arguments.corner, netlist, out,
                                             ngspice_run.pdk_root(), kit=instance.kit)
        run(instance, setting, rs_int=arguments.diode_rs_int)
    except BenchError as error:
        print(f"flip: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
