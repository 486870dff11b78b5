#!/usr/bin/env python3
"""Runs the block benches once at the corner crossings of benches/crossings.toml, outside CI.

Each crossing runs the flip, power and unloaded benches at its own temperature and the leak bench
at 85 C, where the leak row holds, each in a folder of its own under build/crossings. The figures
are judged against the rows of the locked limits and of the project's configuration, and the
table goes to build/crossings/summary.md.
"""

import argparse
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flip  # noqa: E402
import leak  # noqa: E402
import ngspice_run  # noqa: E402
import power  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
CELL = "bigflip_sky130_n4"
CROSSINGS = Path(__file__).resolve().parent / "crossings.toml"
CONFIGURATION = REPO / "signoff" / f"{CELL}.toml"
LIMITS_FILE = REPO / "signoff" / f"{CELL}.limits.toml"
EXTRACTED = REPO / "build" / "extracted"
BENCHES = ("flip", "leak", "power", "unloaded")
LEAK_TEMP = 85.0


def quiet(_line):
    pass


def one(job):
    """One bench at one crossing; its figures, or the error that stopped it."""
    corner, bench, out = job
    folder = Path(out) / corner["name"] / bench
    try:
        if bench in ("flip", "leak"):
            netlist = EXTRACTED / f"{CELL}.spice"
        else:
            netlist = power.standalone_netlist(CELL, folder.parent / f"{bench}_netlist", extracted=EXTRACTED)
        temp = LEAK_TEMP if bench == "leak" else None
        setting = ngspice_run.at_corner(corner, netlist, folder, ngspice_run.pdk_root(), temp)
        lines = []
        if bench == "flip":
            figures = flip.run(flip.load_instance(CELL), setting, report=lines.append)
        elif bench == "leak":
            leak.run(CELL, setting, "held", report=lines.append)
            figures = ngspice_run.read_figures("\n".join(lines), ["loss_pct"])
        elif bench == "power":
            figures = power.run(power.load_instance(CELL), setting, report=lines.append)
        else:
            figures = power.run_unloaded(power.load_instance(CELL), setting, report=lines.append)
        (folder / "bench.log").write_text("\n".join(lines) + "\n")
        return corner["name"], bench, figures, None
    except BenchError as error:
        return corner["name"], bench, {}, str(error)


def rows():
    """Every row with a bench figure: the locked limits' and the configuration's own."""
    found = []
    for path in (LIMITS_FILE, CONFIGURATION):
        with open(path, "rb") as handle:
            found += [row for row in tomllib.load(handle).get("spec", [])
                      if row["figure"].split(".")[0] in BENCHES]
    return found


def judge(row, value):
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def summary(corners, results):
    names = [corner["name"] for corner in corners]
    table = ["| row | limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in rows():
        bench, figure = row["figure"].split(".")
        limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        cells = []
        for name in names:
            figures, error = results[(name, bench)]
            if error:
                cells.append("failed to run")
            elif figure not in figures:
                cells.append("no figure")
            else:
                cells.append(f"{figures[figure]:.4g} {judge(row, figures[figure])}")
        table.append(f"| {row['name']} | {limit} | " + " | ".join(cells) + " |")
    errors = [f"- {name} {bench}: {error}" for (name, bench), (_, error) in results.items() if error]
    return "\n".join(table + ([""] + errors if errors else [])) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at the corner crossings, outside CI.")
    parser.add_argument("--jobs", type=int, default=2, help="benches run side by side, one ngspice each")
    parser.add_argument("--only", help="one crossing by name")
    parser.add_argument("--out", type=Path, default=REPO / "build" / "crossings")
    arguments = parser.parse_args(argv)
    with open(CROSSINGS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    if arguments.only:
        corners = [corner for corner in corners if corner["name"] == arguments.only]
        if not corners:
            print(f"crossings: error: {CROSSINGS} has no crossing {arguments.only}", file=sys.stderr)
            return 1
    jobs = [(corner, bench, arguments.out) for corner in corners for bench in BENCHES]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        results = {(name, bench): (figures, error) for name, bench, figures, error in pool.map(one, jobs)}
    text = summary(corners, results)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "summary.md").write_text(text)
    print(text, end="")
    failed = any(error for _, error in results.values()) or "missed" in text or "no figure" in text
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
