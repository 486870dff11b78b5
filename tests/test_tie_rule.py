"""Tests for rules/tie_rule.py, built from the case descriptions in tests/cases/ties."""

import importlib.util
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

# The layouts are drawn with klayout.db. An interpreter without it must stop the run here
# with an import error rather than skip the tests.
import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "rules" / "tie_rule.py"
CASES = ROOT / "tests" / "cases" / "ties"
TOP_CELL = "bf_switch"

# Case kits, by the name a case gives in its kit key, and the project kit each one copies
KITS = {
    "shared": CASES / "kit.toml",
    "sg13g2": CASES / "kit_sg13g2.toml",
}
PROJECT_KITS = {
    "shared": ROOT / "kits" / "sky130.toml",
    "sg13g2": ROOT / "kits" / "sg13g2.toml",
}
LAYER_NAMES = ("nwell", "diffusion", "tap", "poly", "p_implant", "n_implant")

# Drawing sizes
RING_WIDTH = 0.5
GAP_WIDTH = 0.5
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
POLY_ENDCAP = 0.13
SOURCE_DRAIN = 0.5

FAILING_LINE = re.compile(r"^(NMOS|PMOS|MOS) at \((-?[0-9.]+), (-?[0-9.]+)\) um: ")
SUMMARY_LINE = re.compile(r"^tie rule: (FAIL, )?([0-9]+) devices?, ([0-9]+) failing$")


def load_rule():
    spec = importlib.util.spec_from_file_location("tie_rule", RULE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tie_rule = load_rule()


# The drawing reads the kit's layers on its own, so that a fault in the rule's reader cannot
# draw the test layouts to match.
def kit_layers(kit_path):
    ties = tomllib.loads(Path(kit_path).read_text())["ties"]
    layers = {}
    for name in LAYER_NAMES:
        if ties[name] == "none":
            layers[name] = None
        else:
            layer, datatype = ties[name].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


# Layout drawing

def box(layout, corners):
    x1, y1, x2, y2 = corners
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def grown(layout, region, amount):
    return region.sized(round(amount / layout.dbu))


def draw_device(layout, shapes, device):
    x, y = device["at"]
    width = device["width"]
    length = device["length"]
    fingers = device.get("fingers", 1)
    source_drain = device.get("source_drain", SOURCE_DRAIN)
    pitch = length + source_drain

    left = x - length / 2 - source_drain
    right = x + (fingers - 1) * pitch + length / 2 + source_drain
    diffusion = box(layout, (left, y - width / 2, right, y + width / 2))
    poly = db.Region()
    for finger in range(fingers):
        center = x + finger * pitch
        poly += box(layout, (center - length / 2, y - width / 2 - POLY_ENDCAP,
                             center + length / 2, y + width / 2 + POLY_ENDCAP))

    implant = "n_implant" if device["type"] == "nmos" else "p_implant"
    shapes["diffusion"] += diffusion
    shapes["poly"] += poly
    shapes[implant] += grown(layout, diffusion, IMPLANT_ENCLOSURE)


def draw_ring(layout, shapes, ring):
    hole = box(layout, ring["hole"])
    outer = grown(layout, hole, ring.get("width", RING_WIDTH))
    tap = outer - hole

    side = ring.get("gap")
    if side:
        x1, y1, x2, y2 = ring["hole"]
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        reach = ring.get("width", RING_WIDTH) + 1.0
        half = GAP_WIDTH / 2
        cuts = {
            "left": (x1 - reach, middle_y - half, x1, middle_y + half),
            "right": (x2, middle_y - half, x2 + reach, middle_y + half),
            "bottom": (middle_x - half, y1 - reach, middle_x + half, y1),
            "top": (middle_x - half, y2, middle_x + half, y2 + reach),
        }
        tap -= box(layout, cuts[side])

    implant = "p_implant" if ring["type"] == "p" else "n_implant"
    shapes["tap"] += tap
    shapes[implant] += grown(layout, tap, IMPLANT_ENCLOSURE)
    if ring.get("well"):
        shapes["nwell"] += grown(layout, tap, WELL_ENCLOSURE)


def draw_tap(layout, shapes, tap):
    area = box(layout, tap["box"])
    implant = "p_implant" if tap["type"] == "p" else "n_implant"
    shapes["tap"] += area
    shapes[implant] += grown(layout, area, IMPLANT_ENCLOSURE)


def write_layout(case, path, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP_CELL)
    child = layout.create_cell("bf_child")

    # Each device, ring and tap goes into the cell as soon as it is drawn, so the GDS keeps the
    # order of the case file. Shapes on a layer the kit does not have are left out.
    def place(cell, shapes):
        for name, region in shapes.items():
            if layers[name] is not None:
                cell.shapes(layout.layer(*layers[name])).insert(region)

    def fresh():
        return {name: db.Region() for name in LAYER_NAMES}

    for device in case.get("device", []):
        shapes = fresh()
        draw_device(layout, shapes, device)
        place(child if device.get("child") else top, shapes)
    for ring in case.get("ring", []):
        shapes = fresh()
        draw_ring(layout, shapes, ring)
        place(top, shapes)
    for tap in case.get("tap", []):
        shapes = fresh()
        draw_tap(layout, shapes, tap)
        place(top, shapes)
    for corners in case.get("nwell", []):
        place(top, {"nwell": box(layout, corners)})

    if not child.is_empty():
        dx, dy = case["child_offset"]
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))

    layout.write(str(path))


# Case inputs

def prepare(case, folder):
    kit_name = case.get("kit", "shared")
    if kit_name not in KITS and kit_name != "absent":
        raise ValueError(f"unknown kit kind {kit_name}")
    layers = kit_layers(KITS.get(kit_name, KITS["shared"]))

    gds = folder / "cell.gds"
    kind = case.get("gds", "drawn")
    if kind == "drawn":
        write_layout(case, gds, layers)
    elif kind == "random":
        gds.write_bytes(random.Random(130).randbytes(4096))
    elif kind == "truncated":
        write_layout(case, gds, layers)
        data = gds.read_bytes()
        gds.write_bytes(data[: len(data) // 2])
    elif kind != "absent":
        raise ValueError(f"unknown gds kind {kind}")

    kit = folder / "kit.toml"
    if "kit_text" in case:
        kit.write_text(case["kit_text"])
    elif kit_name != "absent":
        kit.write_text(KITS[kit_name].read_text())

    return ["--gds", str(gds), "--cell", case.get("cell", TOP_CELL), "--kit", str(kit)]


def case_files():
    return sorted(path for path in CASES.glob("*.toml") if path not in KITS.values())


def failing_locations(lines):
    found = []
    for line in lines:
        match = FAILING_LINE.match(line)
        if match:
            found.append((float(match.group(2)), float(match.group(3))))
    return sorted(found)


# Cases

@pytest.mark.parametrize("case_path", case_files(), ids=lambda path: path.stem)
def test_case(case_path, tmp_path, capsys):
    case = tomllib.loads(case_path.read_text())
    arguments = prepare(case, tmp_path)

    status = tie_rule.main(arguments)
    lines = capsys.readouterr().out.splitlines()
    output = "\n".join(lines)

    assert lines, "the rule printed nothing"
    assert lines[-1].startswith("tie rule: "), output
    if case["expect"] == "pass":
        assert status == 0, output
        assert "FAIL" not in lines[-1], output
    else:
        assert status != 0, output
        assert lines[-1].startswith("tie rule: FAIL"), output
    for text in case.get("text", []):
        assert text in output, f"missing {text!r} in:\n{output}"

    if "devices" in case:
        summary = SUMMARY_LINE.match(lines[-1])
        assert summary, output
        assert int(summary.group(2)) == case["devices"], output
        assert int(summary.group(3)) == len(case["failing"]), output
        expected = sorted((float(x), float(y)) for x, y in case["failing"])
        assert failing_locations(lines) == expected, output
        assert len(lines) == len(case["failing"]) + 1, output


def test_case_folder_is_read():
    cases = [tomllib.loads(path.read_text()) for path in case_files()]
    assert len(cases) >= 50
    assert sum(case.get("kit") == "sg13g2" for case in cases) >= 12


@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_case_kit_matches_project_kit(kit_name):
    # The cases are drawn on the case kit's layers, so those must be the kit's real ones.
    case_ties = tomllib.loads(KITS[kit_name].read_text())["ties"]
    project_ties = tomllib.loads(PROJECT_KITS[kit_name].read_text())["ties"]
    for key in ("distance_um", *LAYER_NAMES):
        assert case_ties[key] == project_ties[key], key


# Command line

def run_command(arguments):
    return subprocess.run(
        [sys.executable, str(RULE), *arguments],
        capture_output=True, text=True, timeout=60, cwd=ROOT,
    )


def test_command_line_pass_and_fail(tmp_path):
    passing = tomllib.loads((CASES / "nmos_ring_at_limit.toml").read_text())
    failing = tomllib.loads((CASES / "nmos_ring_past_limit.toml").read_text())
    (tmp_path / "pass").mkdir()
    (tmp_path / "fail").mkdir()

    result = run_command(prepare(passing, tmp_path / "pass"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "tie rule: 1 device, 0 failing"

    result = run_command(prepare(failing, tmp_path / "fail"))
    assert result.returncode != 0, result.stdout + result.stderr
    assert "tap ring too far" in result.stdout


@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_command_line_reads_project_kit(kit_name, tmp_path):
    # No point of this diffusion is more than 1.75 um from its ring, so it passes under any
    # tie distance the kit could sensibly hold.
    case = {
        "kit": kit_name,
        "device": [{"type": "nmos", "at": [0.0, 0.0], "width": 2.0, "length": 0.5}],
        "ring": [{"type": "p", "hole": [-1.75, -2.0, 1.75, 2.0]}],
    }
    arguments = prepare(case, tmp_path)
    arguments[-1] = str(PROJECT_KITS[kit_name])

    result = run_command(arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "tie rule: 1 device, 0 failing"


def test_command_line_missing_argument():
    result = run_command(["--gds", "cell.gds", "--cell", TOP_CELL])
    assert result.returncode != 0
