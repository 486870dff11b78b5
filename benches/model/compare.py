#!/usr/bin/env python3
"""The Verilog-A model of each instance against the transistor-level figures it stands for.

At every locked corner we run the model's benches (benches/model/run.py) and read the same figures
of the extracted block: from CI's sign-off run on SKY130, and from make check-fingers on SG13G2,
whose model carries the flying capacitors' fingers at their field value. Each figure must lie
within its tolerance of the block's. A figure that either side cannot give, a garbled file or a
failed model run is an error, never a pass, and any miss or error makes the exit status non-zero.
"""

import argparse
import dataclasses
import json
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import finger_check  # noqa: E402
import ngspice_run  # noqa: E402
import power  # noqa: E402
import power_model  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cards  # noqa: E402
import run as model  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "build" / "model_check"
SIGNOFF_RUNS = REPO / "build" / "signoff"
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")


@dataclasses.dataclass(frozen=True)
class Tolerance:
    limit: float
    relative: bool

    def text(self):
        return f"{self.limit * 100:g} %" if self.relative else f"{self.limit:g}"


POINT = "power.p_net_uw"
TOLERANCES = {
    "flip.eta_f": Tolerance(0.01, relative=False),
    "flip.t_seq_us": Tolerance(0.15, relative=True),
    "flip.e_drv_pj": Tolerance(0.10, relative=True),
    "leak.loss_pct": Tolerance(0.20, relative=True),
    "leak_below.loss_pct": Tolerance(0.20, relative=True),
    "power.p_idle_uw": Tolerance(0.03, relative=True),
    "power.p_idle_drv_uw": Tolerance(0.03, relative=True),
    POINT: Tolerance(0.03, relative=True),
}
# figures that the flip and leak benches print, by bench
PRINTED = {"flip": ["eta_f", "t_seq_us", "e_drv_pj"], "leak": ["loss_pct"], "leak_below": ["loss_pct"]}


def point_name(v_rec):
    return f"{POINT}@{v_rec:.3f}"


def tolerance_of(figure):
    return TOLERANCES[figure.split("@")[0]]


def judged(figure):
    return figure in TOLERANCES and figure != POINT or figure.startswith(POINT + "@")


# the transistor-level side

@dataclasses.dataclass(frozen=True)
class Reference:
    """Where the transistor-level figures of an instance lie: one folder per bench and corner,
    each with the bench's printed lines in `log`, and the power record in the power folder."""
    what: str
    root: Path
    log: str
    folders: dict

    def folder(self, bench, corner, leak_temp):
        return self.root / self.folders[bench].format(corner=corner, temp=f"{leak_temp:g}")

    @property
    def report(self):
        return self.root / "report.json"


def sign_off_run(cell, runs=SIGNOFF_RUNS):
    return Reference("sign-off run", Path(runs) / cell, "command.log",
                     {"flip": "spec/flip/{corner}", "leak": "spec/leak/{corner}_temp_{temp}",
                      "leak_below": "spec/leak_below/{corner}", "power": "spec/power/{corner}"})


def finger_check_run(cell, runs=finger_check.OUT):
    return Reference("finger check", Path(runs), finger_check.REPORT,
                     {bench: finger_check.folder_name(bench, "{corner}") for bench in finger_check.BENCHES})


REFERENCES = {"sky130": sign_off_run, "sg13g2": finger_check_run}


@dataclasses.dataclass
class Figures:
    """One side's figures at one corner, and why the others are missing: `errors` is keyed by
    bench, or by "*" for a failure of every bench."""
    values: dict = dataclasses.field(default_factory=dict)
    errors: dict = dataclasses.field(default_factory=dict)

    def missing(self, figure, label):
        bench = figure.split(".")[0]
        return self.errors.get(bench) or self.errors.get("*") or f"the {label} gives no {figure}"


def read_verdict(path):
    """The verdict of the run that wrote the figures."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error!r}") from None
    if verdict not in VERDICTS:
        raise BenchError(f"{path}: the verdict is {verdict!r}, not one of {', '.join(VERDICTS)}")
    return verdict


def read_printed(path, names):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        return ngspice_run.read_figures(path.read_text(errors="replace"), names)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def read_record(path):
    """A power.json, strictly: every key once."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        return json.loads(path.read_text(), object_pairs_hook=power_model.unique_keys)
    except (OSError, ValueError, BenchError) as error:
        raise BenchError(f"{path}: {error}") from None


def record_figures(record, where):
    """The idle point's powers and each bias-flip point's net power from a power record."""
    try:
        idle = power_model.entry(record, "idle", where)
        values = {"power.p_idle_uw": power_model.json_number(idle, "p_rec_uw", "idle"),
                  "power.p_idle_drv_uw": power_model.json_number(idle, "p_drv_uw", "idle")}
        points = power_model.entry(record, "flip", where)
        if not isinstance(points, list):
            raise BenchError("flip is not a list of points")
        for index, point in enumerate(points):
            name = point_name(power_model.json_number(point, "vrec_v", f"flip[{index}]"))
            if name in values:
                raise BenchError(f"two bias-flip points at {name.split('@')[1]} V")
            values[name] = power_model.json_number(point, "p_net_uw", f"flip[{index}]")
    except BenchError as error:
        raise BenchError(f"{where}: {error}") from None
    return values


def block_figures(reference, corner, leak_temp):
    """The transistor-level figures at one corner."""
    side = Figures()
    for bench, names in PRINTED.items():
        path = reference.folder(bench, corner, leak_temp) / reference.log
        try:
            found = read_printed(path, names)
            side.values.update({f"{bench}.{name}": value for name, value in found.items()})
        except BenchError as error:
            side.errors[bench] = str(error)
    path = reference.folder("power", corner, leak_temp) / "power.json"
    try:
        side.values.update(record_figures(read_record(path), str(path)))
    except BenchError as error:
        side.errors["power"] = str(error)
    return side


# the model's side

def model_figures(cell, corner, out, record_path, library=None, osdi=None):
    """The model's figures at one corner, run into `out`; a run that fails fails every figure."""
    side = Figures()
    lines = []
    out = Path(out)
    try:
        record = read_record(record_path)
        figures, cpu = model.run(cell, corner, out, record, library, osdi, lines)
    except (BenchError, OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        side.errors["*"] = f"the model's run at {corner} failed: {error}"
        return side, {}
    finally:
        if out.is_dir():
            (out / "run.txt").write_text("\n".join(lines) + "\n")
    side.values.update(figures)
    return side, cpu


# judgement

@dataclasses.dataclass(frozen=True)
class Row:
    cell: str
    corner: str
    figure: str
    block: float | None
    model: float | None
    error: float | None
    tolerance: str
    status: str
    note: str = ""

    def error_text(self):
        if self.error is None:
            return ""
        if not tolerance_of(self.figure).relative:
            return f"{self.error:+.4f}"
        return f"{self.error * 100:+.2f} %" if abs(self.error) < 10.0 else f"{self.error * 100:+.3g} %"


def judge(figure, block, model_value):
    """The model's error against the block and whether it lies within the figure's tolerance."""
    tolerance = tolerance_of(figure)
    if tolerance.relative:
        if block == 0.0:
            raise BenchError("the block's value is zero, so the model has no relative error")
        error = (model_value - block) / abs(block)
    else:
        error = model_value - block
    return error, abs(error) <= tolerance.limit


def figure_order(figure):
    name, _, v_rec = figure.partition("@")
    return list(TOLERANCES).index(name), float(v_rec or 0.0)


def compare_corner(cell, corner, expected, block, model_side, trouble=None):
    """One row for each expected figure and each figure either side gives. `trouble` fails
    every row, for a reference whose verdict cannot be read."""
    names = set(expected) | {name for side in (block, model_side) for name in side.values if judged(name)}
    rows = []
    for figure in sorted(names, key=figure_order):
        tolerance = tolerance_of(figure).text()
        values = [side.values.get(figure) for side in (block, model_side)]
        problems = [side.missing(figure, label) for side, label in ((block, "block"), (model_side, "model"))
                    if figure not in side.values]
        error = None
        if not problems:
            try:
                error, held = judge(figure, *values)
            except BenchError as failure:
                problems.append(str(failure))
        if trouble:
            problems.insert(0, trouble)
        if problems:
            rows.append(Row(cell, corner, figure, *values, error, tolerance, "error", "; ".join(problems)))
        else:
            rows.append(Row(cell, corner, figure, *values, error, tolerance, "pass" if held else "miss"))
    return rows


# an instance

def instance_plan(cell):
    """The instance's kit, locked corners, leak temperature and expected figures. Every name comes
    from committed files, so that the list is known before anything runs."""
    limits = cards.load_limits(cards.INSTANCES[cell])
    kit = cards.kit_of(limits)
    leak_temps = {float(temp) for row in limits.get("spec", []) if row.get("name") == cards.LEAK_ROW
                  for temp in row.get("at", {}).get("temp", [])}
    if leak_temps != {model.LEAK_TEMP}:
        raise BenchError(f"{cards.INSTANCES[cell]}: the leak row holds at {sorted(leak_temps)} C, the model's "
                         f"leak run at {model.LEAK_TEMP:g} C")
    with open(REPO / "kits" / f"{kit}.toml", "rb") as handle:
        v_rec_max = float(tomllib.load(handle)["limits"]["vrec_max_v"])
    grid = power.flip_grid(v_rec_max, power.FLIP_POINTS[kit])
    expected = [name for name in TOLERANCES if name != POINT] + [point_name(v_rec) for v_rec in grid]
    return kit, [corner["name"] for corner in limits["corner"]], model.LEAK_TEMP, expected


def instance_rows(cell, reference, expected, sides):
    """The verdict of the reference run and every row of an instance; `sides` holds the block's
    and the model's figures by corner."""
    try:
        verdict, trouble = read_verdict(reference.report), None
    except BenchError as error:
        verdict, trouble = None, str(error)
    rows = []
    for corner, (block, model_side) in sides.items():
        rows += compare_corner(cell, corner, expected, block, model_side, trouble)
    return verdict, rows


def corner_job(job):
    cell, corner, reference, leak_temp, out, library, osdi = job
    block = block_figures(reference, corner, leak_temp)
    record = reference.folder("power", corner, leak_temp) / "power.json"
    model_side, cpu = model_figures(cell, corner, Path(out) / cell / corner, record, library, osdi)
    return cell, corner, block, model_side, cpu


def compare(cells, out=OUT, jobs=4, references=None, library=None, osdi=None, report=print):
    """Every instance at every corner; returns {cell: summary} and writes comparison.json."""
    references = references or {}
    plans, jobs_list, results = {}, [], {}
    for cell in cells:
        kit, corners, leak_temp, expected = instance_plan(cell)
        reference = references.get(cell) or REFERENCES[kit](cell)
        plans[cell] = (reference, corners, expected)
        jobs_list += [(cell, corner, reference, leak_temp, out, library, osdi) for corner in corners]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        for cell, corner, block, model_side, cpu in pool.map(corner_job, jobs_list):
            results[cell, corner] = (block, model_side, cpu)

    summary = {}
    for cell, (reference, corners, expected) in plans.items():
        sides = {corner: results[cell, corner][:2] for corner in corners}
        verdict, rows = instance_rows(cell, reference, expected, sides)
        cpu = {corner: results[cell, corner][2] for corner in corners}
        summary[cell] = {"reference": f"{reference.what} in {shown(reference.root)}", "verdict": verdict,
                         "library": shown(library or REPO / "views" / cell / f"{cell}.cards"),
                         "model_cpu_s": cpu, "rows": rows}
        print_table(cell, summary[cell], report)

    counts = {status: sum(row.status == status for entry in summary.values() for row in entry["rows"])
              for status in ("pass", "miss", "error")}
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "comparison.json").write_text(json.dumps(
        {"instances": {cell: {**entry, "rows": [dataclasses.asdict(row) for row in entry["rows"]]}
                       for cell, entry in summary.items()},
         **counts}, indent=1) + "\n")
    report(f"model check: {counts['pass']} figures within their tolerance, {counts['miss']} missed, "
           f"{counts['error']} errors; {shown(Path(out) / 'comparison.json')}")
    return summary


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def number_text(value):
    return "" if value is None else f"{value:.6g}"


def print_table(cell, entry, report):
    report(f"{cell}: the model in {entry['library']} against the {entry['reference']}, "
           f"verdict {entry['verdict'] or 'unread'}")
    report(f"  {'figure':22s} {'corner':8s} {'block':>12s} {'model':>12s} {'error':>10s} {'tolerance':>9s}  result")
    ordered = sorted(entry["rows"], key=lambda row: figure_order(row.figure))
    for row in ordered:
        report(f"  {row.figure:22s} {row.corner:8s} {number_text(row.block):>12s} {number_text(row.model):>12s} "
               f"{row.error_text():>10s} {row.tolerance:>9s}  {row.status}")
    for row in ordered:
        if row.status == "error":
            report(f"  error, {row.figure} at {row.corner}: {row.note}")
    cpu = {corner: sum(values.values()) for corner, values in entry["model_cpu_s"].items()}
    report("  model CPU: " + ", ".join(f"{corner} {value:.1f} s" for corner, value in cpu.items())
           + f", {sum(cpu.values()):.1f} s of ngspice in all")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The Verilog-A models against their transistor-level figures.")
    parser.add_argument("--cell", action="append", choices=sorted(cards.INSTANCES), help="instance (default all)")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        summary = compare(arguments.cell or list(cards.INSTANCES), arguments.out, arguments.jobs)
    except (BenchError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"model check: error: {error}", file=sys.stderr)
        return 1
    failed = any(row.status != "pass" for entry in summary.values() for row in entry["rows"])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
