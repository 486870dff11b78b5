#!/usr/bin/env python3
"""CPU time of one power-bench period on each instance's Verilog-A model and on its extracted netlist.

Both runs are the bias-flip point at V_REC,max at tt, one period long, with the deck, start
voltages and first try of the power bench. ngspice's rusage gives the analysis time, and wait4
the whole run's CPU time, which on the extracted netlist includes loading the kit's models.
"""

import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ngspice_run  # noqa: E402
import power  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cards  # noqa: E402
import run as model  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "build" / "model_check" / "speed"
CORNER = "tt"
PERIODS = 1
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.MULTILINE)


def timed_deck():
    """The power bench's deck with ngspice's own timing printed after the run."""
    text = power.DECK.read_text()
    timed = text.replace("\nrun\n", "\nrun\nrusage all\n")
    if timed == text:
        raise BenchError(f"{power.DECK} has no run line to time")
    return timed


def one_period(instance, setting):
    """Analysis seconds, CPU seconds and the try that ran one period of the point at V_REC,max."""
    ports, _ = power.prepare(instance, setting, rectifier=False)
    v_d = power.drop_guess(instance, setting.temp)
    deck = setting.folder / "power.sp"
    deck.write_text(timed_deck())

    def attempt_run(attempt):
        text, _ = power.setup_text(instance, "flip", instance.v_rec_max, v_d, PERIODS, attempt, ports, setting)
        (setting.folder / "power_setup.spice").write_text(text)
        log, cpu, _ = ngspice_run.run(deck, power.ACCEPTED_POINTS_PER_PERIOD * PERIODS)
        found = ANALYSIS.findall(log)
        if len(found) != 1:
            raise BenchError(f"{deck}: expected one line of total analysis time, found {len(found)}")
        return ngspice_run.number(found[0], "total analysis time"), cpu

    (analysis, cpu), attempt = power.first_through(power.ATTEMPTS[instance.kit], attempt_run,
                                                   f"one period at {instance.v_rec_max:g} V", [])
    return analysis, cpu, attempt


def measure(cell, out=OUT, library=None, osdi=None):
    limits = cards.load_limits(cards.INSTANCES[cell])
    kit = cards.kit_of(limits)
    corner = next((entry for entry in limits["corner"] if entry["name"] == CORNER), None)
    if corner is None:
        raise BenchError(f"{cards.INSTANCES[cell]} has no corner {CORNER}")
    instance = power.load_instance(cell)
    field = model.field_values(cell)
    if field is not None:
        instance = dataclasses.replace(instance, fractions=field["fractions"])
    library = Path(library or REPO / "views" / cell / f"{cell}.cards")
    osdi = Path(osdi or REPO / "build" / cell / f"{cell}.osdi")
    out = Path(out) / cell

    temp = float(corner["temp"])
    settings = {
        "model": model.setting_for(cell, model.card_name(corner, temp), corner, temp, out / "model", library, osdi, kit),
        "extracted": ngspice_run.at_corner(corner, cards.EXTRACTED[kit] / f"{cell}.spice", out / "extracted",
                                           ngspice_run.pdk_root(), kit=kit),
    }
    result = {}
    for name, setting in settings.items():
        analysis, cpu, attempt = one_period(instance, setting)
        result[name] = {"analysis_s": analysis, "cpu_s": cpu, "try": power.attempt_text(attempt)}
    result["ratio_analysis"] = result["extracted"]["analysis_s"] / result["model"]["analysis_s"]
    result["ratio_cpu"] = result["extracted"]["cpu_s"] / result["model"]["cpu_s"]
    result["v_rec"] = instance.v_rec_max
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of one power-bench period, model against extracted netlist.")
    parser.add_argument("--cell", action="append", choices=sorted(cards.INSTANCES), help="instance (default all)")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    results = {}
    try:
        for cell in arguments.cell or list(cards.INSTANCES):
            result = measure(cell, arguments.out)
            results[cell] = result
            lines = [f"{cell} at {CORNER}, one period of the bias-flip point at {result['v_rec']:g} V:"]
            for name in ("model", "extracted"):
                lines.append(f"  {name:9s} {result[name]['analysis_s']:8.3f} s of analysis, "
                             f"{result[name]['cpu_s']:8.3f} s of CPU in all ({result[name]['try']})")
            lines.append(f"  extracted over model: {result['ratio_analysis']:.1f} in analysis, "
                         f"{result['ratio_cpu']:.1f} in CPU")
            print("\n".join(lines))
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"speed: error: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "speed.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
