"""The triboelectric bench: its source, its case files, its convergence rule and its deck."""

import math
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT / "benches"))
import power  # noqa: E402
import sweep_periods_study as study  # noqa: E402
import teng  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

CASE = PROJECT / "tests" / "cases" / "teng_b7_sky130.toml"
TIME_VARYING = PROJECT / "tests" / "cases" / "teng" / "time_varying_capacitor.sp"


# the source

def test_a_charged_transducer_keeps_its_charge_over_a_period(tmp_path):
    source = teng.load_source(CASE)
    assert teng.charge_kept(source, tmp_path) <= teng.CHARGE_KEPT


def test_a_capacitor_that_follows_time_fails_the_source_check(tmp_path):
    source = teng.load_source(CASE)
    with pytest.raises(BenchError, match="not charge-defined"):
        teng.charge_kept(source, tmp_path, model=TIME_VARYING)


def test_a_missing_source_model_fails_the_check(tmp_path):
    source = teng.load_source(CASE)
    with pytest.raises(BenchError, match="missing"):
        teng.charge_kept(source, tmp_path, model=tmp_path / "absent.sp")


def test_the_source_delivers_2_c_min_voc_per_half_period(tmp_path):
    # Q_SC = 2 C_T,min Voc = 2 x 30 pF x 0.4 V = 24 pC, into VP in the first half period
    source = teng.load_source(CASE)
    charge = teng.half_period_charge(source, tmp_path)
    assert charge == pytest.approx(24.0e-12, rel=0.002)


def test_the_capacitance_is_largest_when_the_current_turns_positive():
    source = teng.load_source(CASE)
    assert source.capacitance(0.0) == pytest.approx(7.7 * 30e-12)
    assert source.capacitance(source.period / 2) == pytest.approx(30e-12)


# case files

def test_a_piezo_case_is_refused():
    with pytest.raises(BenchError, match="triboelectric case"):
        teng.load_source(PROJECT / "tests" / "cases" / "piezo_180p.toml")


def test_a_missing_or_garbled_case_is_refused(tmp_path):
    with pytest.raises(BenchError):
        teng.load_source(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('name = "garbled"\nmodel = "triboelectric"\ncapacitance_min_pf = [30\n')
    with pytest.raises(BenchError):
        teng.load_source(garbled)
    no_ratio = tmp_path / "no_ratio.toml"
    no_ratio.write_text(CASE.read_text().replace("capacitance_ratio = 7.7\n", ""))
    with pytest.raises(BenchError, match="capacitance_ratio"):
        teng.load_source(no_ratio)
    flat = tmp_path / "flat.toml"
    flat.write_text(CASE.read_text().replace("capacitance_ratio = 7.7", "capacitance_ratio = 1.0"))
    with pytest.raises(BenchError, match="ratio"):
        teng.load_source(flat)


# the old scheme's rule between periods, which the study of the period count replays

def test_periods_settle_just_inside_the_tolerance_and_not_just_past_it():
    assert study.settled([1.0, 1.0019])
    assert study.settled([1.0019, 1.0])
    assert not study.settled([1.0, 1.0021])
    assert not study.settled([1.0021, 1.0])


def test_a_period_without_power_or_a_lone_period_does_not_settle():
    assert not study.settled([0.0, 0.0])
    with pytest.raises(BenchError):
        study.settled([1.0])
    with pytest.raises(BenchError):
        study.settled([1.0, math.nan])


# the deck

START = {"before_flip_n_v": 0.15, "plates": [0.4, 0.2, 0.1, 0.05]}


class Setting:
    vdd_lv = 1.8


def test_the_deck_starts_with_vn_high_and_the_plates_at_the_model():
    instance = teng.Instance("bigflip_sky130_n4", "sky130", 4, 0.47, {"typ": 181.1})
    source = teng.load_source(CASE)
    ports = ("VP VN VREC VSS VDD_HV VDD_LV PHI_P1 PHI_P2 PHI_P3 PHI_P4 PHI_N1 PHI_N2 PHI_N3 PHI_N4 "
             "PHI_0P PHI_0N").split()
    text = teng.setup_text(instance, source, ports, Setting(), 1.4, START, 6)
    assert "v(vn)=0.15 v(vp)=0 v(xdut.plate1)=0.4" in text
    assert f".tran 1e-08 {6 / 150:.9g} 0 2e-05" in text
    # the first flip is the one from VN high: PHI_N1 is on from zero with VP held by PHI_0P,
    # and PHI_P1 closes last, in slot 9
    assert "Vphi_n1 phi_n1 0 pwl(0 1.8 1.8e-06 1.8" in text
    assert "Vphi_0p phi_0p 0 pwl(0 1.8 9.8e-06 1.8" in text
    assert "Vphi_p1 phi_p1 0 pwl(0 0 1.6e-05 0" in text


def test_the_deck_carries_the_tries_maximum_step_edge_and_reltol():
    instance = teng.Instance("bigflip_sg13g2_n4", "sg13g2", 4, 0.62, {"typ": 181.1})
    source = teng.load_source(CASE)
    ports = ("VP VN VREC VSS VDD_HV VDD_LV PHI_P1 PHI_P2 PHI_P3 PHI_P4 PHI_N1 PHI_N2 PHI_N3 PHI_N4 "
             "PHI_0P PHI_0N").split()
    text = teng.setup_text(instance, source, ports, Setting(), 1.4, START, 3, power.ATTEMPTS["sg13g2"][3])
    assert ".option reltol=0.0001" in text
    assert text.rstrip().endswith(f".tran 1e-08 {3 / 150:.9g} 0 2e-05")
    assert "Vphi_n1 phi_n1 0 pwl(0 1.8 1.8e-06 1.8 1.81e-06 0" in text
    text = teng.setup_text(instance, source, ports, Setting(), 1.4, START, 3, power.ATTEMPTS["sg13g2"][0])
    assert "reltol" not in text and "1.8e-06 1.8 1.805e-06 0" in text


def test_both_benches_take_one_list_of_tries():
    # SKY130 keeps the triboelectric bench's 1, 2 and 5 ns edges at a 20 us step before it moves
    # the step, and SG13G2 starts at 5 ns and ends on the tight reltol
    sky130 = power.ATTEMPTS["sky130"]
    assert [(attempt.tmax, attempt.edge) for attempt in sky130[:3]] == [(20e-6, 1e-9), (20e-6, 2e-9), (20e-6, 5e-9)]
    assert power.ATTEMPTS["sg13g2"][0].edge == 5e-9 and power.ATTEMPTS["sg13g2"][-1].reltol == power.TIGHT_RELTOL


def test_the_deck_refuses_start_voltages_for_another_stage_count():
    instance = teng.Instance("bigflip_sky130_n2", "sky130", 2, 0.47, {"typ": 181.1})
    source = teng.load_source(CASE)
    ports = "VP VN VREC VSS VDD_HV VDD_LV PHI_P1 PHI_P2 PHI_N1 PHI_N2 PHI_0P PHI_0N".split()
    with pytest.raises(BenchError, match="start voltages"):
        teng.setup_text(instance, source, ports, Setting(), 1.4, START, 6)


def test_the_model_refuses_a_vrec_below_the_validity_bound():
    instance = teng.Instance("bigflip_sky130_n4", "sky130", 4, 0.47, {"typ": 181.1})
    source = teng.load_source(CASE)
    with pytest.raises(BenchError, match="V_OC / \\(beta - 1\\)"):
        teng.model_point(instance, source, 0.1, 0.4)
    with pytest.raises(BenchError, match="capacitor corner high"):
        teng.model_point(instance, source, 1.4, 0.4, capacitor="high")
