"""The own check of the stacked bank: the copy without Magic's MiM overlap term, and its proof."""

import json
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT / "benches"))
import stack  # noqa: E402
import stack_check  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

TERM = 15.1254e-12
BANK = stack.Bank("bigflip_sky130_stack", 4, 72, 9.0, 4.5, {"low": 160.6, "typ": 181.1, "high": 202.7})


def extracted(tmp_path, extra=""):
    """A netlist shaped like Magic's: a pair capacitor per stack and net pair, and some others."""
    lines = [".subckt bigflip_sky130_stack TOP1 TOP2 TOP3 TOP4 MID1 MID2 MID3 MID4 VSS"]
    for k in range(1, 5):
        lines += [f"Cw{k}0 MID{k} TOP{k} 1.8048e-11", f"Cw{k}1 MID{k} VSS 1.8473e-11",
                  f"Cw{k}2 MID{k} untied_substrate 2.6077e-12", f"Cw{k}3 TOP{k} VSS 9.336e-14",
                  f"X{k} MID{k} VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50"]
    lines += [extra, ".ends bigflip_sky130_stack"]
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_copy_loses_the_term_on_every_pair_and_nothing_else(tmp_path):
    source = extracted(tmp_path)
    copy = tmp_path / "copy.spice"
    stack_check.without_term(source, copy, BANK, TERM)
    drops = stack_check.confirm(source, copy, BANK, TERM)
    assert len(drops) == 8 and all(drop == pytest.approx(TERM, rel=1e-4) for drop in drops.values())
    kept = [line for line in copy.read_text().splitlines() if "untied_substrate" in line or line.startswith("X")]
    assert kept == [line for line in source.read_text().splitlines()
                    if "untied_substrate" in line or line.startswith("X")]


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_a_copy_lowered_ten_percent_too_little_or_too_much_fails(tmp_path, factor):
    source = extracted(tmp_path)
    copy = tmp_path / "copy.spice"
    stack_check.without_term(source, copy, BANK, TERM * factor)
    with pytest.raises(BenchError, match="not by the term"):
        stack_check.confirm(source, copy, BANK, TERM)


def test_a_copy_just_inside_the_tolerance_passes(tmp_path):
    source = extracted(tmp_path)
    copy = tmp_path / "copy.spice"
    stack_check.without_term(source, copy, BANK, TERM * 1.009)
    stack_check.confirm(source, copy, BANK, TERM)


def test_a_netlist_without_the_plate_capacitors_fails(tmp_path):
    source = extracted(tmp_path)
    source.write_text("\n".join(line for line in source.read_text().splitlines()
                                if not line.startswith("Cw30")) + "\n")
    with pytest.raises(BenchError, match="no capacitor between TOP3 and MID3"):
        stack_check.without_term(source, tmp_path / "copy.spice", BANK, TERM)


def test_a_capacitor_smaller_than_the_term_or_garbled_fails(tmp_path):
    small = extracted(tmp_path)
    small.write_text(small.read_text().replace("Cw20 MID2 TOP2 1.8048e-11", "Cw20 MID2 TOP2 1.0e-11"))
    with pytest.raises(BenchError, match="not more than the term"):
        stack_check.without_term(small, tmp_path / "copy.spice", BANK, TERM)
    small.write_text(small.read_text().replace("Cw20 MID2 TOP2 1.0e-11", "Cw20 MID2 TOP2 lots"))
    with pytest.raises(BenchError, match="Cw20"):
        stack_check.without_term(small, tmp_path / "copy.spice", BANK, TERM)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        stack_check.without_term(tmp_path / "absent.spice", tmp_path / "copy.spice", BANK, TERM)


def test_the_overlap_is_read_from_the_kit_and_a_missing_section_fails(tmp_path):
    root = tmp_path / "pdk"
    tech = root / stack_check.MAGIC_TECH
    tech.parent.mkdir(parents=True)
    tech.write_text("# Nominal capacitances\n defaultoverlap allm4 metal4 allm3 metal3 84.03\n\nvariants (x)\n")
    assert stack_check.overlap_coefficient(root) == pytest.approx(84.03e-18)
    tech.write_text("# Minimum capacitances\n defaultoverlap allm4 metal4 allm3 metal3 70.0\n")
    with pytest.raises(BenchError, match="overlap"):
        stack_check.overlap_coefficient(root)
    with pytest.raises(BenchError, match="missing"):
        stack_check.overlap_coefficient(tmp_path / "nokit")


# the report for the datasheet

def test_the_report_holds_the_verdict_and_every_corner(tmp_path):
    figures = {"tt": {"stack.c_err_pct": 0.41, "stack.v_unit_max": 4.52}}
    stack_check.write_summary(tmp_path / "report.json", TERM, {"stack.c_err_pct": 5}, figures, [])
    report = json.loads((tmp_path / "report.json").read_text())
    assert (report["verdict"], report["figures"], report["term_pf"]) == ("PASS", figures, pytest.approx(15.1254))
    stack_check.write_summary(tmp_path / "report.json", TERM, {}, figures, ["tt: stack.c_err_pct 5.2 over 5"])
    assert json.loads((tmp_path / "report.json").read_text())["verdict"] == "FAIL"


def test_a_check_that_cannot_run_leaves_no_report(tmp_path):
    stale = tmp_path / "report.json"
    stale.write_text("{}")
    assert stack_check.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path)]) == 1
    assert not stale.exists()
