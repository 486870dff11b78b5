#!/usr/bin/env python3
"""Leak bench of an extracted bigflip instance: charge a flying capacitor loses over a half period.

Two instances of the block share one ngspice run of benches/leak.sp, one with VP high and one
with VN high. Every top plate and the high terminal start at V_REC,max + V_D, with V_D the kit's
drop at 85 C where the leak row holds, and the low terminal sits on its ground switch with every
other phase low. With --low-terminal below, a source holds the low terminal one such drop under
VSS instead and every phase is low, the passive low side of design-review finding R2.
"""

import argparse
import json
import shutil
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "leak.sp"
LIMITS_FILE = REPO / "signoff" / "bigflip_sky130_n4.limits.toml"
STATES = {"a": ("vp", "vn", "phi_0n"), "b": ("vn", "vp", "phi_0p")}
POINTS = 100
# three times the 112 points of bigflip_sg13g2_n4 below VSS at ff_cold (make check-fingers)
ACCEPTED_POINTS = 336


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
        return {
            "kit": sizing["kit"],
            "stages": int(sizing["stages"]),
            "v_rec_max": float(sizing["vrec_max_v"]),
            "v_d_hot": float(kit["limits"]["diode_drop_hot_v"]),
            "hold": 1.0 / (2.0 * float(case["frequency_hz"])),
        }
    except (OSError, AttributeError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{sizing_path}: {error}") from None


def plate_nodes(stages):
    """Top plates of both instances, as ngspice names them in the columns of `wrdata all`."""
    return [f"x{state}.plate{k}" for state in STATES for k in range(1, stages + 1)]


def setup_text(cell, ports, instance, low_terminal):
    v_plate = instance["v_rec_max"] + instance["v_d_hot"]
    lines = [f"* {cell}, plates and high terminal at {v_plate:.4f} V, low terminal {low_terminal}"]
    for state, (high, low, ground) in STATES.items():
        nets = []
        for port in ports:
            name = port.lower()
            if name == "vss":
                nets.append("0")
            elif name in ("vdd_hv", "vdd_lv"):
                nets.append(name)
            elif name in ("vp", "vn", "vrec"):
                nets.append(f"{name}_{state}")
            elif name == ground and low_terminal == "held":
                nets.append("vdd_lv")
            elif name.startswith("phi_"):
                nets.append("0")
            else:
                raise BenchError(f"port {port} of {cell} is not one the leak bench knows")
        lines.append(f"X{state} {' '.join(nets)} {cell}")
        lines.append(f"Vhigh_{state} {high}_{state} 0 {v_plate:.6g}")
        lines.append(f"Vrec_{state} vrec_{state} 0 {instance['v_rec_max']:.6g}")
        if low_terminal == "below":
            lines.append(f"Vlow_{state} {low}_{state} 0 {-instance['v_d_hot']:.6g}")
    nodes = plate_nodes(instance["stages"])
    lines.append(".save " + " ".join(f"v({node})" for node in nodes))
    lines.append(".ic " + " ".join(f"v({node})={v_plate:.6g}" for node in nodes))
    hold = instance["hold"]
    lines.append(f".tran {hold / POINTS:.6g} {hold:.6g} 0 {hold / POINTS:.6g}")
    return "\n".join(lines) + "\n"


def losses(columns, nodes):
    """Charge change of each plate over the hold, in percent of its start, a loss counted positive."""
    result = {}
    for node, values in zip(nodes, columns[1:]):
        if abs(values[0]) < 1e-3:
            raise BenchError(f"{node} starts at {values[0]:.3g} V")
        result[node] = 100.0 * (values[0] - values[-1]) / values[0]
    return result


def worst(changes):
    """The plate whose charge moved most, gain or loss."""
    if not changes:
        raise BenchError("no plate to judge")
    return max(changes.items(), key=lambda item: abs(item[1]))


def run(cell, setting, low_terminal="held", report=print):
    instance = load_instance(cell)
    ngspice_run.prepare(setting.folder, setting.startup(instance["kit"]))
    diodes = ngspice_run.copy_netlist(setting.netlist, setting.folder / "cells.spice")
    ports = ngspice_run.subckt_ports(setting.folder / "cells.spice", cell)
    if setting.header.resolve() != (setting.folder / "header.spice").resolve():
        shutil.copyfile(setting.header, setting.folder / "header.spice")
    (setting.folder / "leak_setup.spice").write_text(setup_text(cell, ports, instance, low_terminal))
    deck = setting.folder / "leak.sp"
    shutil.copyfile(DECK, deck)
    (setting.folder / "leak.dat").unlink(missing_ok=True)
    try:
        _, cpu, _ = ngspice_run.run(deck, ACCEPTED_POINTS)
    except ngspice_run.NgspiceError as error:
        raise BenchError(str(error)) from None
    nodes = plate_nodes(instance["stages"])
    columns = ngspice_run.read_columns(setting.folder / "leak.dat", nodes)
    if abs(columns[0][-1] - instance["hold"]) > 1e-3 * instance["hold"]:
        raise BenchError(f"the run ends at {columns[0][-1]:.6g} s, not after the hold")
    changes = losses(columns, nodes)
    node, loss = worst(changes)

    report(f"leak bench: {cell} at {setting.corner}, {setting.temp:g} C, low terminal {low_terminal}, "
           f"rs_int set to 0 on {diodes} rectifier diode instances, ngspice {cpu:.1f} s of CPU")
    report("charge lost per plate (%): " + ", ".join(f"{name} {value:.4f}" for name, value in changes.items()))
    report(f"worst plate: {node}, {'loss' if loss >= 0 else 'gain'} of charge")
    report(f"loss_pct = {abs(loss):.6g}")
    report(f"cpu_s = {cpu:.1f}")
    return changes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leak bench on an extracted bigflip instance.")
    parser.add_argument("--cell", default="bigflip_sky130_n4", help="instance name")
    parser.add_argument("--low-terminal", choices=("held", "below"), default="held")
    parser.add_argument("--netlist", type=Path, help="netlist to simulate outside signoff")
    parser.add_argument("--corner", default="tt", help="corner of the limits file outside signoff")
    parser.add_argument("--temp", type=float, default=85.0, help="temperature outside signoff")
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    parser.add_argument("--out", type=Path, help="run folder outside signoff")
    arguments = parser.parse_args(argv)
    try:
        setting = ngspice_run.from_signoff()
        if setting is None:
            netlist = arguments.netlist or REPO / "build" / "extracted" / f"{arguments.cell}.spice"
            out = arguments.out or (REPO / "build" / "benches" /
                                    f"leak_{arguments.cell}_{arguments.corner}_{arguments.low_terminal}")
            setting = ngspice_run.standalone(arguments.limits, arguments.corner, netlist, out,
                                             ngspice_run.pdk_root(), arguments.temp,
                                             kit=load_instance(arguments.cell)["kit"])
        run(arguments.cell, setting, arguments.low_terminal)
    except BenchError as error:
        print(f"leak: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
