#!/usr/bin/env python3
"""The flip, leak and power benches on the Verilog-A model of an instance, at one corner card.

The model runs without the kit's models: its start-up file loads the compiled model alone, its
header sets the temperature and supplies, and its netlist is the card's section of the instance's
library. The power bench has no bf_fbr here, so its idle point takes the V_REC of the extracted
block's baseline maximum from that block's own power record at the same corner.
"""

import argparse
import dataclasses
import json
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import flip  # noqa: E402
import leak  # noqa: E402
import ngspice_run  # noqa: E402
import power  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cards  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
LEAK_TEMP = 85.0
STARTUP = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def section(library, card):
    """The lines of one card's section of a library file, without its .lib and .endl lines."""
    if not Path(library).is_file():
        raise BenchError(f"{library} is missing")
    lines = Path(library).read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if line.split() == [".lib", card]), None)
    if start is None:
        raise BenchError(f"{library} has no card {card}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1] == [".endl"]), None)
    if end is None:
        raise BenchError(f"{library}: card {card} has no .endl")
    return lines[start + 1:end]


def setting_for(cell, card, corner, temp, folder, library, osdi, kit):
    """A bench setting that runs the model at one card."""
    if not Path(osdi).is_file():
        raise BenchError(f"{osdi} is missing; run make views")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = [f"* {cell} model, card {card}", f".temp {temp:g}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "model.spice"
    netlist.write_text("\n".join(section(library, card)) + "\n")
    names = cards.CAPACITOR_NAMES[kit]
    return ngspice_run.Setting(folder, header, netlist, corner["name"], float(corner["vdd"]),
                               float(corner["params"]["vdd_lv"]), float(temp), names[corner.get("cap", "typ")],
                               STARTUP + f"osdi {Path(osdi).resolve()}\n")


def card_name(corner, temp):
    return corner["name"] if float(temp) == float(corner["temp"]) else f"{corner['name']}_{temp:g}c"


def field_values(cell):
    """On SG13G2 the model carries the fingers at their field value, so the flip bench predicts and
    starts from that value's steady state."""
    sizing = json.loads((REPO / "build" / cell / "sizing.json").read_text())
    if "eta_f_field_by_corner" not in sizing:
        return None
    return {"eta_by_corner": {key: float(value) for key, value in sizing["eta_f_field_by_corner"].items()},
            "fractions": [float(value) for value in sizing["steady_state_fractions_field"]]}


def run(cell, corner_name, out, record, library=None, osdi=None, lines=None):
    """Every model figure at one corner; `record` is the extracted block's power record there."""
    limits = cards.load_limits(cards.INSTANCES[cell])
    kit = cards.kit_of(limits)
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if corner_name not in corners:
        raise BenchError(f"{cards.INSTANCES[cell]} has no corner {corner_name}")
    corner = corners[corner_name]
    library = Path(library or REPO / "views" / cell / f"{cell}.cards")
    osdi = Path(osdi or REPO / "build" / cell / f"{cell}.osdi")
    out = Path(out)
    lines = [] if lines is None else lines
    field = field_values(cell)
    figures, cpu = {}, {}

    def at(name, temp):
        return setting_for(cell, card_name(corner, temp), corner, temp, out / name, library, osdi, kit)

    instance = flip.load_instance(cell)
    if field is not None:
        instance = dataclasses.replace(instance, **field)
    result = flip.run(instance, at("flip", corner["temp"]), report=lines.append)
    figures.update({f"flip.{name}": value for name, value in result.items()})
    cpu["flip"] = ngspice_run.read_figures("\n".join(lines), ["cpu_s"])["cpu_s"]

    for name, terminal, temp in (("leak", "held", LEAK_TEMP), ("leak_below", "below", corner["temp"])):
        leak_lines = []
        changes = leak.run(cell, at(name, temp), terminal, report=leak_lines.append)
        figures[f"{name}.loss_pct"] = abs(leak.worst(changes)[1])
        cpu[name] = ngspice_run.read_figures("\n".join(leak_lines), ["cpu_s"])["cpu_s"]
        lines += leak_lines

    power_instance = power.load_instance(cell)
    if field is not None:
        power_instance = dataclasses.replace(power_instance, fractions=field["fractions"])
    power_lines = []
    result = power.run_without_baseline(power_instance, at("power", corner["temp"]), record, report=power_lines.append)
    lines += power_lines
    figures["power.p_idle_uw"] = result["figures"]["p_idle_uw"]
    figures["power.p_idle_drv_uw"] = result["figures"]["p_idle_drv_uw"]
    for point in result["flip"]:
        figures[f"power.p_net_uw@{point['vrec_v']:.3f}"] = point["p_net_uw"]
    cpu["power"] = result["cpu_s"]
    return figures, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="The benches on an instance's Verilog-A model at one corner.")
    parser.add_argument("--cell", required=True, choices=sorted(cards.INSTANCES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", type=Path, required=True, help="the extracted block's power.json at the corner")
    parser.add_argument("--library", type=Path, help="corner cards (default views/INST/INST.cards)")
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)
    out = arguments.out or REPO / "build" / "model_runs" / f"{arguments.cell}_{arguments.corner}"
    try:
        if not arguments.record.is_file():
            raise BenchError(f"{arguments.record} is missing")
        record = json.loads(arguments.record.read_text())
        lines = []
        figures, cpu = run(arguments.cell, arguments.corner, out, record, arguments.library, lines=lines)
    except (BenchError, json.JSONDecodeError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"model run: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    (out / "figures.json").write_text(json.dumps({"figures": figures, "cpu_s": cpu}, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name}: {value:.6g}")
    print(f"model run: {sum(cpu.values()):.1f} s of ngspice CPU, figures in {out / 'figures.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
