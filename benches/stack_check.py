#!/usr/bin/env python3
"""The stacked bank's rows on its extracted netlist less Magic's met4-over-met3 term.

Magic counts met4 over met3 straight through each MiM's own top plate, which in silicon lies
between the two on the top plate's net (study "SKY130 MiM unit: device capacitance and the
met4-over-met3 term"). In the bank that puts about 15 pF between TOP and MID and between MID and
VSS of every stack that silicon does not have. We copy the extracted netlist with the term taken
off each of those capacitors, confirm from the copy that each pair fell by it within 1 %, and run
the stack bench on the copy at every corner of the limits, holding both rows there. The figures
and the verdict go to report.json beside the copy, for the datasheet.
"""

import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
import stack  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
CELL = "bigflip_sky130_stack"
MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"
CONFIRMED = 0.01


def overlap_coefficient(pdk_root):
    """Magic's nominal met4-over-met3 capacitance, in F per um2."""
    path = Path(pdk_root) / MAGIC_TECH
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text(errors="replace")
    start = text.find("# Nominal capacitances")
    end = text.find("\nvariants", start)
    found = re.findall(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)",
                       text[start:end] if start >= 0 and end > start else "", re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path} has no single nominal met4 over met3 overlap")
    return ngspice_run.number(found[0], "the met4 over met3 overlap") * 1e-18


def pairs(bank):
    """The net pairs that each hold one element's MiM area of the term."""
    return [(f"TOP{k}", f"MID{k}") for k in range(1, bank.stacks + 1)] + \
           [(f"MID{k}", "VSS") for k in range(1, bank.stacks + 1)]


def without_term(source, destination, bank, term):
    """Copies the netlist with `term` taken off the largest capacitor of each pair."""
    if not Path(source).is_file():
        raise BenchError(f"netlist {source} is missing")
    lines = Path(source).read_text().splitlines()
    for pair in pairs(bank):
        total, index = ngspice_run.pair_capacitance(lines, pair)
        if index is None:
            raise BenchError(f"{source} has no capacitor between {pair[0]} and {pair[1]}")
        match = ngspice_run.CAPACITOR_LINE.match(lines[index])
        value = ngspice_run.number(match.group(4), match.group(1))
        if value <= term:
            raise BenchError(f"{source}: {match.group(1)} between {pair[0]} and {pair[1]} holds "
                             f"{value * 1e12:.4f} pF, not more than the term of {term * 1e12:.4f} pF")
        lines[index] = f"{match.group(1)} {match.group(2)} {match.group(3)} {value - term:.6g}"
    Path(destination).write_text("\n".join(lines) + "\n")


def confirm(original, copy, bank, term, tolerance=CONFIRMED):
    """Each pair's capacitance in the copy against the original less the term; returns the drops."""
    before = Path(original).read_text().splitlines()
    after = Path(copy).read_text().splitlines()
    drops = {}
    for pair in pairs(bank):
        old, found_old = ngspice_run.pair_capacitance(before, pair)
        new, found_new = ngspice_run.pair_capacitance(after, pair)
        if found_old is None or found_new is None:
            raise BenchError(f"no capacitor between {pair[0]} and {pair[1]} to confirm")
        drop = old - new
        if not abs(drop - term) <= tolerance * term:
            raise BenchError(f"{pair[0]} to {pair[1]} fell by {drop * 1e12:.4f} pF in the copy, not by the "
                             f"term of {term * 1e12:.4f} pF within {tolerance:.0%}")
        drops[pair] = drop
    return drops


def limits(path):
    with open(path, "rb") as handle:
        specification = tomllib.load(handle)
    rows = {row["figure"]: row["max"] for row in specification.get("spec", []) if "max" in row}
    for figure in ("stack.c_err_pct", "stack.v_unit_max"):
        if figure not in rows:
            raise BenchError(f"{path} has no upper limit on {figure}")
    return specification["corner"], rows


def write_summary(path, term, rows, figures, failures):
    part = Path(path).with_name(Path(path).name + ".part")
    part.write_text(json.dumps({
        "cell": CELL, "verdict": "FAIL" if failures else "PASS", "misses": failures,
        "term_pf": term * 1e12, "limits": rows, "figures": figures,
    }, indent=1) + "\n")
    part.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The stacked bank's rows without Magic's MiM overlap term.")
    parser.add_argument("--netlist", type=Path, default=REPO / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--limits", type=Path, default=stack.LIMITS_FILE)
    parser.add_argument("--out", type=Path, default=REPO / "build" / "benches" / "check_stack")
    arguments = parser.parse_args(argv)
    summary = arguments.out / "report.json"
    summary.unlink(missing_ok=True)
    try:
        pdk_root = ngspice_run.pdk_root()
        bank = stack.load_bank(REPO / "build" / CELL / "sizing.json", CELL)
        with open(REPO / "kits" / "sky130.toml", "rb") as handle:
            side = float(tomllib.load(handle)["unit"]["mim_side_um"])
        coefficient = overlap_coefficient(pdk_root)
        term = coefficient * side * side * bank.units_per_element
        arguments.out.mkdir(parents=True, exist_ok=True)
        copy = arguments.out / f"{CELL}_without_overlap.spice"
        without_term(arguments.netlist, copy, bank, term)
        drops = confirm(arguments.netlist, copy, bank, term)
        print(f"check-stack: {coefficient * 1e18:g} aF/um2 over {bank.units_per_element} MiM of {side:g} um a "
              f"side is {term * 1e12:.4f} pF, taken off {len(drops)} pairs and confirmed within {CONFIRMED:.0%}")

        corners, rows = limits(arguments.limits)
        failures = []
        figures = {}
        for corner in corners:
            setting = ngspice_run.at_corner(corner, copy, arguments.out / corner["name"], pdk_root,
                                            low_voltage=False)
            result = stack.run(bank, setting, report=lambda line: None)
            print(f"check-stack: {corner['name']}: c_err_pct = {result.c_err_pct:.4f}, "
                  f"v_unit_max = {result.v_unit_max:.4f}")
            figures[corner["name"]] = {"stack.c_err_pct": result.c_err_pct, "stack.v_unit_max": result.v_unit_max}
            for figure, value in figures[corner["name"]].items():
                if not value <= rows[figure]:
                    failures.append(f"{corner['name']}: {figure} {value:.4f} over {rows[figure]:g}")
    except BenchError as error:
        print(f"check-stack: error: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"check-stack: {failure}", file=sys.stderr)
    write_summary(summary, term, rows, figures, failures)
    return 1 if failures else 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
