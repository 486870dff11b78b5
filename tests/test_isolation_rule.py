"""Tests for rules/isolation_rule.py, built from the case descriptions in tests/cases/isolation."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

# The layouts are drawn with klayout.db. An interpreter without it must stop the run here
# with an import error rather than pass over the tests.
import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "rules" / "isolation_rule.py"
CASES = ROOT / "tests" / "cases" / "isolation"
TOP_CELL = "bf_fbr"

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "li_label": (67, 5),
}

# Drawing sizes, half sides from the block's centre (um)
DEEP_WELL = 9.1
WELL_OUTER, WELL_INNER = 9.5, 7.5
NTAP_OUTER, NTAP_INNER = 8.75, 8.25
PTAP_OUTER, PTAP_INNER = 6.5, 6.0
CONTACT = 0.17

FAILING_LINE = re.compile(r"^deep n-well at \((-?[0-9.]+), (-?[0-9.]+)\) um: ")
SUMMARY_LINE = re.compile(r"^isolation rule: (FAIL, )?([0-9]+) deep n-wells?, ([0-9]+) failing$")


# Layout drawing

def box(layout, x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def ring(layout, cx, cy, outer, inner):
    return box(layout, cx - outer, cy - outer, cx + outer, cy + outer) \
        - box(layout, cx - inner, cy - inner, cx + inner, cy + inner)


def contact(layout, x, y):
    half = CONTACT / 2
    return box(layout, x - half, y - half, x + half, y + half)


def label(shapes, layout, text, x, y):
    shapes["li_label"].append((text, x, y))


def draw_block(layout, shapes, block):
    cx, cy = block["at"]
    tie = block["tie"]
    deep = block.get("deep_well", True)
    diodes = block.get("diodes", 1)
    middle = (NTAP_OUTER + NTAP_INNER) / 2
    ptap_middle = (PTAP_OUTER + PTAP_INNER) / 2

    # wells and the n-tap ring
    if deep:
        shapes["dnwell"] += box(layout, cx - DEEP_WELL, cy - DEEP_WELL, cx + DEEP_WELL, cy + DEEP_WELL)
        shapes["nwell"] += ring(layout, cx, cy, WELL_OUTER, WELL_INNER)
        ntap = ring(layout, cx, cy, NTAP_OUTER, NTAP_INNER)
        shapes["tap"] += ntap
        shapes["nsdm"] += ntap
        shapes["li"] += ntap
        shapes["licon"] += contact(layout, cx - 4.0, cy + middle)

    # p-tap ring
    ptap = ring(layout, cx, cy, PTAP_OUTER, PTAP_INNER)
    shapes["tap"] += ptap
    shapes["psdm"] += ptap
    shapes["li"] += ptap
    shapes["licon"] += contact(layout, cx - 4.0, cy + ptap_middle)
    label(shapes, layout, "ANODE", cx - ptap_middle, cy)

    # diodes
    if diodes == 1:
        places = [(cx, cy, 5.0)]
    else:
        places = [(cx - 6.0 + 3.0 + 6.0 * k / max(diodes - 1, 1), cy, 2.0) for k in range(diodes)]
    for x, y, half in places:
        diode = box(layout, x - half, y - half, x + half, y + half)
        shapes["diff"] += diode
        shapes["nsdm"] += diode
        shapes["li"] += diode
        shapes["licon"] += contact(layout, x, y)
        label(shapes, layout, "CATHODE", x, y)

    # ties
    if tie == "anode":
        shapes["li"] += box(layout, cx - 4.5, cy + PTAP_INNER, cx - 3.5, cy + NTAP_OUTER)
    elif tie == "cathode":
        shapes["mcon"] += contact(layout, cx, cy + middle) + contact(layout, cx, cy)
        shapes["met1"] += box(layout, cx - 0.5, cy - 0.5, cx + 0.5, cy + NTAP_OUTER)
    elif tie == "name":
        label(shapes, layout, "ANODE", cx, cy + middle)
    elif tie != "none":
        raise ValueError(f"unknown tie {tie}")


def write_case(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case.get("cell", TOP_CELL))
    shapes = {name: ([] if name == "li_label" else db.Region()) for name in LAYERS}
    for block in case.get("block", []):
        draw_block(layout, shapes, block)
    for name, (layer, datatype) in LAYERS.items():
        index = layout.layer(layer, datatype)
        if name == "li_label":
            for text, x, y in shapes[name]:
                cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        else:
            cell.shapes(index).insert(shapes[name].merged())
    path = folder / "case.gds"
    layout.write(str(path))
    if case.get("gds") == "truncated":
        data = path.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    return path


def run_rule(gds, cell=TOP_CELL):
    result = subprocess.run([sys.executable, str(RULE), "--gds", str(gds), "--cell", cell],
                            capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


CASE_FILES = sorted(CASES.glob("*.toml"))


@pytest.mark.parametrize("path", CASE_FILES, ids=[p.stem for p in CASE_FILES])
def test_case(path, tmp_path):
    case = tomllib.loads(path.read_text())
    gds = tmp_path / "absent.gds" if case.get("gds") == "missing" else write_case(case, tmp_path)
    status, lines = run_rule(gds)
    text = "\n".join(lines)

    for phrase in case.get("text", []):
        assert phrase in text, text
    if case["expect"] == "error":
        assert status == 2, text
        assert lines[-1].startswith("isolation rule: FAIL, "), text
        return

    summary = SUMMARY_LINE.match(lines[-1])
    assert summary, text
    assert int(summary.group(2)) == case["wells"], text
    failing = sorted((float(m.group(1)), float(m.group(2)))
                     for m in map(FAILING_LINE.match, lines) if m)
    assert failing == sorted(tuple(p) for p in case["failing"]), text
    if case["expect"] == "pass":
        assert status == 0 and summary.group(1) is None, text
    else:
        assert status == 1 and summary.group(1), text


def test_every_case_is_run():
    assert len(CASE_FILES) >= 13


def test_the_rectifier_cell_passes():
    status, lines = run_rule(ROOT / "build" / "cells" / "sky130" / "bf_fbr.gds")
    assert status == 0, "\n".join(lines)
    assert lines[-1] == "isolation rule: 2 deep n-wells, 0 failing"
