import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import finger_check  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

CASES = REPO / "tests" / "cases" / "fingers"
CELL = "bigflip_test_n2"
# two units of 10 pF extracted against 6 pF in the field solution leave 8 pF of excess a plate
BANK = finger_check.Bank(stages=2, units=2, extracted_pf=10.0, field_pf=6.0)
EXCESS = 8e-12


def lowered_by(tmp_path, excess):
    copy = tmp_path / "copy.spice"
    bank = finger_check.Bank(2, 2, 10.0, 10.0 - excess / 2e-12)
    finger_check.lowered(CASES / "two_plates.spice", copy, bank, cell=CELL)
    return copy


# the copy

def test_each_plate_falls_by_the_fingers_excess(tmp_path):
    copy = lowered_by(tmp_path, EXCESS)
    drops = finger_check.confirm(CASES / "two_plates.spice", copy, BANK, cell=CELL)
    assert drops == {"plate1": pytest.approx(EXCESS), "plate2": pytest.approx(EXCESS)}
    text = copy.read_text()
    assert "C1 plate1 VSS 1.6542e-10" in text and "C2 VSS plate1 5e-13" in text
    # the other subcircuit's plate1 is not the bank's
    assert "C1 plate1 VSS 1e-12" in text


def test_a_copy_lowered_ten_percent_too_far_fails(tmp_path):
    copy = lowered_by(tmp_path, 1.1 * EXCESS)
    with pytest.raises(BenchError, match="not by the fingers' excess"):
        finger_check.confirm(CASES / "two_plates.spice", copy, BANK, cell=CELL)


def test_a_copy_lowered_ten_percent_short_fails(tmp_path):
    copy = lowered_by(tmp_path, 0.9 * EXCESS)
    with pytest.raises(BenchError, match="not by the fingers' excess"):
        finger_check.confirm(CASES / "two_plates.spice", copy, BANK, cell=CELL)


def test_just_inside_the_confirmation_passes(tmp_path):
    copy = lowered_by(tmp_path, 1.009 * EXCESS)
    finger_check.confirm(CASES / "two_plates.spice", copy, BANK, cell=CELL)


def test_a_netlist_without_the_plate_capacitors_fails(tmp_path):
    with pytest.raises(BenchError, match="no capacitor between plate1 and VSS"):
        finger_check.lowered(CASES / "no_plates.spice", tmp_path / "copy.spice", BANK, cell=CELL)
    with pytest.raises(BenchError, match="no capacitor between plate1 and VSS"):
        finger_check.confirm(CASES / "no_plates.spice", CASES / "no_plates.spice", BANK, cell=CELL)


def test_a_plate_capacitor_below_the_excess_is_refused(tmp_path):
    bank = finger_check.Bank(2, 100, 10.0, 6.0)
    with pytest.raises(BenchError, match="not more than the fingers' excess"):
        finger_check.lowered(CASES / "two_plates.spice", tmp_path / "copy.spice", bank, cell=CELL)


def test_a_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        finger_check.lowered(tmp_path / "none.spice", tmp_path / "copy.spice", BANK, cell=CELL)
    with pytest.raises(BenchError, match="no subcircuit"):
        finger_check.lowered(CASES / "two_plates.spice", tmp_path / "copy.spice", BANK, cell="bigflip_other")


def test_a_garbled_capacitor_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "two_plates.spice").read_text().replace("1.7342e-10", "1.7342e-10x"))
    with pytest.raises(BenchError):
        finger_check.lowered(garbled, tmp_path / "copy.spice", BANK, cell=CELL)


def test_the_built_instance_copy_is_confirmed(tmp_path):
    bank, _ = finger_check.load_bank(REPO / "build" / finger_check.CELL / "sizing.json",
                                     REPO / "kits" / "sg13g2.toml")
    source = REPO / "build" / "extracted" / "sg13g2" / f"{finger_check.CELL}.spice"
    finger_check.lowered(source, tmp_path / "copy.spice", bank)
    drops = finger_check.confirm(source, tmp_path / "copy.spice", bank)
    # 16 units of 10.61 pF against 5.76 pF
    assert len(drops) == 4 and all(drop == pytest.approx(77.6e-12) for drop in drops.values())


# inputs

def test_a_field_value_at_or_above_the_extracted_one_is_refused(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"stages": 4, "units_per_capacitor": 16,
                                  "eta_f_field_by_corner": {"low": 0.6, "typ": 0.61, "high": 0.62},
                                  "steady_state_fractions_field": [0.61, 0.46, 0.3, 0.15]}))
    kit = tmp_path / "kit.toml"
    kit.write_text("[unit]\nfinger_capacitance_pf = 10.61\nfinger_field_capacitance_pf = 10.61\n")
    with pytest.raises(BenchError, match="not between zero"):
        finger_check.load_bank(sizing, kit)
    kit.write_text("[unit]\nfinger_capacitance_pf = 10.61\nfinger_field_capacitance_pf = 5.76\n")
    bank, field = finger_check.load_bank(sizing, kit)
    assert bank.excess == pytest.approx(16 * 4.85e-12) and field["eta_by_corner"]["typ"] == 0.61
    assert field["fractions"] == [0.61, 0.46, 0.3, 0.15]


def test_field_fractions_of_another_stage_count_fail(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"stages": 4, "units_per_capacitor": 16,
                                  "eta_f_field_by_corner": {"low": 0.6, "typ": 0.61, "high": 0.62},
                                  "steady_state_fractions_field": [0.61, 0.46, 0.3]}))
    kit = tmp_path / "kit.toml"
    kit.write_text("[unit]\nfinger_capacitance_pf = 10.61\nfinger_field_capacitance_pf = 5.76\n")
    with pytest.raises(BenchError, match="3 field-value start fractions for 4 stages"):
        finger_check.load_bank(sizing, kit)


def test_a_sizing_without_the_field_prediction_fails(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"stages": 4, "units_per_capacitor": 16}))
    kit = tmp_path / "kit.toml"
    kit.write_text("[unit]\nfinger_capacitance_pf = 10.61\nfinger_field_capacitance_pf = 5.76\n")
    with pytest.raises(BenchError, match="eta_f_field_by_corner"):
        finger_check.load_bank(sizing, kit)
    with pytest.raises(BenchError, match="missing"):
        finger_check.load_bank(tmp_path / "none.json", kit)


def test_the_leak_runs_at_the_temperature_of_its_row(tmp_path):
    assert finger_check.leak_temperature(finger_check.LIMITS_FILE) == 85.0
    path = tmp_path / "limits.toml"
    for at in ("", "at = {temp = [85, 125]}", "at = {vdd = 1.0}"):
        path.write_text(f'[[spec]]\nname = "leak"\nfigure = "leak.loss_pct"\nmax = 2\n{at}\n')
        with pytest.raises(BenchError, match="one temperature"):
            finger_check.leak_temperature(path)


def test_the_limits_hold_all_three_rows():
    corners, rows = finger_check.limits(finger_check.LIMITS_FILE)
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot", "ff_cold", "sf_cold"]
    assert rows == {"flip.eta_f": ("min", 0.58), "flip.eta_err": ("max", 0.05), "power.p_ratio": ("min", 3.0)}


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "eta_f"\nfigure = "flip.eta_f"\nmin = 0.58\n')
    with pytest.raises(BenchError, match="flip.eta_err, power.p_ratio"):
        finger_check.limits(path)


# rows

ROWS = {"flip.eta_f": ("min", 0.58), "flip.eta_err": ("max", 0.05), "power.p_ratio": ("min", 3.0)}
MET = {"flip.eta_f": 0.60, "flip.eta_err": 0.01, "power.p_ratio": 9.0}


@pytest.mark.parametrize("figure, value", [("flip.eta_f", 0.5799), ("flip.eta_err", 0.0501),
                                           ("power.p_ratio", 2.999)])
def test_just_past_each_row_misses(figure, value):
    found = finger_check.misses("tt", dict(MET, **{figure: value}), ROWS)
    assert len(found) == 1 and figure in found[0]


def test_on_each_row_holds():
    assert finger_check.misses("tt", {"flip.eta_f": 0.58, "flip.eta_err": 0.05, "power.p_ratio": 3.0}, ROWS) == []


def test_a_report_without_cpu_time_fails():
    assert finger_check.cpu_seconds(["eta_f = 0.6", "cpu_s = 41.5"]) == 41.5
    with pytest.raises(BenchError):
        finger_check.cpu_seconds(["eta_f = 0.6"])


# the sign-off run's baseline

def baseline_record(path, **changes):
    record = {"figures": {"p_fbr_uw": 0.0227}, "fbr": [{"vrec_v": 0.4, "p_rec_uw": 0.0223, "v_d": 0.5945},
                                                       {"vrec_v": 0.5, "p_rec_uw": 0.0225, "v_d": 0.5909},
                                                       {"vrec_v": 0.6, "p_rec_uw": 0.0205, "v_d": 0.5860}]}
    record.update(changes)
    path.write_text(json.dumps(record))
    return path


def test_the_baseline_drop_and_v_rec_are_those_of_the_best_point(tmp_path):
    baseline = finger_check.sign_off_baseline(baseline_record(tmp_path / "power.json"))
    assert baseline.p_fbr == pytest.approx(22.7e-9) and (baseline.v_rec, baseline.v_d) == (0.5, 0.5909)
    reordered = {"fbr": [{"vrec_v": 0.5, "p_rec_uw": 0.0225, "v_d": 0.5909},
                         {"vrec_v": 0.4, "p_rec_uw": 0.0223, "v_d": 0.5945}]}
    baseline = finger_check.sign_off_baseline(baseline_record(tmp_path / "power.json", **reordered))
    assert (baseline.v_rec, baseline.v_d) == (0.5, 0.5909)


def test_a_missing_or_garbled_baseline_fails(tmp_path):
    with pytest.raises(BenchError, match="run make signoff first"):
        finger_check.sign_off_baseline(tmp_path / "none.json")
    with pytest.raises(BenchError):
        finger_check.sign_off_baseline(baseline_record(tmp_path / "power.json", figures={}))
    with pytest.raises(BenchError, match="baseline 0 nW"):
        finger_check.sign_off_baseline(baseline_record(tmp_path / "power.json", figures={"p_fbr_uw": 0.0}))
    (tmp_path / "garbled.json").write_text("{\"figures\": ")
    with pytest.raises(BenchError):
        finger_check.sign_off_baseline(tmp_path / "garbled.json")
