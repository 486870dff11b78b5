"""Tests for cells/sg13g2/own_extraction.py, the extraction that bf_fbr is signed off on."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "cells" / "sg13g2" / "own_extraction.py"
GDS = REPO / "build" / "cells" / "sg13g2" / "bf_fbr.gds"
SCHEMATIC = REPO / "build" / "cells" / "sg13g2" / "bf_fbr.spice"
HOW_TO_BUILD = "make build/cells/sg13g2/bf_fbr.gds (and the tool's bf_fbr.spice)"

spec = importlib.util.spec_from_file_location("own_extraction", SCRIPT)
own_extraction = importlib.util.module_from_spec(spec)
spec.loader.exec_module(own_extraction)

BRIDGE = """.subckt bf_fbr VP VN VREC VSS
XD1 VSS VP dantenna w=10u l=10u
XD2 VSS VN dantenna w=10u l=10u
XD3 VP VREC dantenna w=10u l=10u
XD4 VN VREC dantenna w=10u l=10u
.ends bf_fbr
"""


def built():
    for path in (GDS, SCHEMATIC):
        if not path.is_file():
            pytest.fail(f"{path.relative_to(REPO)} is missing: run {HOW_TO_BUILD}")


def run(tmp_path, schematic=SCHEMATIC, gds=GDS):
    out = tmp_path / "bf_fbr.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "--cell", "bf_fbr", "--gds", str(gds),
                             "--schematic", str(schematic), "--out", str(out)],
                            capture_output=True, text=True, timeout=300)
    return result, out


def one_line_failure(result, *words):
    assert result.returncode == 1, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0], lines[0]


# schematic text

def test_upper_diodes_are_those_off_the_substrate():
    assert own_extraction.upper_diodes(BRIDGE, "VSS") == {"XD3": (10.0, 10.0), "XD4": (10.0, 10.0)}


def test_an_instance_finds_the_diodes_of_its_included_leaf(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bf_fbr.spice").write_text(BRIDGE)
    instance = tmp_path / "block.spice"
    instance.write_text(".include cells/bf_fbr.spice\n.subckt block VP VN VREC VSS\nXFBR VP VN VREC VSS bf_fbr\n.ends block\n")
    text = own_extraction.inlined(instance)
    assert own_extraction.upper_diodes(text, "VSS") == {"XD3": (10.0, 10.0), "XD4": (10.0, 10.0)}
    instance.write_text(".include cells/absent.spice\n")
    with pytest.raises(own_extraction.ExtractionError, match="missing"):
        own_extraction.inlined(instance)


def test_a_diode_without_sizes_fails():
    with pytest.raises(own_extraction.ExtractionError, match="no w and l"):
        own_extraction.upper_diodes(BRIDGE.replace("XD3 VP VREC dantenna w=10u l=10u", "XD3 VP VREC dantenna"), "VSS")


def test_only_the_named_diodes_are_resized():
    text = own_extraction.resized(BRIDGE, {"XD3", "XD4"}, 13.2)
    assert "XD1 VSS VP dantenna w=10u l=10u" in text
    assert "XD3 VP VREC dantenna w=13.2u l=13.2u" in text
    assert "XD4 VN VREC dantenna w=13.2u l=13.2u" in text


def test_sizes_agree_within_one_percent_in_both_orders():
    assert own_extraction.close(10.0, 10.09) and own_extraction.close(10.09, 10.0)
    assert not own_extraction.close(10.0, 10.11) and not own_extraction.close(10.11, 10.0)


# the drawn cell

def test_bf_fbr_has_two_isolated_wells_of_one_size():
    built()
    wells = own_extraction.isolated_diodes(GDS, "bf_fbr")
    assert len(wells) == 2
    for area, w, l in wells:
        assert area == pytest.approx(13.2 ** 2)
        assert (w, l) == (pytest.approx(10.0), pytest.approx(10.0))


def test_bf_fbr_is_extracted_at_its_drawn_size(tmp_path):
    built()
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("* bf_fbr, extracted by Magic through signoff; its 2 diodes in isolated p-wells")
    diodes = re.findall(r"^X\S+ (\S+) (\S+) dantenna l=(\S+) w=(\S+)$", text, re.MULTILINE)
    assert sorted(diodes) == sorted([("VSS", "VP", "10u", "10u"), ("VSS", "VN", "10u", "10u"),
                                     ("VP", "VREC", "10u", "10u"), ("VN", "VREC", "10u", "10u")])
    assert ".subckt bf_fbr VP VN VREC VSS" in text
    assert re.search(r"^Cw\d+ ", text, re.MULTILINE)


def test_a_schematic_just_within_the_drawn_size_passes(tmp_path):
    built()
    near = tmp_path / "near.spice"
    near.write_text(BRIDGE.replace("XD3 VP VREC dantenna w=10u l=10u", "XD3 VP VREC dantenna w=10.09u l=10u"))
    result, out = run(tmp_path, schematic=near)
    assert result.returncode == 0, result.stderr


def test_a_schematic_just_past_the_drawn_size_fails(tmp_path):
    built()
    far = tmp_path / "far.spice"
    far.write_text(BRIDGE.replace("XD4 VN VREC dantenna w=10u l=10u", "XD4 VN VREC dantenna w=10u l=10.11u"))
    result, out = run(tmp_path, schematic=far)
    one_line_failure(result, "XD4 is 10 by 10.11 um in the schematic and 10 by 10 um as drawn")
    assert not out.exists()


def test_a_schematic_with_one_upper_diode_fails(tmp_path):
    built()
    short = tmp_path / "short.spice"
    short.write_text(BRIDGE.replace("XD4 VN VREC dantenna w=10u l=10u\n", ""))
    result, _ = run(tmp_path, schematic=short)
    one_line_failure(result, "1 dantenna off VSS", "2 isolated p-wells")


def test_missing_layout_fails(tmp_path):
    result, _ = run(tmp_path, gds=tmp_path / "absent.gds")
    one_line_failure(result, "no layout")


def test_truncated_layout_fails(tmp_path):
    built()
    data = GDS.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    result, _ = run(tmp_path, gds=cut)
    one_line_failure(result, "cannot read")
