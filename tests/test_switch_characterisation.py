"""Tests of the bf_switch characterisation runner in benches/switch/."""

import importlib.util
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RUNNER = REPO / "benches" / "switch" / "characterise.py"
EXTRACTED = REPO / "build" / "extracted" / "bf_switch.spice"

spec = importlib.util.spec_from_file_location("characterise", RUNNER)
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)
Error = characterise.CharacterisationError

SMALL_CELL = """\
* two switched nodes, gn and q
.subckt bf_switch A B PHI VDD_HV VDD_LV VSS
X1 gn q VDD_HV VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X2 VSS q gn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X3 q PHI VDD_HV VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=1
+ l=0.5
X4 q PHI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X5 phib PHI VDD_LV VDD_LV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X6 A gn B VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends bf_switch
"""


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(folder))
    deck = tmp_path / "run" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.end\n")
    return deck


# figures

def test_parse_reads_figures_and_skips_measure_echo():
    text = "ron_switch_0 = 173.3\ne_hv_rise           =  3.4e-12 from=  2.5e-08 to=  2.75e-07\n" \
           "e_hv_rise = 3.4e-12\npoints = 1.000000e+00\n"
    figures, garbled = characterise.parse_figures(text)
    assert figures == {"ron_switch_0": 173.3, "e_hv_rise": 3.4e-12, "points": 1.0}
    assert garbled == {}


@pytest.mark.parametrize("line", ["ron_switch_0 = 17x3", "ron_switch_0 = nan",
                                  "ron_switch_0 = inf", "ron_switch_0 = 1.2.3"])
def test_garbled_figure_fails(line):
    figures, garbled = characterise.parse_figures(line + "\n")
    with pytest.raises(Error, match="not a number"):
        characterise.require(figures, garbled, ["ron_switch_0"], "test")


def test_figure_printed_twice_with_different_values_fails():
    figures, garbled = characterise.parse_figures("ia_ground = 1e-10\nia_ground = 2e-10\n")
    with pytest.raises(Error, match="not a number"):
        characterise.require(figures, garbled, ["ia_ground"], "test")


def test_missing_figure_fails():
    figures, garbled = characterise.parse_figures("ia_ground = 1e-10\n")
    with pytest.raises(Error, match="ib_ground is missing"):
        characterise.require(figures, garbled, ["ia_ground", "ib_ground"], "test")


def test_missing_sweep_point_fails():
    text = "points = 2\ncm_0 = 0\nron_switch_0 = 170\nron_nmos_finger_0 = 340\n" \
           "ron_pmos_finger_0 = 1e9\ncm_1 = 0.05\nron_nmos_finger_1 = 350\nron_pmos_finger_1 = 1e9\n"
    figures, garbled = characterise.parse_figures(text)
    with pytest.raises(Error, match="ron_switch_1 is missing"):
        characterise.ron_table(figures, garbled, {"nmos": 2, "pmos": 4}, "test")


def test_card_with_garbled_or_missing_parameter_fails():
    text = "begin card nmos\n      model    xnmos:nhv_model.35\n       toxe  1.16e-08\n" \
           "         u0  abc\nend card nmos\n       rsh  461\n"
    cards = characterise.parse_cards(text)
    with pytest.raises(Error, match="u0 is not a number"):
        characterise.require_card(cards, "nmos", ["toxe", "u0"], "test")
    with pytest.raises(Error, match="has no rsh"):
        characterise.require_card(cards, "nmos", ["toxe", "rsh"], "test")
    with pytest.raises(Error, match="card pmos is missing"):
        characterise.require_card(cards, "pmos", ["toxe"], "test")


# worst values

@pytest.mark.parametrize("values", [{"a": 2.0, "b": 3.0}, {"b": 3.0, "a": 2.0}])
def test_largest_picks_the_larger_in_either_order(values):
    assert characterise.largest(values) == ("b", 3.0)


@pytest.mark.parametrize("values", [{"tt": 4e-10, "ff": -9e-10}, {"ff": -9e-10, "tt": 4e-10}])
def test_largest_leakage_goes_by_magnitude(values):
    assert characterise.largest(values) == ("ff", -9e-10)


def test_largest_of_nothing_fails():
    with pytest.raises(Error):
        characterise.largest({})


@pytest.mark.parametrize("up, down", [(3e-13, 1e-13), (1e-13, 3e-13)])
def test_energy_split_takes_the_smaller_side_as_crowbar(up, down):
    nodes = {"gn": (["up"], ["down"])}
    figures = {"q_device_rise_0": up, "q_device_rise_1": down, "q_device_fall_0": 0.0,
               "q_device_fall_1": 0.0, "q_hv_rise": max(up, down), "q_hv_fall": 0.0}
    split = characterise.energy_split(figures, {}, nodes, 1.0, "test")
    assert split["crowbar"] == pytest.approx(1e-13)
    assert split["capacitive"] == pytest.approx(max(up - down, 0.0))


@pytest.mark.parametrize("ratio", [0.5, 2.0, 2.6])
def test_ratio_outside_band_fails(ratio):
    with pytest.raises(Error, match="outside"):
        characterise.check_band("test", ratio, characterise.RON_BAND)
    characterise.check_band("test", 1.0, characterise.RON_BAND)


def test_bands_catch_a_factor_of_two():
    for low, high in (characterise.RON_BAND, characterise.ENERGY_BAND, characterise.METER_BAND):
        assert low < 1.0 < high and high / low < 2.0


# netlist

def test_switched_nodes_pair_pull_ups_with_pull_downs(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SMALL_CELL)
    ports, devices = characterise.check_netlist(netlist)
    nodes = characterise.switched_nodes(ports, devices)
    assert list(nodes) == ["gn", "q"]
    assert nodes["gn"] == (["m.xdut.x1.msky130_fd_pr__pfet_g5v0d10v5"],
                           ["m.xdut.x2.msky130_fd_pr__nfet_g5v0d10v5"])


def test_node_without_pull_down_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SMALL_CELL.replace("X2 VSS q gn VSS", "X2 VDD_LV q gn VSS"))
    ports, devices = characterise.check_netlist(netlist)
    with pytest.raises(Error, match="gn has a pull-up to VDD_HV but no pull-down"):
        characterise.switched_nodes(ports, devices)


def test_wrong_port_order_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SMALL_CELL.replace("A B PHI", "B A PHI"))
    with pytest.raises(Error, match="ports are"):
        characterise.check_netlist(netlist)


def test_missing_netlist_fails(tmp_path):
    completed = subprocess.run([sys.executable, str(RUNNER), str(tmp_path / "none.spice"),
                                "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert completed.returncode != 0
    assert "none.spice is missing" in completed.stderr


# ngspice

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Error, match="ngspice is not on PATH"):
        characterise.run_ngspice(tmp_path / "deck.sp")


def test_ngspice_error_line_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt: xdut'\necho 'a = 1'\n")
    with pytest.raises(Error, match="unknown subckt"):
        characterise.run_ngspice(deck)


def test_failed_measure_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo ' meas tran e_hv_rise integ p_hv failed!'\n")
    with pytest.raises(Error, match="failed!"):
        characterise.run_ngspice(deck)


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo 'a = 1'\nexit 3\n")
    with pytest.raises(Error, match="exited with 3"):
        characterise.run_ngspice(deck)


def test_clean_ngspice_output_is_read(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo 'Warning: deck is odd'\necho 'a = 1'\n")
    text, cpu_s, warnings = characterise.run_ngspice(deck)
    assert characterise.parse_figures(text)[0] == {"a": 1.0}
    assert cpu_s >= 0 and warnings == ["Warning: deck is odd"]


@pytest.mark.parametrize("gn, gp, closed", [
    (5.0, 0.0, True),
    (4.991, 0.009, True),
    (4.989, 0.0, False),
    (5.0, 0.011, False),
    (5.011, 0.0, False),
])
def test_closed_cell_needs_both_gates_at_their_rails(gn, gp, closed):
    problem = characterise.not_closed({"switch_gn": gn, "switch_gp": gp}, 5.0, "ron_sf_cold")
    assert (problem is None) == closed


# one point on the extracted netlist

def test_ron_at_zero_volts_against_hand_estimate(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make all, then signoff extract"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    lines = []
    summary = characterise.characterise(EXTRACTED, tmp_path, only=["ron_tt"], jobs=1,
                                        cm_stop=0.0, report=lines.append)
    rows = summary["runs"]["ron_tt"]["rows"]
    assert len(rows) == 1 and rows[0][0] == 0.0
    hand = summary["ron_hand"]
    low, high = characterise.RON_BAND
    assert low <= hand["simulated"] / hand["hand"] <= high
    assert 100 < hand["simulated"] < 400
