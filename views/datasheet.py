#!/usr/bin/env python3
"""The datasheet of each hand-over instance, written from its sign-off run and the project's own checks.

For every instance we read signoff's report.json and values.csv, the locked limits and the project's
own rows, signoff/pending, the sizing report, the kit file and the LEF. A measured instance adds the
power model check, the finger check on SG13G2, the Verilog-A model's comparison and speed, the sweep
and the power bench's points, from which we draw its plots. An input that is missing, garbled or at
odds with another stops the run before anything is written.
"""

import argparse
import csv
import fnmatch
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import budget  # noqa: E402
import finger_check  # noqa: E402
import flip  # noqa: E402
import power  # noqa: E402
import power_model  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

MEASURED = ("bigflip_sky130_n4", "bigflip_sky130_n8", "bigflip_sg13g2_n4")
BANKS = ("bigflip_sky130_stack",)
INSTANCES = MEASURED + BANKS
SWEEP_PLOT = "sweep_eta.svg"
SWEEP_STAGES = (1, 2, 4, 8)
KIT_NAMES = {"sky130": "SKY130", "sg13g2": "IHP SG13G2"}
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
CPU_START = "<!-- cpu -->"
CPU_END = "<!-- /cpu -->"
MODEL_CASE = "tests/views/test_model_views.py::test_the_model_holds_the_figure"
CURVE_STEP_V = 0.05
NO_VALUE = "—"

# significant digits by figure kind, the part of the figure's name after its bench
DIGITS = {
    "eta_f": 4, "eta_err": 2, "t_seq_us": 3, "e_drv_pj": 3, "loss_pct": 3, "p_ratio": 3,
    "v_headroom": 3, "vrec_max": 4, "c_err_pct": 3, "v_unit_max": 4, "area_um2": 6,
}
ERROR_DIGITS = 2
CPU_DIGITS = 3

MODEL_FIGURES = {
    "flip.eta_f": "flip efficiency",
    "flip.t_seq_us": "flip sequence time",
    "flip.e_drv_pj": "driver energy per flip",
    "leak.loss_pct": "leak, held at the leak row's temperature",
    "leak_below.loss_pct": "leak, low terminal one diode drop under VSS",
    "power.p_idle_uw": "power into VREC, every phase low",
    "power.p_idle_drv_uw": "supply draw, every phase low",
    "power.p_net_uw": "net power, every bias-flip point",
}

# The locked wording of a row, which we may not edit, followed by what its bench leaves out.
ABOUT_MORE = {
    "leak.loss_pct": ", with every top plate and the high terminal at V_REC,max + V_D; in operation the lower "
                     "plates sit under the moving terminal and lose more than this",
}

# domain and function of each port by name, where k is the capacitor's number
PORTS = (
    (r"VP|VN", "analog", "transducer terminal"),
    (r"VREC", "analog", "rectified output, to the storage capacitor"),
    (r"VSS", NO_VALUE, "ground and substrate, and every capacitor's bottom plate"),
    (r"VDD_HV", "HV", "switch drivers and the pass devices' wells"),
    (r"VDD_LV", "LV", "level-shifter inputs"),
    (r"PHI_P\d+", "LV", "closes SP_k, top plate k to VP"),
    (r"PHI_N\d+", "LV", "closes SN_k, top plate k to VN"),
    (r"PHI_0P", "LV", "closes S0P, VP to VSS"),
    (r"PHI_0N", "LV", "closes S0N, VN to VSS"),
    (r"TOP\d+", "analog", "top plate of capacitor k"),
    (r"MID\d+", "analog", "midpoint of capacitor k, between its two elements"),
)


class DatasheetError(Exception):
    pass


# numbers

def significant(value, digits):
    """The value rounded to the given significant digits, in plain notation."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise DatasheetError(f"{value!r} is not a number to print")
    if value == 0:
        return "0"
    text = f"{value:.{digits - 1}e}"
    exponent = int(text.split("e")[1])
    return f"{float(text):.{max(digits - 1 - exponent, 0)}f}"


def digits_of(figure):
    kind = figure.split(".")[-1]
    if kind not in DIGITS:
        raise DatasheetError(f"no printed digits are set for figures of kind {kind} ({figure})")
    return DIGITS[kind]


def decimals(text):
    return len(text.split(".")[1]) if "." in text else 0


def margin_text(margin, value_text):
    """The margin to the decimals of the printed value, so that it moves only when the value does."""
    if margin == 0:
        return "0"
    return f"{margin:.{decimals(value_text)}f}"


def signed(value, digits=ERROR_DIGITS):
    text = significant(value, digits)
    return text if text.startswith("-") or text == "0" else "+" + text


def limit_number(value):
    return f"{value:g}"


def with_unit(text, unit):
    return text if unit in ("", "1") else f"{text} {unit}"


# reading

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_json(path):
    text = read_text(path)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def read_toml(path):
    text = read_text(path)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is {value!r}, not a number")
    return float(value)


def entry(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise DatasheetError(f"{where} has no {key}")
    return table[key]


@dataclass
class Report:
    name: str
    version: str
    verdict: str
    figures: dict
    checks: dict
    items: dict
    stretch: dict
    inputs: dict

    @property
    def rows(self):
        names = {key[len("spec."):] for key in self.figures if key.startswith("spec.")}
        return names | (set(self.items) - {"corners"})


STRETCH_NOTE = re.compile(r"^stretch row (\S+), (\w+): ")


def read_report(path, name):
    """signoff's report.json of one configuration."""
    data = read_json(path)
    try:
        if entry(data, "name", "the report") != name:
            raise DatasheetError(f"it is the report of {data['name']}, not of {name}")
        verdict = entry(data, "verdict", "the report")
        if verdict not in VERDICTS:
            raise DatasheetError(f"verdict {verdict!r} is none of {', '.join(VERDICTS)}")
        figures = {key: number(value, f"figures.{key}") for key, value in entry(data, "figures", "the report").items()}
        checks = {}
        for check, body in entry(data, "checks", "the report").items():
            checks[check] = {"status": str(entry(body, "status", f"checks.{check}")),
                             "items": {str(entry(item, "name", f"an item of {check}")): item
                                       for item in entry(body, "items", f"checks.{check}")},
                             "notes": [str(note) for note in entry(body, "notes", f"checks.{check}")]}
        spec = entry(checks, "spec", "checks")
        for item in spec["items"].values():
            entry(item, "status", "a spec item")
        stretch = {}
        for note in spec["notes"]:
            match = STRETCH_NOTE.match(note)
            if match:
                stretch[match.group(1)] = match.group(2)
        inputs = entry(data, "inputs", "the report")
        if not isinstance(inputs, dict) or not all(isinstance(value, str) for value in inputs.values()):
            raise DatasheetError("inputs is not a table of hashes")
        return Report(name, str(entry(data, "version", "the report")), verdict, figures, checks,
                      spec["items"], stretch, inputs)
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {error}") from None
    except (AttributeError, TypeError) as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None


def read_values(path):
    """values.csv: {row: [(where, value, unit)]} in the file's order."""
    text = read_text(path)
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = {}
    seen = set()
    for line, cells in enumerate(rows[1:], 2):
        if len(cells) != 5:
            raise DatasheetError(f"{path} line {line}: {len(cells)} cells, not 5")
        row, where, value, unit, _ = cells
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {line}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {line}: {row} at {where} is {value}, not a finite number")
        if (row, where) in seen:
            raise DatasheetError(f"{path} line {line}: {row} at {where} is given twice")
        seen.add((row, where))
        values.setdefault(row, []).append((where, value, unit))
    return values


# rows

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    samples: int = 0
    own: bool = False

    @property
    def bounded(self):
        return self.minimum is not None or self.maximum is not None

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {limit_number(self.minimum)}")
        if self.maximum is not None:
            parts.append(f"at most {limit_number(self.maximum)}")
        return with_unit(" and ".join(parts), self.unit) if parts else "none"


def rows_of(specification, own, where):
    rows = []
    for spec in specification.get("spec", []):
        try:
            rows.append(Row(
                spec["name"], spec["figure"], str(spec.get("unit", "")), str(spec.get("about", "")),
                float(spec["min"]) if "min" in spec else None, float(spec["max"]) if "max" in spec else None,
                bool(spec.get("stretch", False)), int(spec.get("samples", 0)), own))
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{where}: a [[spec]] row is garbled: {error!r}") from None
    return rows


@dataclass(frozen=True)
class Entry:
    where: str
    place: str
    sample: int
    condition: str
    value: float


def parse_where(where, corners):
    """The corner (or 'layout'), the sample number and the condition of one values.csv place."""
    match = re.fullmatch(r"(\S+)(?: sample (\d+))?(?: (.+))?", where)
    if not match or match.group(1) not in corners:
        return "layout", None, where
    return match.group(1), int(match.group(2)) if match.group(2) else None, match.group(3) or ""


def margin_of(row, value):
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins) if margins else None


def worst_entry(row, entries):
    """The entry nearest its limit and its margin, the first of equal entries. A row without a limit
    has neither."""
    if not entries:
        raise DatasheetError(f"row {row.name} has no value")
    if not row.bounded:
        return None, None
    worst = min(entries, key=lambda each: margin_of(row, each.value))
    return worst, margin_of(row, worst.value)


@dataclass
class Judged:
    row: Row
    entries: list
    worst: Entry
    margin: float
    verdict: str

    def at(self, corner):
        return [each for each in self.entries if each.place == corner]

    @property
    def sampled(self):
        return [each for each in self.entries if each.sample is not None]


def verdict_of(row, report):
    if row.name in report.items:
        item = report.items[row.name]
        return f"{item['status']}, pending" if item.get("pending") else str(item["status"])
    if row.name in report.stretch:
        return report.stretch[row.name]
    raise DatasheetError(f"report.json gives no verdict for row {row.name}")


def judge_rows(rows, values, report, corners):
    """Every row with its values, worst entry, margin and signoff's verdict. The rows, report.json and
    values.csv must name the same rows, and signoff's figure of a bounded row must be our worst."""
    names = {row.name for row in rows}
    for source, found in (("values.csv", set(values)), ("report.json", report.rows)):
        stray = sorted(found - names)
        if stray:
            raise DatasheetError(f"{source} has row {stray[0]}, which neither the limits nor the project's rows hold")
    judged = []
    for row in rows:
        if row.name not in values:
            raise DatasheetError(f"values.csv has no row {row.name}")
        if f"spec.{row.name}" not in report.figures:
            raise DatasheetError(f"report.json has no row {row.name}")
        entries = []
        for where, value, unit in values[row.name]:
            if unit != row.unit:
                raise DatasheetError(f"values.csv gives {row.name} in {unit!r}, the row is in {row.unit!r}")
            entries.append(Entry(where, *parse_where(where, corners), value))
        places = [each.place for each in entries if each.sample is None]
        samples = len(entries) - len(places)
        if samples != row.samples:
            raise DatasheetError(f"values.csv gives {row.name} {samples} mismatch samples, "
                                 f"the row asks for {row.samples}")
        if not samples and places != ["layout"] and sorted(places) != sorted(corners):
            raise DatasheetError(f"values.csv gives {row.name} at {', '.join(places)}, "
                                 f"not once at each of {', '.join(corners)}")
        worst, margin = worst_entry(row, entries)
        if worst is not None:
            reported = report.figures[f"spec.{row.name}"]
            if not math.isclose(reported, worst.value, rel_tol=1e-5, abs_tol=1e-12):
                raise DatasheetError(f"report.json gives {reported:g} for row {row.name}, "
                                     f"values.csv's worst is {worst.value:g} at {worst.where}")
        judged.append(Judged(row, entries, worst, margin, verdict_of(row, report)))
    return judged


# pending

@dataclass(frozen=True)
class ToolLine:
    key: str
    check: str
    item: str
    text: str


def names_any(text, words):
    return any(re.search(rf"(?<![\w]){re.escape(word)}(?![\w])", text) for word in words)


def tool_lines(text, name, own_rows):
    """The 'tool:' rows and comments of signoff/pending that apply to one instance: a row by its key,
    a comment when it names the instance or one of its own rows."""
    lines = text.splitlines()
    found = []
    index = 0
    while index < len(lines):
        line = lines[index].rstrip()
        if line.startswith("#"):
            body = line[1:].strip()
            if body.startswith("tool:"):
                # A comment has no end marker, so we take it to run to the first line that ends a sentence.
                parts = [body]
                while not parts[-1].endswith(".") and index + 1 < len(lines) and lines[index + 1].startswith("#"):
                    index += 1
                    parts.append(lines[index][1:].strip())
                joined = " ".join(parts)
                if names_any(joined, [name, *own_rows]):
                    found.append(ToolLine(None, None, None, joined))
        elif line.strip():
            match = re.match(r"(\S+)\s+(.*)", line)
            if not match:
                raise DatasheetError(f"signoff/pending line {index + 1} has a key and no reason")
            key, reason = match.groups()
            parts = key.split(":")
            if fnmatch.fnmatchcase(name, parts[0]) and reason.startswith("tool:"):
                found.append(ToolLine(key, parts[1] if len(parts) > 1 else None,
                                      parts[2] if len(parts) > 2 else None, reason))
        index += 1
    return found


# layout

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    layer: str


def read_lef(path, name):
    """Outline and pins of the instance's abstract."""
    text = read_text(path)
    macro = re.search(rf"^\s*MACRO {re.escape(name)}\s*;(.*?)^\s*END {re.escape(name)}\s*$", text, re.M | re.S)
    if not macro:
        raise DatasheetError(f"{path} holds no macro {name}")
    body = macro.group(1)
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body, re.M)
    if not size:
        raise DatasheetError(f"{path}: macro {name} has no SIZE")
    pins = []
    for pin in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        fields = {key: re.search(rf"^\s*{key} (\S+)", pin.group(2), re.M) for key in ("DIRECTION", "USE", "LAYER")}
        if not all(fields.values()):
            raise DatasheetError(f"{path}: pin {pin.group(1)} lacks a direction, use or layer")
        pins.append(Pin(pin.group(1), *(fields[key].group(1) for key in ("DIRECTION", "USE", "LAYER"))))
    if not pins:
        raise DatasheetError(f"{path}: macro {name} has no pin")
    try:
        return (float(size.group(1)), float(size.group(2))), pins
    except ValueError:
        raise DatasheetError(f"{path}: SIZE {size.group(1)} BY {size.group(2)} is not two numbers") from None


def subckt_ports(path, name):
    match = re.search(rf"^\.subckt {re.escape(name)}((?:\s+\S+)+?)\s*$", read_text(path), re.M | re.I)
    if not match:
        raise DatasheetError(f"{path} has no .subckt line for {name}")
    return match.group(1).upper().split()


def port_role(pin):
    for pattern, domain, function in PORTS:
        if re.fullmatch(pattern, pin.name):
            return domain, function
    raise DatasheetError(f"pin {pin.name} has no entry in the port roles")


def port_rows(pins):
    """Table rows of the ports, numbered pins of one kind gathered into a range."""
    rows = []
    for pin in pins:
        domain, function = port_role(pin)
        direction = "supply" if pin.use in ("POWER", "GROUND") else pin.direction.lower()
        numbered = re.fullmatch(r"(.*?)(\d+)", pin.name)
        cells = [direction, domain, pin.layer, function]
        if numbered and rows and rows[-1]["prefix"] == numbered.group(1) and rows[-1]["cells"] == cells:
            rows[-1]["last"] = pin.name
            continue
        rows.append({"first": pin.name, "last": pin.name, "prefix": numbered.group(1) if numbered else None,
                     "cells": cells})
    return [[row["first"] if row["first"] == row["last"] else f"{row['first']} .. {row['last']}", *row["cells"]]
            for row in rows]


# markdown

def cell_text(cell):
    return str(cell).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell_text(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def quote(text):
    return "> " + text.replace("|", "\\|")


def without_cpu(text, where="the datasheet"):
    """The text with its CPU block emptied; a missing, doubled or misordered block fails."""
    lines = text.splitlines()
    if lines.count(CPU_START) != 1 or lines.count(CPU_END) != 1:
        raise DatasheetError(f"{where} has no single CPU block between {CPU_START} and {CPU_END}")
    start, end = lines.index(CPU_START), lines.index(CPU_END)
    if end < start:
        raise DatasheetError(f"{where} closes its CPU block before opening it")
    return "\n".join(lines[:start + 1] + lines[end:]) + "\n"


def row_names(text):
    """The rows that a markdown text gives with their figure: a table row whose second cell is a figure."""
    return {match.group(1) for match in re.finditer(r"^\| (\S+) \| `[^`]+`", text, re.M)}


# one instance's inputs

POWER_MODEL_CHECKED = ("bigflip_sky130_n4", "bigflip_sky130_n8")
FINGER_CHECKED = finger_check.CELL
STACK_CHECKED = "bigflip_sky130_stack"


@dataclass
class Instance:
    name: str
    root: Path
    kit: str
    kit_file: dict
    sizing: dict
    case: dict
    corners: list
    report: Report
    locked: list
    own: list
    tools: list
    outline: tuple
    pins: list
    bench_cpu: float
    extras: dict

    @property
    def build(self):
        return self.root / "build"

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    @property
    def rows(self):
        return self.locked + self.own


def load(root, name):
    """Every input of one instance's datasheet, read and checked against each other."""
    root = Path(root)
    build = root / "build"
    limits = read_toml(root / "signoff" / f"{name}.limits.toml")
    config = read_toml(root / "signoff" / f"{name}.toml")
    sizing = read_json(build / name / "sizing.json")
    kit = entry(sizing, "kit", f"{build / name / 'sizing.json'}")
    kit_file = read_toml(root / "kits" / f"{kit}.toml")
    case = read_toml(root / "tests" / "cases" / f"{entry(sizing, 'case', 'sizing.json')}.toml")
    corners = entry(limits, "corner", f"signoff/{name}.limits.toml")
    names = [corner["name"] for corner in corners]

    runs = build / "signoff" / name
    report = read_report(runs / "report.json", name)
    values = read_values(runs / "spec" / "values.csv")
    locked = rows_of(limits, False, f"signoff/{name}.limits.toml")
    own = rows_of(config, True, f"signoff/{name}.toml")
    judged = judge_rows(locked + own, values, report, names)
    tools = tool_lines(read_text(root / "signoff" / "pending"), name, [row.name for row in own])
    outline, pins = read_lef(root / "views" / name / f"{name}.lef", name)
    ports = subckt_ports(build / name / f"{name}.spice", name)
    if [pin.name.upper() for pin in pins] != ports:
        raise DatasheetError(f"views/{name}/{name}.lef gives its pins as {' '.join(pin.name for pin in pins)}, "
                             f"the .subckt line as {' '.join(ports)}")
    try:
        bench_cpu = sum(sum(runs_.values()) for runs_ in budget.bench_times(runs / "spec").values())
    except BenchError as error:
        raise DatasheetError(str(error)) from None

    instance = Instance(name, root, kit, kit_file, sizing, case, corners, report,
                        judged[:len(locked)], judged[len(locked):], tools, outline, pins, bench_cpu, {})
    if name in MEASURED:
        load_measured(instance)
    if name == STACK_CHECKED:
        instance.extras["stack"] = read_check(build / "benches" / "check_stack" / "report.json", names)
    return instance


def read_check(path, corners):
    """An own check's report.json: its verdict and its figures at every corner."""
    data = read_json(path)
    verdict = entry(data, "verdict", str(path))
    figures = entry(data, "figures", str(path))
    if verdict not in ("PASS", "FAIL") or sorted(figures) != sorted(corners):
        raise DatasheetError(f"{path}: verdict {verdict!r} with figures at {', '.join(figures)}, "
                             f"not PASS or FAIL at {', '.join(corners)}")
    return {"verdict": verdict, "misses": list(data.get("misses", [])), "figures": figures,
            "cpu_s": data.get("total_cpu_s")}


def load_measured(instance):
    build = instance.build
    name = instance.name
    extras = instance.extras
    comparison = read_json(build / "model_check" / "comparison.json")
    extras["model"] = entry(entry(comparison, "instances", "comparison.json"), name, "comparison.json's instances")
    extras["speed"] = read_speed(build / "model_check" / "speed" / "speed.json", name)
    extras["known"] = known_misses(read_text(instance.root / "tests" / "known_misses.md"))
    if name in POWER_MODEL_CHECKED:
        extras["power_model"] = read_power_check(build / "benches" / "power_model" / f"{name}.json")
    if name == FINGER_CHECKED:
        extras["fingers"] = read_check(build / "benches" / "check_fingers" / "report.json", instance.corner_names)
    extras["power"] = {corner: power_points(instance, corner) for corner in instance.corner_names}


def read_speed(path, name):
    """One instance's CPU time for one power-bench period on the model and on the extracted netlist."""
    data = entry(read_json(path), name, str(path))
    try:
        return {"v_rec": number(data["v_rec"], "v_rec"), "ratio_cpu": number(data["ratio_cpu"], "ratio_cpu"),
                "model": number(data["model"]["cpu_s"], "the model's cpu_s"),
                "extracted": number(data["extracted"]["cpu_s"], "the extracted netlist's cpu_s")}
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is garbled: {error!r}") from None


def read_power_check(path):
    """The power model check's record: its worst point, the maximum's place and its verdict."""
    data = read_json(path)
    try:
        flags = [data["passed"], data["maximum"]["bench_bound_limited"]]
        if not all(isinstance(flag, bool) for flag in flags):
            raise DatasheetError(f"passed and bench_bound_limited are {flags}, not true or false")
        return {"corner": str(data["corner"]), "limit_pct": number(data["limit_pct"], "limit_pct"),
                "passed": data["passed"], "bench_bound_limited": data["maximum"]["bench_bound_limited"],
                "bench_vrec_v": number(data["maximum"]["bench_vrec_v"], "bench_vrec_v"),
                "model_vrec_v": number(data["maximum"]["model_vrec_v"], "model_vrec_v"),
                "worst_vrec_v": number(data["worst"]["vrec_v"], "the worst point's vrec_v"),
                "worst_deviation": number(data["worst"]["deviation"], "the worst deviation")}
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is garbled: {error!r}") from None


def known_misses(text):
    return set(re.findall(r"^\| `([^`]+)` \|", text, re.M))


def power_points(instance, corner):
    """The power bench's record at one corner and the flip efficiency that feeds the model there.
    On SG13G2 both come from the finger check, whose flying capacitors are at their field value."""
    build = instance.build
    if instance.name == FINGER_CHECKED:
        path = build / "benches" / "check_fingers" / finger_check.folder_name("power", corner) / "power.json"
        eta = number(instance.extras["fingers"]["figures"][corner].get("flip.eta_f"), f"check_fingers {corner} eta_f")
    else:
        path = build / "signoff" / instance.name / "spec" / "power" / corner / "power.json"
        log = build / "signoff" / instance.name / "spec" / "flip" / corner / "command.log"
        try:
            eta = power_model.read_eta(log)
        except BenchError as error:
            raise DatasheetError(str(error)) from None
    record = read_json(path)
    try:
        if record["corner"] != corner:
            raise DatasheetError(f"it is of corner {record['corner']}")
        flips = [(number(point["vrec_v"], "vrec_v"), number(point["p_net_uw"], "p_net_uw") * 1e3,
                  number(point["v_d"], "v_d")) for point in record["flip"]]
        baseline = [(number(point["vrec_v"], "vrec_v"), number(point["p_rec_uw"], "p_rec_uw") * 1e3)
                    for point in record["fbr"]]
        v_rec_max = number(record["v_rec_max"], "v_rec_max")
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is garbled: {error!r}") from None
    if len(flips) < 2 or not baseline:
        raise DatasheetError(f"{path} has {len(flips)} bias-flip and {len(baseline)} baseline points")
    return {"eta": eta, "flip": sorted(flips), "fbr": sorted(baseline), "v_rec_max": v_rec_max}


def read_sweep(path):
    """eta_F simulated and predicted at every stage count of both kits."""
    data = read_json(path)
    found = {}
    try:
        for stage in data["stages"]:
            if stage["eta"] is None:
                raise DatasheetError(f"{stage['kit']} N = {stage['stages']} has no flip efficiency: "
                                     + "; ".join(stage["errors"]))
            found[(stage["kit"], int(stage["stages"]))] = (number(stage["eta"]["eta_f"], "eta_f"),
                                                            number(stage["eta"]["predicted"], "predicted"))
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path} is garbled: {error!r}") from None
    missing = [f"{kit} N = {n}" for kit in KIT_NAMES for n in SWEEP_STAGES if (kit, n) not in found]
    if missing:
        raise DatasheetError(f"{path} has no run at {', '.join(missing)}")
    return found


# the model's power curve

def tool_power(root, kit, case_path, eta, v_d, vrec):
    bigflip = root / "target" / "release" / "bigflip"
    if not bigflip.is_file():
        raise DatasheetError(f"{bigflip} is missing")
    done = subprocess.run([str(bigflip), "power", "--kit", kit, "--case", str(case_path), "--eta", repr(eta),
                           "--diode-drop", repr(v_d), "--vrec", repr(vrec)],
                          cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        lines = done.stderr.strip().splitlines()
        raise DatasheetError(f"bigflip power exited with {done.returncode}: {lines[-1] if lines else ''}")
    try:
        return power_model.read_model(done.stdout).power_nw
    except BenchError as error:
        raise DatasheetError(str(error)) from None


def interpolated(points, x):
    """Linear between the points, held at either end."""
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def model_curve(instance, corner):
    """The tool's power from the lowest bias-flip point to V_REC,max, fed as the power model check
    feeds it: the flip bench's eta_f at the corner and the drop the power bench saw, linear between
    its points."""
    data = instance.extras["power"][corner]
    drops = [(vrec, v_d) for vrec, _, v_d in data["flip"]]
    start, stop = data["flip"][0][0], data["v_rec_max"]
    count = int(round((stop - start) / CURVE_STEP_V))
    grid = [start + (stop - start) * k / count for k in range(count + 1)] if count else [start]
    case_path = instance.root / "tests" / "cases" / f"{instance.sizing['case']}.toml"
    return [(vrec, tool_power(instance.root, instance.kit, case_path, data["eta"], interpolated(drops, vrec), vrec))
            for vrec in grid]


# sections

def value_text(row, value):
    return significant(value, digits_of(row.figure))


def condition_text(condition):
    parts = []
    for pair in condition.split():
        key, _, value = pair.partition("=")
        parts.append(f"{value} C" if key == "temp" else f"{key} {value}")
    return " and ".join(parts)


def corner_cell(judged, corner):
    found = judged.at(corner)
    if not found:
        return NO_VALUE
    if len(found) > 1:
        worst, _ = worst_entry(judged.row, found) if judged.row.bounded else (found[0], None)
        return value_text(judged.row, worst.value)
    return value_text(judged.row, found[0].value)


def worst_place(each):
    return each.place if each.sample is None else f"{each.place}, sample {each.sample}"


def rows_table(instance, judged_rows):
    corners = instance.corner_names
    header = ["Row", "Figure", "Limit", "Kind", *corners, "Worst", "Margin", "signoff"]
    lines = []
    for judged in judged_rows:
        row = judged.row
        conditions = sorted({each.condition for each in judged.entries if each.place != "layout" and each.condition})
        figure = f"`{row.figure}`" + (f" at {condition_text(conditions[0])}" if len(conditions) == 1 else "")
        kind = "stretch" if row.stretch else "binding"
        if judged.worst is None:
            worst, margin = NO_VALUE, NO_VALUE
        else:
            worst = worst_place(judged.worst)
            margin = margin_text(judged.margin, value_text(row, judged.worst.value))
        lines.append([row.name, figure, row.limit_text(), kind, *(corner_cell(judged, corner) for corner in corners),
                      worst, margin, judged.verdict])
    return table(header, lines)


def sample_sentences(judged_rows):
    sentences = []
    for judged in judged_rows:
        samples = judged.sampled
        if samples:
            low = min(each.value for each in samples)
            high = max(each.value for each in samples)
            corners = sorted({each.place for each in samples})
            low, high = value_text(judged.row, low), value_text(judged.row, high)
            spread = f"which all round to {low}" if low == high else f"which range from {low} to {high}"
            sentences.append(f"signoff judges {judged.row.name} on {len(samples)} mismatch samples at "
                             f"{' and '.join(corners)} alone, {spread}.")
    return " ".join(sentences)


def about_text(row):
    return row.about + ABOUT_MORE.get(row.figure, "")


def about_table(instance):
    return table(["Row", "What it holds"], [[judged.row.name, about_text(judged.row)] for judged in instance.rows])


def is_area(judged):
    return judged.row.figure.endswith(".area_um2")


def specification(instance):
    locked = [judged for judged in instance.locked if not is_area(judged)]
    own = [judged for judged in instance.own if not is_area(judged)]
    intro = (f"The table gives every locked row of signoff/{instance.name}.limits.toml as signoff measured it on "
             f"the extracted netlist at every locked corner. The worst entry is the one nearest its limit, and the "
             f"margin is its distance from the limit, negative where the row is missed. A stretch row gates "
             f"nothing.")
    if len(locked) < len(instance.locked):
        intro += " The area row stands under Area below."
    parts = ["## Specification", intro, rows_table(instance, locked)]
    samples = sample_sentences(locked)
    if samples:
        parts.append(samples)
    parts += ["## The project's own rows",
              f"signoff/{instance.name}.toml adds these rows to the locked ones, and signoff judges them the same way.",
              rows_table(instance, own)]
    samples = sample_sentences(own)
    if samples:
        parts.append(samples)
    parts += ["### What the rows hold", about_table(instance)]
    return parts


def judged_row(instance, name):
    for judged in instance.rows:
        if judged.row.name == name:
            return judged
    raise DatasheetError(f"{instance.name} has no row {name}")


def check_comparison(instance, rows, check, label):
    """signoff's figure and an own check's beside it at every corner, and the check's worst."""
    corners = instance.corner_names
    header = ["Corner"]
    for judged in rows:
        header += [f"{judged.row.name}, signoff", f"{judged.row.name}, {label}"]
    lines = []
    for corner in corners:
        cells = [corner]
        for judged in rows:
            own = entry(check["figures"][corner], judged.row.figure, f"{label} at {corner}")
            cells += [corner_cell(judged, corner), value_text(judged.row, number(own, judged.row.figure))]
        lines.append(cells)
    worst = []
    for judged in rows:
        entries = [Entry(corner, corner, None, "", number(check["figures"][corner][judged.row.figure], corner))
                   for corner in corners]
        each, margin = worst_entry(judged.row, entries)
        text = value_text(judged.row, each.value)
        worst.append(f"{judged.row.name} {with_unit(text, judged.row.unit)} at {each.place} "
                     f"(margin {with_unit(margin_text(margin, text), judged.row.unit)})")
    outcome = "passes" if check["verdict"] == "PASS" else "fails: " + "; ".join(check["misses"])
    entries = "entry is" if len(worst) == 1 else "entries are"
    sentence = f"In {label}, the worst {entries} {join_words(worst)}, and the check {outcome}."
    return [table(header, lines), sentence]


def join_words(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def sample_comparison(instance, line):
    """A row with samples beside the project's row that holds its figure at every corner."""
    parts = []
    for own in instance.own:
        if not names_any(line.text, [own.row.name]):
            continue
        sampled = [judged for judged in instance.locked if judged.row.figure == own.row.figure and judged.sampled]
        if not sampled:
            continue
        locked = sampled[0]
        lines = []
        for corner in instance.corner_names:
            found = locked.at(corner)
            cell = NO_VALUE
            if found:
                worst, _ = worst_entry(locked.row, found)
                cell = f"{value_text(locked.row, worst.value)}, worst of {len(found)} samples"
            lines.append([corner, cell, corner_cell(own, corner)])
        parts.append(table(["Corner", f"{locked.row.name}, signoff", own.row.name], lines))
    return parts


def stand_in(instance, line):
    """What stands beside a 'tool:' line: the own check's figures, or signoff's item."""
    if "make check-fingers" in line.text and "fingers" in instance.extras:
        rows = [judged for judged in instance.locked if judged.row.figure in finger_check.ROWS]
        return check_comparison(instance, rows, instance.extras["fingers"], "make check-fingers")
    if "make check-stack" in line.text and "stack" in instance.extras:
        rows = [judged_row(instance, line.item)] if line.check == "spec" else \
            [judged for judged in instance.locked if judged.row.figure in instance.extras["stack"]["figures"][
                instance.corner_names[0]]]
        return check_comparison(instance, rows, instance.extras["stack"], "make check-stack")
    compared = sample_comparison(instance, line)
    if compared:
        return compared
    if line.check and line.item:
        check = instance.report.checks.get(line.check)
        item = check["items"].get(line.item) if check else None
        if item is None:
            raise DatasheetError(f"signoff/pending names {line.key}, which report.json does not hold")
        return [f"signoff's {line.check} item {line.item} is {item['status']}: {item.get('text', '')}"]
    raise DatasheetError(f"nothing in the build stands beside the pending line: {line.text[:60]}")


def pending_section(instance):
    parts = ["## Where the project's own checks stand in"]
    if not instance.tools:
        parts.append("No 'tool:' line of signoff/pending applies to this instance.")
        return parts
    parts.append("Each 'tool:' line of signoff/pending that applies to this instance says where signoff "
                 "cannot judge the block as it is, and which of the project's own checks stands in. We quote "
                 "each line with what signoff found and, where the own check gives figures, its figures beside "
                 "signoff's.")
    for line in instance.tools:
        parts.append(quote((f"`{line.key}` " if line.key else "") + line.text))
        parts += stand_in(instance, line)
    return parts


def outline_text(instance):
    width, height = instance.outline
    layers = sorted({pin.layer for pin in instance.pins})
    return (f"The outline is {width:g} um by {height:g} um, {width * height / 1e6:.4f} mm2, with its pins on "
            f"{join_words(layers)} (views/{instance.name}/{instance.name}.lef).")


def ports_section(instance):
    return ["## Ports",
            "The ports stand in the order of the .subckt line and the symbol's pins.",
            table(["Port", "Direction", "Domain", "Layer", "Function"], port_rows(instance.pins))]


def phase_duty(instance):
    sizing = instance.sizing
    stages = int(sizing["stages"])
    slots = 2 * stages + 1
    slot_us = flip.SLOT_S * 1e6
    gap_us = flip.GAP_S * 1e6
    v_rec_max = float(sizing["vrec_max_v"])
    charge = 2.0 * float(instance.case["capacitance_pf"]) * 1e-12 * float(instance.case["voc_v"])
    rise_mv = charge / power.STORAGE_F * 1e3
    unloaded = judged_row(instance, "unloaded_vrec")
    peak = value_text(unloaded.row, unloaded.worst.value)
    unloaded = judged_row(instance, "unloaded_headroom")
    headroom = value_text(unloaded.row, unloaded.worst.value)
    driven = flip.schedule(stages).flips[0]
    driven_us = round((driven.end - driven.slot_starts[0]) * 1e6, 6)
    sequence = judged_row(instance, "t_seq").row
    duty = (f"The phase inputs are active high and swing from VSS to VDD_LV. Nothing inside the block makes "
            f"them. When VP is high, a flip closes PHI_P1 to PHI_P{stages} in turn with PHI_0N held, then both "
            f"ground switches for one slot, then PHI_N{stages} down to PHI_N1 with PHI_0P held, and PHI_0P stays "
            f"high until the next zero crossing. The mirror flip exchanges P and N. That is {slots} slots of "
            f"{slot_us:g} us, each ending in a gap of {gap_us:g} us in which every PHI_Pk and PHI_Nk is low.")
    if sequence.maximum is not None and driven_us > sequence.maximum:
        duty += (f" A flip driven this way takes {driven_us:g} us and fails the {limit_number(sequence.maximum)} "
                 f"{sequence.unit} of row {sequence.name}, whose figures hold for the settled phases and their "
                 f"gaps alone.")
    return ["### Driving the phases",
            duty,
            f"The block has no limiter. Whoever drives the phases decides at each zero crossing, before a flip "
            f"starts, and holds every phase low from the first crossing at which V_REC plus one half period's "
            f"rise would pass V_REC,max, {v_rec_max:g} V. Waiting until V_REC reaches V_REC,max is too late, "
            f"since the half period under way still delivers its charge. VREC needs a storage capacitor of at "
            f"least {power.STORAGE_F * 1e9:g} nF, on which one half period of {instance.case['name']} "
            f"raises V_REC by at most {significant(rise_mv, 2)} mV. The rows unloaded_vrec and "
            f"unloaded_headroom check the duty in a run with that capacitor unloaded and a phase source that "
            f"keeps it, where V_REC peaks at {peak} V and the highest signal net stays {headroom} V under VDD_HV "
            f"at the worst corner."]


def supply_rows(instance):
    supply = instance.kit_file["supply"]
    temps = [float(corner["temp"]) for corner in instance.corners]
    typical = next(float(corner["temp"]) for corner in instance.corners if corner["name"] == "tt")
    pins = {pin.name for pin in instance.pins}
    rows = []
    if "VDD_HV" in pins:
        rows.append(["VDD_HV", f"{supply['vdd_hv_min']:g} V", f"{supply['vdd_hv_typ']:g} V",
                     f"{supply['vdd_hv_max']:g} V"])
    if "VDD_LV" in pins:
        rows.append(["VDD_LV", f"{supply['vdd_lv_min']:g} V", f"{supply['vdd_lv_typ']:g} V",
                     f"{supply['vdd_lv_max']:g} V"])
    if "VREC" in pins:
        rows.append(["V_REC", "0 V", NO_VALUE, f"{instance.kit_file['limits']['vrec_max_v']:g} V"])
    if instance.sizing.get("midpoint_v"):
        rows.append(["across a capacitor", "0 V", NO_VALUE, f"{instance.sizing['worst_plate_v']:g} V"])
        rows.append(["midpoint", NO_VALUE, join_words([f"{value:g} V" for value in instance.sizing["midpoint_v"]]),
                     NO_VALUE])
    rows.append(["temperature", f"{min(temps):g} C", f"{typical:g} C", f"{max(temps):g} C"])
    return rows


def corner_rows(instance, supplies):
    rows = []
    for corner in instance.corners:
        parasitics = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        cells = [corner["name"], corner["process"]]
        if "VDD_HV" in supplies:
            cells.append(f"{corner['vdd']:g} V")
        if "VDD_LV" in supplies:
            cells.append(f"{entry(corner.get('params'), 'vdd_lv', 'corner ' + corner['name']):g} V")
        rows.append(cells + [f"{corner['temp']:g} C", parasitics or NO_VALUE])
    return rows


def capacitor_text(instance):
    capacitor = instance.kit_file["capacitor"]
    return (f"{significant(capacitor['density_low_ff_um2'], 3)}, {significant(capacitor['density_typ_ff_um2'], 3)} "
            f"and {significant(capacitor['density_high_ff_um2'], 3)} fF/um2 at the low, typical and high "
            f"capacitor corners, {capacitor['rating_v']:g} V across the plates (kits/{instance.kit}.toml gives "
            f"the rating's source)")


def conditions_section(instance):
    kit = instance.kit_file
    devices = kit["devices"]
    limits = kit["limits"]
    supply = kit["supply"]
    parts = [f"## Operating conditions on {KIT_NAMES[instance.kit]}",
             table(["Quantity", "Min", "Typ", "Max"], supply_rows(instance))]
    if "VREC" in {pin.name for pin in instance.pins}:
        expected = supply["vdd_hv_min"] - limits["diode_drop_cold_v"] - limits["vrec_margin_v"]
        if not math.isclose(expected, limits["vrec_max_v"], abs_tol=1e-9):
            raise DatasheetError(f"kits/{instance.kit}.toml: V_REC,max {limits['vrec_max_v']:g} V is not "
                                 f"VDD_HV,min less the cold drop and the margin, {expected:g} V")
        parts.append(f"V_REC,max is VDD_HV,min less the rectifier's drop at the coldest corner, "
                     f"{limits['diode_drop_cold_v']:g} V, and {limits['vrec_margin_v']:g} V of margin, so the high "
                     f"terminal, one diode drop above V_REC, stays under VDD_HV. Every node of the block stays "
                     f"under VDD_HV, since the PMOS wells sit on VDD_HV. The transducer terminals go about one "
                     f"diode drop below VSS, the low terminal whenever the rectifier's lower diode conducts and "
                     f"the held terminal in the slot of each flip where both ground switches close, when the held "
                     f"ground switch sees more than VDD_HV from gate to channel.")
        parts.append(table(["Part", "Device", "Notes"], [
            ["switches", f"{devices['nmos']}, {devices['pmos']}", f"L at least {devices['min_length_um']:g} um"],
            ["flying capacitors", devices["capacitor"], capacitor_text(instance)],
            ["rectifier diodes", devices["diode"], f"drop {limits['diode_drop_typ_v']:g} V typical, "
                                                   f"{limits['diode_drop_cold_v']:g} V at the cold bound"],
        ]))
    else:
        parts.append(table(["Part", "Device", "Notes"],
                           [["capacitors", devices["capacitor"], capacitor_text(instance)]]))
    supplies = [name for name in ("VDD_HV", "VDD_LV") if name in {pin.name for pin in instance.pins}]
    parts += ["### Locked corners",
              f"signoff/{instance.name}.limits.toml locks these corners, and every figure below is given at each.",
              table(["Corner", "Process", *supplies, "Temperature", "Parasitics"], corner_rows(instance, supplies))]
    held = sorted({(judged.row.name, condition_text(each.condition)) for judged in instance.rows
                   for each in judged.entries if each.condition and each.place != "layout"})
    for name, condition in held:
        parts.append(f"Row {name} runs at {condition} at every corner.")
    return parts


def block_section(instance):
    sizing = instance.sizing
    kit = KIT_NAMES[instance.kit]
    case = instance.case
    unit = instance.kit_file["unit"]
    stages = int(sizing["stages"])
    if instance.name in BANKS:
        text = (f"{instance.name} is a bank of {stages} capacitors of {sizing['flying_capacitance_pf']:g} pF on "
                f"{kit}, built alone with no switch. Each capacitor is {sizing['units_in_series']} elements in "
                f"series, each of {sizing['units_per_element']} MiM units {unit['mim_side_um']:g} um on a side in "
                f"parallel, so that a capacitor holds {sizing['worst_plate_v']:g} V where one unit is rated for "
                f"{sizing['rating_v']:g} V. The midpoints are pins, so that whoever uses the bank biases them, at "
                f"{join_words([f'{value:g} V' for value in sizing['midpoint_v']])} for the full "
                f"{sizing['worst_plate_v']:g} V across a capacitor.")
        return [text, outline_text(instance)]
    text = (f"{instance.name} is the front end of a vibration harvester on {kit}: a synchronized bias-flip "
            f"rectifier with N = {stages} flying capacitors of {sizing['flying_capacitance_pf']:g} pF, each of "
            f"{sizing['units_per_capacitor']} {instance.kit_file['devices']['capacitor']} units "
            f"{unit['mim_side_um']:g} um on a side, {sizing['switch_cells']} switch "
            f"cells with level-shifted drivers, and a passive full-bridge rectifier. At each zero crossing of the "
            f"transducer current the bank takes charge off the transducer one capacitor at a time, the transducer "
            f"is emptied to ground, and the capacitors give the charge back in reverse order, so the transducer's "
            f"voltage changes sign without spending the source's own charge. The bottom plate of every flying "
            f"capacitor is tied to VSS. The bank is sized for the piezoelectric case {case['name']}: "
            f"Cp = {case['capacitance_pf']:g} pF, {case['frequency_hz']:g} Hz and Voc = {case['voc_v']:g} V.")
    parts = [text]
    if "finger_capacitance_pf" in unit:
        parts.append(f"Each unit is a {instance.kit_file['devices']['capacitor']} over metal fingers of its two "
                     f"plates. signoff's extraction counts the fingers at {unit['finger_capacitance_pf']:g} pF a "
                     f"unit, a field solution of the kit's stack at {unit['finger_field_capacitance_pf']:g} pF, so "
                     f"we give the figures that depend on Ck from make check-fingers, at the field value, beside "
                     f"signoff's.")
    parts.append(outline_text(instance))
    return parts


def area_section(instance):
    width, height = instance.outline
    bank = float(instance.sizing["bank_area_um2"])
    parts = ["## Area"]
    rows = [judged for judged in instance.rows if is_area(judged)]
    if rows:
        lines = []
        for judged in rows:
            each = judged.entries[0]
            text = value_text(judged.row, each.value)
            lines.append([judged.row.name, f"`{judged.row.figure}`", judged.row.limit_text(),
                          "stretch" if judged.row.stretch else "binding", text,
                          margin_text(judged.margin, text) if judged.margin is not None else NO_VALUE, judged.verdict])
        parts.append(table(["Row", "Figure", "Limit", "Kind", "Value", "Margin", "signoff"], lines))
    share = significant(100 * bank / (width * height), 3)
    parts.append(f"The capacitors alone take {bank:.0f} um2 by the sizer's count (build/{instance.name}/sizing.json), "
                 f"{share} % of the outline's {width * height:.0f} um2.")
    return parts


def power_section(instance):
    name = instance.name
    parts = ["## Power", f"![Net bias-flip power against V_REC at every corner](power.svg)"]
    source = ("make check-fingers, with the flying capacitors' fingers at their field value, and the baseline "
              "from the sign-off run" if name == FINGER_CHECKED else "the sign-off run")
    parts.append(f"The plot shows the power bench's net bias-flip power at each point of its grid, the bf_fbr "
                 f"baseline alone, and the tool's power model at each corner, all from {source}. The model is fed "
                 f"as the power model check feeds it, with the flip bench's eta_f at that corner and the drop the "
                 f"power bench saw. It gives the power into VREC before the drivers' share is taken off, so it "
                 f"lies above the net points by about that share.")
    if "power_model" in instance.extras:
        check = instance.extras["power_model"]
        place = "on the V_REC,max bound" if check["bench_bound_limited"] else "off the bound"
        parts.append(f"At {check['corner']}, `make check-power-model` finds the power into VREC at every "
                     f"bias-flip point within {signed(check['worst_deviation'] * 100)} % of the model (limit "
                     f"{check['limit_pct']:g} %, worst at {check['worst_vrec_v']:g} V). The bench puts its maximum at "
                     f"{check['bench_vrec_v']:g} V {place}, the model at {check['model_vrec_v']:g} V, and the "
                     f"check {'passes' if check['passed'] else 'fails'}.")
    return parts


def sweep_section(instance, sweep):
    stages = int(instance.sizing["stages"])
    simulated, predicted = sweep[(instance.kit, stages)]
    return ["## Flip efficiency over N",
            f"![eta_F against N on both kits](../{SWEEP_PLOT})",
            f"The sweep writes the tool's netlists at N = 1, 2, 4 and 8 and runs the flip bench on them at tt, "
            f"from the leaf schematics on SKY130 and with signoff's extraction of the leaf cells on SG13G2. At "
            f"N = {stages} on {KIT_NAMES[instance.kit]} ngspice gives eta_F = {significant(simulated, 4)} against "
            f"the tool's {significant(predicted, 4)}."]


def model_rows(instance):
    """The comparison's rows grouped by figure, the bias-flip points as one."""
    model = instance.extras["model"]
    known = instance.extras["known"]
    groups = {}
    for row in entry(model, "rows", "the comparison"):
        if not isinstance(row, dict) or not {"figure", "corner", "error", "tolerance", "status"} <= set(row):
            raise DatasheetError(f"comparison.json is garbled: a row of {instance.name} is {row!r}")
        figure, _, point = str(row["figure"]).partition("@")
        if figure not in MODEL_FIGURES:
            raise DatasheetError(f"comparison.json has figure {figure}, which the datasheet does not name")
        if row["error"] is None or row["status"] not in ("pass", "miss"):
            raise DatasheetError(f"comparison.json: {row['figure']} at {row['corner']} is {row['status']!r}")
        groups.setdefault(figure, []).append((row, point))
    lines = []
    for figure, rows in groups.items():
        tolerance = str(rows[0][0]["tolerance"])
        relative = tolerance.endswith("%")
        worst, point = max(rows, key=lambda pair: abs(pair[0]["error"]))
        error = worst["error"] * 100 if relative else worst["error"]
        place = worst["corner"] + (f", {float(point):g} V" if point else "")
        misses = [row for row, _ in rows if row["status"] == "miss"]
        unknown = [row for row in misses
                   if f"{MODEL_CASE}[{instance.name}-{row['corner']}-{row['figure']}]" not in known]
        if not misses:
            verdict = "pass"
        elif unknown:
            verdict = "miss at " + ", ".join(row["corner"] for row in unknown)
        else:
            verdict = "known miss at " + ", ".join(row["corner"] for row in misses)
        label = MODEL_FIGURES[figure]
        if figure == "leak.loss_pct":
            leak = [judged for judged in instance.rows if judged.row.figure == figure]
            conditions = {each.condition for judged in leak for each in judged.entries if each.condition}
            if len(conditions) == 1:
                label = f"leak, held at {condition_text(conditions.pop())}"
        lines.append([label, f"`{figure}`", tolerance, signed(error) + (" %" if relative else ""), place, verdict])
    return lines


def model_section(instance):
    model = instance.extras["model"]
    reference = ("make check-fingers, whose flying capacitors are at their field value, so the model is the "
                 "silicon estimate" if instance.name == FINGER_CHECKED else "the sign-off run")
    return ["## Verilog-A model",
            f"views/{instance.name}/{instance.name}.va with its corner cards stands in for the block in a "
            f"chip-level run (docs/views.md says how to load it). `make check-model` runs the flip, leak and power "
            f"benches on the model at every locked corner and holds each figure to the block's, here from "
            f"{reference}. The worst error over the corners is model against block, and a known miss is listed "
            f"with its reason in tests/known_misses.md.",
            table(["Figure", "Name", "Tolerance", "Worst error", "At", "Verdict"], model_rows(instance)),
            f"The comparison reads the cards in {model['library']}."]


def cpu_section(instance):
    lines = []
    if instance.name in MEASURED:
        speed = instance.extras["speed"]
        try:
            model_cpu = sum(sum(number(value, "model CPU") for value in corner.values())
                            for corner in instance.extras["model"]["model_cpu_s"].values())
        except (AttributeError, KeyError) as error:
            raise DatasheetError(f"comparison.json gives no model CPU time: {error!r}") from None
        lines += [[f"one power-bench period at {speed['v_rec']:g} V and tt, on the model",
                   f"{significant(speed['model'], CPU_DIGITS)} s"],
                  ["the same period on the extracted netlist", f"{significant(speed['extracted'], CPU_DIGITS)} s"],
                  ["extracted over model", significant(speed["ratio_cpu"], CPU_DIGITS)],
                  ["the model's benches at every corner", f"{significant(model_cpu, CPU_DIGITS)} s"]]
    lines.append(["signoff's benches of this configuration", f"{significant(instance.bench_cpu, CPU_DIGITS)} s"])
    if "fingers" in instance.extras and instance.extras["fingers"]["cpu_s"] is not None:
        lines.append(["make check-fingers", f"{significant(instance.extras['fingers']['cpu_s'], CPU_DIGITS)} s"])
    return ["## CPU time", CPU_START,
            "CPU times move with the machine's load, so they stand in this block, which the staleness test "
            "checks for presence alone. Each is ngspice's CPU time in the same CI run as the figures above.",
            table(["Run", "CPU"], lines), CPU_END]


def run_section(instance):
    report = instance.report
    open_checks = [f"{check} {body['status']}" for check, body in report.checks.items()
                   if body["status"] not in ("pass", "n/a")]
    state = f" with {join_words(open_checks)}" if open_checks else ""
    others = [check for check, used in (("the sweep", instance.name in MEASURED),
                                         ("make check-power-model", instance.name in POWER_MODEL_CHECKED),
                                         ("make check-stack", instance.name == STACK_CHECKED),
                                         ("make check-fingers", instance.name == FINGER_CHECKED),
                                         ("make check-model", instance.name in MEASURED),
                                         ("make views", instance.name in MEASURED)) if used]
    others = join_words(others) if others else ""
    text = (f"Every figure here comes from one CI run of `make test` on a clean clone. signoff {report.version} "
            f"judged {instance.name} SIGNOFF {report.verdict}{state}" + (f", and {others} of that run gave the "
                                                                         f"rest" if others else "")
            + ". A committed file cannot hold its own commit's hash, so CI's log gives the commit and the date of "
              "that run. report.json names the run by these inputs and their SHA-256:")
    rows = [[f"`{path}`", f"`{digest}`"] for path, digest in sorted(report.inputs.items())]
    return ["## The run behind these figures", text, table(["Input", "SHA-256"], rows)]


def datasheet(instance, sweep=None):
    name = instance.name
    parts = [f"<!-- {name}: written by views/datasheet.py from its sign-off run and the build; do not edit. -->",
             f"# {name}"]
    parts += block_section(instance)
    parts += ports_section(instance)
    if name in MEASURED:
        parts += phase_duty(instance)
    parts += conditions_section(instance)
    parts += specification(instance)
    parts += pending_section(instance)
    parts += area_section(instance)
    if name in MEASURED:
        parts += power_section(instance)
        parts += sweep_section(instance, sweep)
        parts += model_section(instance)
    parts += cpu_section(instance)
    parts += run_section(instance)
    return "\n\n".join(parts) + "\n"


# plots

def figure():
    import matplotlib
    matplotlib.use("svg")
    from matplotlib.figure import Figure
    return Figure(figsize=(6.0, 3.8))


def svg_bytes(plot):
    import matplotlib
    with matplotlib.rc_context({"svg.hashsalt": "bigflip", "svg.fonttype": "none", "font.size": 9,
                                "font.family": "DejaVu Sans", "path.simplify": False}):
        buffer = io.BytesIO()
        plot.savefig(buffer, format="svg", metadata={"Date": None, "Creator": "views/datasheet.py"})
    return buffer.getvalue()


def corner_colour(index):
    return f"C{index}"


def power_plot(instance):
    """The baseline on the left and the bias-flip points with the model on the right, each on its own
    linear scale, since the two lie an order of magnitude apart."""
    from matplotlib.lines import Line2D
    plot = figure()
    baseline, flips = plot.subplots(1, 2, gridspec_kw={"width_ratios": [1.0, 1.4]})
    handles = []
    for index, corner in enumerate(instance.corner_names):
        data = instance.extras["power"][corner]
        colour = corner_colour(index)
        curve = model_curve(instance, corner)
        baseline.plot([x for x, _ in data["fbr"]], [y for _, y in data["fbr"]], "s-", color=colour, markersize=3.5,
                      linewidth=0.6, markerfacecolor="none")
        flips.plot([x for x, _ in curve], [y for _, y in curve], color=colour, linewidth=1.0)
        flips.plot([x for x, _, _ in data["flip"]], [y for _, y, _ in data["flip"]], "o", color=colour, markersize=4)
        handles.append(Line2D([], [], color=colour, label=corner))
    handles += [Line2D([], [], color="black", marker="o", linestyle="none", markersize=4, label="net, bench"),
                Line2D([], [], color="black", linewidth=1.0, label="model, into VREC")]
    baseline.set_title("bf_fbr alone", fontsize=9)
    baseline.set_xlabel("V_REC (V)")
    baseline.set_ylabel("power (nW)")
    baseline.set_ylim(bottom=0.0)
    flips.set_title(f"{instance.name}, bias flip", fontsize=9)
    flips.set_xlabel("V_REC (V)")
    for axes in (baseline, flips):
        axes.grid(True, linewidth=0.3)
    flips.legend(handles=handles, fontsize=7, loc="lower right", ncol=2)
    plot.tight_layout()
    return svg_bytes(plot)


def sweep_plot(sweep):
    from matplotlib.lines import Line2D
    plot = figure()
    axes = plot.add_subplot()
    handles = []
    for index, kit in enumerate(KIT_NAMES):
        colour = corner_colour(index)
        simulated = [sweep[(kit, n)][0] for n in SWEEP_STAGES]
        predicted = [sweep[(kit, n)][1] for n in SWEEP_STAGES]
        axes.plot(SWEEP_STAGES, predicted, color=colour, linewidth=1.0)
        axes.plot(SWEEP_STAGES, simulated, "o", color=colour, markersize=5, markerfacecolor="none")
        handles.append(Line2D([], [], color=colour, label=KIT_NAMES[kit]))
    handles += [Line2D([], [], color="black", marker="o", linestyle="none", markerfacecolor="none",
                       label="ngspice, tt"),
                Line2D([], [], color="black", linewidth=1.0, label="tool's prediction")]
    axes.set_xscale("log", base=2)
    axes.set_xticks(SWEEP_STAGES, [str(n) for n in SWEEP_STAGES])
    axes.set_xlabel("flying capacitors N")
    axes.set_ylabel("eta_F")
    axes.set_title("eta_F against N, the sweep at tt", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(handles=handles, fontsize=7, loc="lower right")
    plot.tight_layout()
    return svg_bytes(plot)


# the whole run

def generate(root, names=INSTANCES):
    """{relative path: content} of every datasheet and plot; nothing is written here."""
    root = Path(root)
    files = {}
    sweep = None
    if any(name in MEASURED for name in names):
        sweep = read_sweep(root / "build" / "sweep" / "results.json")
        files[SWEEP_PLOT] = sweep_plot(sweep)
    for name in names:
        instance = load(root, name)
        files[f"{name}/datasheet.md"] = datasheet(instance, sweep).encode()
        if name in MEASURED:
            files[f"{name}/power.svg"] = power_plot(instance)
    return files


def write(files, out):
    for relative, content in files.items():
        path = Path(out) / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        part = path.with_name(path.name + ".part")
        part.write_bytes(content)
        part.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheets of the hand-over instances from the build.")
    parser.add_argument("--root", type=Path, default=REPO, help="the checkout whose build and sources are read")
    parser.add_argument("--out", type=Path, default=REPO / "views", help="folder of the views, one per instance")
    parser.add_argument("--instance", action="append", choices=INSTANCES, help="instance (default every one)")
    arguments = parser.parse_args(argv)
    try:
        files = generate(arguments.root, arguments.instance or INSTANCES)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    write(files, arguments.out)
    for relative in files:
        print(f"datasheet: wrote {Path(arguments.out) / relative}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
