import importlib.util
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "diode_drop"

spec = importlib.util.spec_from_file_location("diode_drop", REPO / "benches" / "fbr" / "diode_drop.py")
diode_drop = importlib.util.module_from_spec(spec)
sys.modules["diode_drop"] = diode_drop
spec.loader.exec_module(diode_drop)

KIT = {
    "supply": {"vdd_hv_min": 4.5},
    "limits": {"vrec_margin_v": 0.2, "vrec_max_v": 3.5, "diode_drop_cold_v": 0.8,
               "diode_drop_typ_v": 0.47, "diode_drop_hot_v": 0.35},
}


def uniform(cold, hot, warm=0.45):
    values = {-40: cold, 27: warm, 85: hot}
    return {name: values[int(name.split("_")[3])] for name in diode_drop.expected_figures()}


def log_of(figures):
    return "\n".join(f"{name}=  {value:.6e}" for name, value in figures.items()) + "\n"


# extracted cell

def test_bridge_diodes_are_found_by_their_nets():
    vectors = diode_drop.diode_vectors((CASES / "bridge.spice").read_text())
    assert vectors["upper_p"] == "@d.x1.x1.dsky130_fd_pr__diode_pw2nd_05v5[id]"
    assert vectors["lower_n"] == "@d.x1.x0.dsky130_fd_pr__diode_pw2nd_05v5[id]"


@pytest.mark.parametrize("case", ["turned", "three_diodes", "doubled", "other_cell"])
def test_a_bridge_that_is_not_four_diodes_fails(case):
    with pytest.raises(diode_drop.DropError):
        diode_drop.diode_vectors((CASES / f"{case}.spice").read_text())


# ngspice output

def test_a_whole_log_is_read():
    figures = diode_drop.read_figures(log_of(uniform(0.62, 0.36)))
    assert figures["drop_upper_p_-40_500n"] == pytest.approx(0.62)


def test_a_garbled_value_fails():
    log = log_of(uniform(0.62, 0.36)).replace("drop_lower_n_85_300n=  3.600000e-01",
                                              "drop_lower_n_85_300n=  3.6e-0x")
    with pytest.raises(diode_drop.DropError, match="not a number"):
        diode_drop.read_figures(log)


def test_a_missing_figure_fails():
    figures = uniform(0.62, 0.36)
    del figures["drop_upper_n_27_200n"]
    with pytest.raises(diode_drop.DropError, match="missing"):
        diode_drop.read_figures(log_of(figures))


def test_a_failed_measure_fails():
    log = log_of(uniform(0.62, 0.36)) + " meas dc drop_upper_p_85_500n find drop when current=500n failed!\n"
    with pytest.raises(diode_drop.DropError, match="failed"):
        diode_drop.read_figures(log)


def test_a_negative_drop_fails():
    figures = uniform(0.62, 0.36)
    figures["drop_lower_p_-40_100n"] = -0.58
    with pytest.raises(diode_drop.DropError, match="forward drop"):
        diode_drop.read_figures(log_of(figures))


# worst and least

@pytest.mark.parametrize("first, second", [(0.60, 0.65), (0.65, 0.60)])
def test_the_largest_cold_drop_is_taken_in_either_order(first, second):
    runs = {"ss": uniform(first, 0.36), "tt": uniform(second, 0.36)}
    runs["ss"]["drop_lower_n_-40_300n"] = first + 0.01
    value, name, process = diode_drop.worst(runs, -40)
    assert value == pytest.approx(max(first + 0.01, second))
    assert process == ("ss" if first + 0.01 > second else "tt")


@pytest.mark.parametrize("first, second", [(0.30, 0.33), (0.33, 0.30)])
def test_the_least_hot_drop_is_taken_in_either_order(first, second):
    runs = {"ff": uniform(0.62, first), "tt": uniform(0.62, second)}
    assert diode_drop.least(runs, 85) == pytest.approx(min(first, second))


# V_REC,max and the kit's drops

def verdicts(cold, hot_low=0.30, hot_high=0.36, room_low=0.44, room_high=0.49, kit=KIT):
    figures = uniform(cold, hot_high, warm=room_high)
    figures["drop_upper_p_85_100n"] = hot_low
    figures["drop_lower_n_27_100n"] = room_low
    return [holds for holds, _ in diode_drop.judge(kit, {"tt": figures})]


def test_the_kit_holds_at_its_own_derivation():
    assert verdicts(0.8) == [True, True, True, True]


def test_a_cold_drop_just_past_the_kit_fails():
    assert verdicts(0.801)[:2] == [False, False]


def test_a_hot_drop_outside_the_measured_range_fails():
    assert verdicts(0.62, hot_low=0.351)[2] is False
    assert verdicts(0.62, hot_high=0.349)[2] is False


def test_a_typical_drop_outside_the_measured_range_fails():
    assert verdicts(0.62, room_low=0.471)[3] is False
    assert verdicts(0.62, room_high=0.469)[3] is False
    assert verdicts(0.62, room_low=0.469, room_high=0.471)[3] is True


def test_rounding_is_down_to_a_tenth():
    assert diode_drop.derived_vrec_max(4.5, 0.8, 0.2) == pytest.approx(3.5)
    assert diode_drop.derived_vrec_max(4.5, 0.6272, 0.2) == pytest.approx(3.6)
    assert diode_drop.derived_vrec_max(4.5, 0.8001, 0.2) == pytest.approx(3.4)


def test_the_hand_drop_is_n_vt_at_the_saturation_current():
    card = {"js": 1e-15, "jsw": 0.0, "n": 1.3, "xti": 2.0, "eg": 1.05, "tref": 30.0}
    current = 1e-15 * 100 * (2.718281828459045 - 1)
    vt = diode_drop.BOLTZMANN * 303.15 / diode_drop.CHARGE
    assert diode_drop.hand_drop(card, 100, 40, 30.0, current) == pytest.approx(1.3 * vt, rel=1e-6)


# whole runs

def test_a_missing_netlist_fails(tmp_path):
    assert diode_drop.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1


def test_a_garbled_kit_fails(tmp_path):
    assert diode_drop.main(["--netlist", str(CASES / "bridge.spice"),
                            "--kit", str(CASES / "garbled_kit.toml"), "--out", str(tmp_path)]) == 1


def test_the_extracted_cell_meets_the_kit(tmp_path, capsys):
    netlist = REPO / "build" / "extracted" / "bf_fbr.spice"
    status = diode_drop.main(["--netlist", str(netlist), "--kit", str(REPO / "kits" / "sky130.toml"),
                              "--out", str(tmp_path), "--processes", "tt"])
    output = capsys.readouterr().out
    assert status == 0, output
    assert "5 checks, 0 failing" in output
