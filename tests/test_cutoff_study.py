"""The SKY130 cut-off study's note held to its committed result, which the script writes."""

import importlib.util
import json
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import cutoff  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

spec = importlib.util.spec_from_file_location("cutoff_sky130", REPO / "docs" / "studies" / "cutoff_sky130.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

NOTE = REPO / "docs" / "studies" / "cutoff_sky130.md"
SIZING = REPO / "tests" / "cases" / "benches" / "sizing.json"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf_cold")
DENSITIES = ("10", "20", "30", "35", "40", "45", "50", "60", "70")


@pytest.fixture(scope="module")
def result():
    return study.load_result()


@pytest.fixture(scope="module")
def note():
    return NOTE.read_text()


def error(values):
    """An error range as the note's tables give it: the early end, to the microsecond."""
    return "0" if abs(values[0]) < 0.5 else f"{values[0]:+.0f}"


def row(*cells):
    return "| " + " | ".join(cells) + " |"


def drift(value):
    """A drift as the note's table gives it, to the tenth of a millivolt."""
    return "0.0 mV" if abs(value) < 0.05 else f"{value:+.1f} mV"


# the committed result

def test_a_missing_result_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        study.load_result(tmp_path / "none.json")


def test_a_garbled_result_fails(tmp_path):
    garbled = tmp_path / "study.json"
    garbled.write_text('{"corners": {')
    with pytest.raises(BenchError, match="not valid JSON"):
        study.load_result(garbled)
    garbled.write_text(json.dumps({"corners": {}, "replica": {}}))
    with pytest.raises(BenchError, match="has no replica_chosen_na"):
        study.load_result(garbled)
    garbled.write_text("[1, 2]")
    with pytest.raises(BenchError, match="has no corners"):
        study.load_result(garbled)


def test_the_result_covers_every_locked_corner(result):
    assert sorted(result["corners"]) == sorted(corner["name"] for corner in study.corners())


# the note against the result

def test_the_probe_table(result, note):
    for name in CORNERS:
        corner = result["corners"][name]
        heights = corner["height_mv"].values()
        assert max(heights) - min(heights) < 0.01
        assert row(name, f"{corner['temp']} C", f"{corner['height_mv']['2.25']:.1f} mV",
                   f"{corner['zero_error_na']['2.25']:.1f} nA", f"{corner['probe_error_us']['2.25']:.0f} us late",
                   f"{corner['noflip_first_mv']:.1f} mV", f"{corner['noflip_steady_mv']:.1f} mV") in note


def test_the_replica_table(result, note):
    for density in DENSITIES:
        point = result["replica"][density]
        for name in CORNERS:
            if not isinstance(point[name]["error_us"], str):
                early, late = point[name]["error_us"]
                assert late - early < 1.0
        assert row(f"{density} nA", *(error(point[name]["error_us"]) for name in ("tt", "ss_hot", "ff_cold")),
                   f"{point['ss_hot']['noflip_margin_mv']:.1f} mV", f"{point['offset_window_mv']:.1f} mV") in note
        assert point["ff_cold"]["error_us"] == pytest.approx(point["sf_cold"]["error_us"], abs=0.1)


def test_the_choice_is_the_widest_window(result, note):
    windows = {float(density): point["offset_window_mv"] for density, point in result["replica"].items()}
    assert result["replica_chosen_na"] == max(windows, key=windows.get) == 40
    chosen = result["replica"][f"{result['replica_chosen_na']:g}"]
    assert f"40 nA gives the widest window, {chosen['offset_window_mv']:.1f} mV" in note
    assert f"stays {chosen['ss_hot']['noflip_margin_mv']:.1f} mV under the threshold" in note
    assert f"at most {result['replica_sensitivity_us_per_mv']:.1f} us per mV" in note
    errors = [value for name in CORNERS for value in chosen[name]["error_us"]]
    assert f"fall {-max(errors):.0f} to {-min(errors):.0f} us before the crossing" in note


def test_the_stand_in_is_the_choice_scaled_down(result):
    text = (cutoff.REPO / "tests" / "cases" / "cutoff" / "replica.spice").read_text()
    bias = float(re.search(r"^Ireplica VDD_HV replica ([0-9.]+)n$", text, re.MULTILINE).group(1))
    assert bias * study.REPLICA_SCALE == pytest.approx(result["replica_chosen_na"])
    assert "area=2 perim=0.8" in text


def test_the_drawn_table(result, note):
    drawn = result["drawn"]
    junctions = [(f"{side} x {side} um", square) for side, square in drawn["squares"].items()]
    junctions.append(("the stand-in, scaled down fifty times", drawn["stand_in"]))
    for name, junction in junctions:
        assert abs(junction["drift_mv"]["tt"]) < 0.05
        assert junction["drift_mv"]["ff_cold"] == pytest.approx(junction["drift_mv"]["sf_cold"], abs=0.01)
        assert row(name, f"{junction['area_um2']:g} um2", f"{junction['perim_um']:g} um",
                   f"{junction['bias_na']:.2f} nA", drift(junction["drift_mv"]["ss_hot"]),
                   drift(junction["drift_mv"]["ff_cold"])) in note
    # the rectifier's own shape, and the stand-in scaled from it, must not drift at all
    for junction in (drawn["squares"]["10"], drawn["stand_in"]):
        assert all(abs(value) < 0.05 for value in junction["drift_mv"].values())
    assert f"matches the rectifier's at {drawn['match_na']:g} nA at tt" in note
    assert f"at about {drawn['cell_bias_na']:g} nA" in note
    assert f"sits only {drawn['rectifier_at_cell_bias_mv']['ss_hot']:.0f} mV above VREC when hot" in note


def test_the_active_diode_table(result, note):
    active = result["active"]
    for name in CORNERS:
        ohms = result["corners"][name]["pass_ohm_um"]
        assert row(name, f"{error(active[name]['-3']['error_us'])} us", f"{error(active[name]['+0']['error_us'])} us",
                   f"{error(active[name]['+3']['error_us'])} us", f"{ohms['1'] / 1e3:.1f} kohm um",
                   f"{ohms['3.5'] / 1e3:.1f} kohm um") in note
    assert f"{active['sensitivity_us_per_mv']:.1f} us per mV of offset, so the window is {active['offset_window_mv']:.1f} mV" in note
    assert f"({active['pass_width_um']:.1f} um at L = 0.5 um" in note
    assert f"it is {active['pass_ohm_least']:.0f} ohm at ff_cold" in note
    assert f"weighs {active['sensitivity_at_least_us_per_mv']:.0f} us per mV" in note
    assert active["offset_window_mv"] < result["replica"]["40"]["offset_window_mv"] / 2
    before, after = result["corners"]["tt"]["charge_pc"]["2.25"], active["tt"]["+0"]["charge_pc"]["2.25"]
    assert f"from {before:.1f} pC to {after:.1f} pC" in note


def test_the_nmos_table(result, note):
    nmos = result["nmos"]
    for name in CORNERS:
        point = nmos[name]
        assert row(name, f"{point['level_mv']:.1f} mV", f"{point['above_crossing_height_mv']:+.1f} mV",
                   f"{error(point['error_us'])} us", f"{point['slope_mv_per_decade']:.0f} mV") in note
    limit = result["limit_us"]
    assert abs(nmos["ss_hot"]["error_us"][0]) > limit and abs(nmos["sf_cold"]["error_us"][1]) > limit
    assert nmos["offset_window_mv"] == 0
    assert f"biased at {nmos['bias_pa']:.1f} pA" in note


def test_the_estimates_table(result, note):
    estimates = result["estimates"]
    replica, nmos, active = estimates["replica"], estimates["nmos"], estimates["active"]
    assert row("replica junction, 40 nA density", f"{replica['bias_na']:.2f} nA", f"{replica['power_nw']:.1f} nW",
               f"{replica['area_um2']:.1f} um2 of junction", "1") in note
    assert row("active diode, 100 kohm", "none",
               f"{active['power_nw']:.1f} nW and the pass device's gate and well drive",
               f"{active['area_um2']:.1f} um2 of pass PMOS", f"{active['pair_area_relative']:.1f} times") in note
    assert row("diode-connected NMOS", f"{nmos['bias_na']:.2f} nA", f"{nmos['power_nw']:.1f} nW",
               f"{nmos['area_um2']:.1f} um2 of channel", "misses the limit") in note


def test_the_loss_figures(result, note):
    loss = result["loss"]
    eta = cutoff.load_fixture(sizing_file=SIZING).eta_f
    q = loss["q_formula_pc"]
    assert f"that is {q:.2f} pC, {loss['q_formula_pct']:.1f} %" in note
    assert loss["at_limit_pct"] == pytest.approx(0.5, abs=0.01)
    assert row("the bench's flip, to eta_F (V_REC + V_D)", f"{loss['bench_nominal_pc']:.1f} pC",
               f"{loss['bench_late_pc']:.1f} pC", f"{loss['bench_early_pc']:.1f} pC") in note
    assert row("a charge-sharing flip, to eta_F times V_PT before it", f"{loss['sharing_nominal_pc']:.1f} pC",
               f"{loss['sharing_late_pc']:.1f} pC", f"{loss['sharing_early_pc']:.1f} pC") in note
    # the bench's flip late loses the formula less the junction's current after the crossing
    assert 0.8 * q < loss["bench_late_pc"] < q
    assert loss["sharing_late_pc"] == pytest.approx((1 + eta) * q, rel=0.03)
    assert loss["sharing_early_pc"] == pytest.approx(2 * q, rel=0.03)
    assert f"({(1 + eta) * q:.1f} pC here)" in note and f"({2 * q:.1f} pC)" in note
    assert f"{(1 + eta) * loss['at_limit_pct']:.1f} % late and {2 * loss['at_limit_pct']:.1f} % early" in note


def test_the_terminal_fall(result, note):
    loss = result["loss"]
    assert f"{loss['fall_rate_v_per_ms2']:.3f} V/ms^2" in note
    for time, point in loss["fall"].items():
        assert row(f"{time} us", f"{point['formula_mv']:.1f} mV", f"{point['simulated_mv']:.1f} mV") in note
    last = loss["fall"]["750"]
    assert abs(last["formula_mv"] - last["simulated_mv"]) < 2.5


def test_the_stand_in_figures(result, note):
    corners = result["corners"]
    assert (f"t_err of {corners['tt']['standin_t_err_us']:.1f}, {corners['ss_hot']['standin_t_err_us']:.1f} and "
            f"{corners['ff_cold']['standin_t_err_us']:.1f} us") in note


# the study's arithmetic

def test_a_threshold_above_the_terminal_never_rises():
    time = [0.0, 1.0, 2.0, 3.0]
    assert study.threshold_fall(time, [-1.0, 0.3, 0.2, -1.0], 0.5, 3.0) == (None, "never rises")
    assert study.threshold_fall(time, [-1.0, 0.3, 0.2, 0.1], 0.05, 3.0) == (None, "falls only with the flip")
    assert study.threshold_fall(time, [-1.0, 0.3, 0.1, -1.0], 0.2, 3.0) == (1.5, None)


def test_a_current_outside_the_sweep_fails():
    curve = [(0.2, 1e-10), (0.3, 1e-9), (0.4, 1e-8)]
    assert study.voltage_at(curve, 1e-9) == pytest.approx(0.3)
    assert study.current_at(curve, 0.35) == pytest.approx(10 ** -8.5)
    with pytest.raises(BenchError, match="outside"):
        study.voltage_at(curve, 1e-7)
    with pytest.raises(BenchError, match="outside"):
        study.current_at(curve, 0.1)
