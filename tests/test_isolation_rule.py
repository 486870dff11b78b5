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

# GDS layers of each drawing role, per kit. A tap or diode is the overlap of its layers.
KIT_LAYERS = {
    "sky130": {
        "deep": [(64, 18)], "nwell": [(64, 20)], "ntap": [(65, 44), (93, 44)], "ptap": [(65, 44), (94, 20)],
        "diode": [(65, 20), (93, 44)], "contact": [(66, 44)], "wire1": [(67, 20)], "via": [(67, 44)],
        "wire2": [(68, 20)], "label": [(67, 5)],
    },
    "sg13g2": {
        "deep": [(32, 0)], "nwell": [(31, 0)], "ntap": [(1, 0)], "ptap": [(1, 0), (14, 0)],
        "diode": [(1, 0), (99, 31)], "contact": [(6, 0)], "wire1": [(8, 0)], "via": [(19, 0)],
        "wire2": [(10, 0)], "label": [(8, 25)],
    },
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
    shapes["label"].append((text, x, y))


def draw_block(layout, shapes, block):
    cx, cy = block["at"]
    tie = block["tie"]
    deep = block.get("deep_well", True)
    diodes = block.get("diodes", 1)
    middle = (NTAP_OUTER + NTAP_INNER) / 2
    ptap_middle = (PTAP_OUTER + PTAP_INNER) / 2

    # wells and the n-tap ring
    if deep:
        shapes["deep"] += box(layout, cx - DEEP_WELL, cy - DEEP_WELL, cx + DEEP_WELL, cy + DEEP_WELL)
        shapes["nwell"] += ring(layout, cx, cy, WELL_OUTER, WELL_INNER)
        ntap = ring(layout, cx, cy, NTAP_OUTER, NTAP_INNER)
        shapes["ntap"] += ntap
        shapes["wire1"] += ntap
        shapes["contact"] += contact(layout, cx - 4.0, cy + middle)

    # p-tap ring
    ptap = ring(layout, cx, cy, PTAP_OUTER, PTAP_INNER)
    shapes["ptap"] += ptap
    shapes["wire1"] += ptap
    shapes["contact"] += contact(layout, cx - 4.0, cy + ptap_middle)
    label(shapes, layout, "ANODE", cx - ptap_middle, cy)

    # diodes
    if diodes == 1:
        places = [(cx, cy, 5.0)]
    else:
        places = [(cx - 6.0 + 3.0 + 6.0 * k / max(diodes - 1, 1), cy, 2.0) for k in range(diodes)]
    for x, y, half in places:
        diode = box(layout, x - half, y - half, x + half, y + half)
        shapes["diode"] += diode
        shapes["wire1"] += diode
        shapes["contact"] += contact(layout, x, y)
        label(shapes, layout, "CATHODE", x, y)

    # ties
    if tie == "anode":
        shapes["wire1"] += box(layout, cx - 4.5, cy + PTAP_INNER, cx - 3.5, cy + NTAP_OUTER)
    elif tie == "cathode":
        shapes["via"] += contact(layout, cx, cy + middle) + contact(layout, cx, cy)
        shapes["wire2"] += box(layout, cx - 0.5, cy - 0.5, cx + 0.5, cy + NTAP_OUTER)
    elif tie == "name":
        label(shapes, layout, "ANODE", cx, cy + middle)
    elif tie != "none":
        raise ValueError(f"unknown tie {tie}")


def write_case(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case.get("cell", TOP_CELL))
    roles = KIT_LAYERS[case.get("kit", "sky130")]
    shapes = {role: ([] if role == "label" else db.Region()) for role in roles}
    for block in case.get("block", []):
        draw_block(layout, shapes, block)
    drawn = {}
    for role, layers in roles.items():
        if role == "label":
            continue
        for layer in layers:
            drawn[layer] = drawn.get(layer, db.Region()) + shapes[role]
    for (layer, datatype), region in drawn.items():
        cell.shapes(layout.layer(layer, datatype)).insert(region.merged())
    text_layer = layout.layer(*roles["label"][0])
    for text, x, y in shapes["label"]:
        cell.shapes(text_layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    path = folder / "case.gds"
    layout.write(str(path))
    if case.get("gds") == "truncated":
        data = path.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    return path


def run_rule(gds, cell=TOP_CELL, kit=None):
    command = [sys.executable, str(RULE), "--gds", str(gds), "--cell", cell]
    if kit:
        command += ["--kit", kit]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


CASE_FILES = sorted(CASES.glob("*.toml"))


@pytest.mark.parametrize("path", CASE_FILES, ids=[p.stem for p in CASE_FILES])
def test_case(path, tmp_path):
    case = tomllib.loads(path.read_text())
    gds = tmp_path / "absent.gds" if case.get("gds") == "missing" else write_case(case, tmp_path)
    status, lines = run_rule(gds, kit=case.get("rule_kit", case.get("kit")))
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
    assert sum(tomllib.loads(path.read_text()).get("kit") == "sg13g2" for path in CASE_FILES) >= 8


def test_the_rectifier_cell_passes():
    status, lines = run_rule(ROOT / "build" / "cells" / "sky130" / "bf_fbr.gds")
    assert status == 0, "\n".join(lines)
    assert lines[-1] == "isolation rule: 2 deep n-wells, 0 failing"


def test_the_sg13g2_rectifier_cell_passes():
    status, lines = run_rule(ROOT / "build" / "cells" / "sg13g2" / "bf_fbr.gds", kit="sg13g2")
    assert status == 0, "\n".join(lines)
    assert lines[-1] == "isolation rule: 2 deep n-wells, 0 failing"


def test_an_sg13g2_layout_read_with_sky130_layers_finds_no_deep_well():
    status, lines = run_rule(ROOT / "build" / "cells" / "sg13g2" / "bf_fbr.gds")
    assert status == 1
    assert lines[-1] == "isolation rule: FAIL, 0 deep n-wells, 1 failing"
