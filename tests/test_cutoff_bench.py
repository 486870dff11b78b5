"""The cut-off bench: its arithmetic on drawn waveforms, and two whole runs in ngspice on a
behavioural stand-in for the comparator."""

import itertools
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import cutoff  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

CASES = REPO / "tests" / "cases" / "cutoff"
SIZING = REPO / "tests" / "cases" / "benches" / "sizing.json"
RECTIFIER = REPO / "build" / "cells" / "sky130" / "bf_fbr.spice"
LIMITS = tomllib.loads(cutoff.LIMITS_FILE.read_text())
T_ERR_LIMIT_US = next(row["max"] for row in LIMITS["spec"] if row["figure"] == "cutoff.t_err_us")
TT = next(corner for corner in LIMITS["corner"] if corner["name"] == "tt")

STEP_S = 1.0e-6
RAMP_S = 4.0e-6


@pytest.fixture(scope="module")
def fixture():
    return cutoff.load_fixture(sizing_file=SIZING)


@pytest.fixture(scope="module")
def setting():
    return ngspice_run.Setting(Path("run"), Path("run/header.spice"), Path("cells.spice"), "tt",
                               float(TT["vdd"]), float(TT["params"]["vdd_lv"]), float(TT["temp"]), "typ")


def pulse(time, rise, fall, high):
    """High between rise and fall, with linear edges centred on each, so that the crossing of
    high / 2 lies exactly there."""
    values = []
    for t in time:
        up = 1.0 if rise is None else min(1.0, max(0.0, (t - rise) / RAMP_S + 0.5))
        down = 1.0 if fall is None else min(1.0, max(0.0, (fall - t) / RAMP_S + 0.5))
        values.append(high * min(up, down))
    return values


def drawn(fixture, setting, edges, charge=None, vp=None):
    """A run's columns: CUT high over each (rise, fall) pair, the given charge into VREC spread evenly
    over VP's half period, 2 nA from VDD_HV and 1 nA from VDD_LV."""
    count = round(fixture.period / STEP_S)
    time = [k * fixture.period / count for k in range(count + 1)]
    cut = [0.0] * len(time)
    for rise, fall in edges:
        cut = [max(a, b) for a, b in zip(cut, pulse(time, rise, fall, setting.vdd_lv))]
    charge = fixture.half_charge * 0.6 if charge is None else charge
    current = charge / (fixture.period / 2)
    return {"time": time, "v(vp)": vp or [0.0] * len(time), "v(cut)": cut,
            "i(vrec)": [current if t <= fixture.period / 2 else 0.0 for t in time],
            "i(vhv)": [-2.0e-9] * len(time), "i(vlv)": [-1.0e-9] * len(time)}


def conducting(fixture, setting, error, rise=0.5e-3):
    return drawn(fixture, setting, [(rise, cutoff.zero_crossing(fixture) + error)])


# timing error

@pytest.mark.parametrize("error_us", [-T_ERR_LIMIT_US - 0.5, T_ERR_LIMIT_US + 0.5])
def test_an_edge_just_past_the_limit_fails_the_row(fixture, setting, error_us):
    point = cutoff.flipped(conducting(fixture, setting, error_us * 1e-6), fixture, setting)
    assert point["error"] * 1e6 == pytest.approx(error_us, abs=1e-6)
    _, worst = cutoff.worst_error({1.0: point["error"]})
    assert worst * 1e6 > T_ERR_LIMIT_US


@pytest.mark.parametrize("error_us", [-T_ERR_LIMIT_US + 0.5, T_ERR_LIMIT_US - 0.5])
def test_an_edge_just_inside_the_limit_passes(fixture, setting, error_us):
    point = cutoff.flipped(conducting(fixture, setting, error_us * 1e-6), fixture, setting)
    assert abs(point["error"]) * 1e6 < T_ERR_LIMIT_US


def test_the_crossing_lies_one_flip_delay_before_the_second_flip(fixture):
    assert cutoff.zero_crossing(fixture) == pytest.approx(fixture.period / 2 - cutoff.FLIP_DELAY_S)
    assert cutoff.FLIP_DELAY_S > 2 * T_ERR_LIMIT_US * 1e-6


@pytest.mark.parametrize("order", list(itertools.permutations([(1.0, -120e-6), (2.25, 90e-6), (3.5, -151e-6)])))
def test_the_worst_of_three_is_picked_in_any_order(order):
    assert cutoff.worst_error(dict(order)) == (3.5, pytest.approx(151e-6))


@pytest.mark.parametrize("order", list(itertools.permutations([(1.0, 150e-6), (2.25, -160e-6), (3.5, 40e-6)])))
def test_a_late_edge_loses_to_an_earlier_larger_one_in_any_order(order):
    assert cutoff.worst_error(dict(order)) == (2.25, pytest.approx(160e-6))


@pytest.mark.parametrize("order", list(itertools.permutations([(1.0, 12e-9), (2.25, 19e-9), (3.5, 15e-9)])))
def test_the_largest_power_is_picked_in_any_order(order):
    assert cutoff.largest_power(dict(order)) == (2.25, 19e-9)


def test_nothing_to_pick_from_fails():
    with pytest.raises(BenchError):
        cutoff.worst_error({})
    with pytest.raises(BenchError):
        cutoff.largest_power({})


# edges of CUT

def test_crossings_are_interpolated_both_ways(setting):
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.8, 1.8, 0.0]
    assert cutoff.crossings(time, values, 0.9, 0.0, 3.0) == [(0.5, 1), (2.5, -1)]
    assert cutoff.crossings(time, values, 0.9, 1.0, 2.0) == []


def test_two_falls_in_the_conducting_half_fail(fixture, setting):
    crossing = cutoff.zero_crossing(fixture)
    data = drawn(fixture, setting, [(0.5e-3, 1.5e-3), (1.7e-3, crossing)])
    with pytest.raises(BenchError, match="falls 2 times"):
        cutoff.flipped(data, fixture, setting)


def test_no_fall_in_the_conducting_half_fails(fixture, setting):
    data = drawn(fixture, setting, [(0.5e-3, None)])
    with pytest.raises(BenchError, match="falls 0 times"):
        cutoff.flipped(data, fixture, setting)


def test_no_rise_at_all_fails(fixture, setting):
    with pytest.raises(BenchError, match="falls 0 times"):
        cutoff.flipped(drawn(fixture, setting, []), fixture, setting)


def test_a_cut_high_from_the_start_fails(fixture, setting):
    data = drawn(fixture, setting, [(None, cutoff.zero_crossing(fixture))])
    with pytest.raises(BenchError, match="high before VP conducts"):
        cutoff.flipped(data, fixture, setting)


def test_a_rise_after_the_fall_fails(fixture, setting):
    crossing = cutoff.zero_crossing(fixture)
    data = drawn(fixture, setting, [(0.5e-3, crossing), (crossing + 0.3e-3, fixture.period / 2 - 0.1e-3)])
    with pytest.raises(BenchError, match="falls 2 times"):
        cutoff.flipped(data, fixture, setting)
    data = drawn(fixture, setting, [(0.5e-3, crossing), (crossing + 0.3e-3, fixture.period / 2 + 0.5e-3)])
    with pytest.raises(BenchError, match="rises again"):
        cutoff.flipped(data, fixture, setting)


# conduction

def test_a_rise_while_vp_is_held_fails(fixture, setting):
    crossing = cutoff.zero_crossing(fixture)
    data = drawn(fixture, setting, [(0.5e-3, crossing), (5.0e-3, 5.1e-3)])
    with pytest.raises(BenchError, match="rises while VP is held at VSS, without conduction"):
        cutoff.flipped(data, fixture, setting)


def test_a_rise_without_conduction_fails():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(BenchError, match="without conduction"):
        cutoff.judge_half(time, [0.0, 0.0, 1.8, 0.0], 0.9, 0.0, 3.0, False, "in the test")
    assert cutoff.judge_half(time, [0.0, 0.5, 0.8, 0.0], 0.9, 0.0, 3.0, False, "in the test") is None


def test_conduction_just_past_its_threshold(fixture):
    threshold = cutoff.CONDUCTION_SHARE * fixture.half_charge
    assert cutoff.conducted(threshold * 1.01, fixture)
    assert not cutoff.conducted(threshold * 0.99, fixture)


def test_a_flipped_run_in_which_vp_does_not_conduct_fails(fixture, setting):
    data = drawn(fixture, setting, [(0.5e-3, cutoff.zero_crossing(fixture))],
                 charge=cutoff.CONDUCTION_SHARE * fixture.half_charge * 0.99)
    with pytest.raises(BenchError, match="did not make it conduct"):
        cutoff.flipped(data, fixture, setting)


def test_without_flips_every_rise_is_counted(fixture, setting):
    assert cutoff.without_flips(drawn(fixture, setting, [], charge=0.0), fixture, setting)["rises"] == 0
    once = drawn(fixture, setting, [(3.0e-3, 3.5e-3)], charge=0.0)
    assert cutoff.without_flips(once, fixture, setting)["rises"] == 1
    twice = drawn(fixture, setting, [(1.0e-3, 1.5e-3), (3.0e-3, 3.5e-3)], charge=0.0)
    assert cutoff.without_flips(twice, fixture, setting)["rises"] == 2


def test_without_flips_conduction_fails(fixture, setting):
    data = drawn(fixture, setting, [], charge=cutoff.CONDUCTION_SHARE * fixture.half_charge * 1.01)
    with pytest.raises(BenchError, match="conducts there"):
        cutoff.without_flips(data, fixture, setting)


def test_without_flips_reports_the_closest_approach(fixture, setting):
    vp = [fixture.v_rec_max - 0.3, fixture.v_rec_max + 0.2417, fixture.v_rec_max - 0.1]
    data = drawn(fixture, setting, [], charge=0.0)
    data["v(vp)"] = (vp * len(data["time"]))[:len(data["time"])]
    assert cutoff.without_flips(data, fixture, setting)["closest"] == pytest.approx(0.2417)


# the whole evaluation

def test_figures_of_four_runs(fixture, setting):
    planned = cutoff.runs(fixture)
    errors = {1.0: -40e-6, 2.25: 70e-6, 3.5: -20e-6}
    results = [conducting(fixture, setting, errors[run.v_rec]) for run in planned[:3]]
    results.append(drawn(fixture, setting, [], charge=0.0))
    figures, *_ = cutoff.evaluate(planned, results, fixture, setting)
    assert figures["t_err_us"] == pytest.approx(70.0, abs=1e-6)
    assert figures["t_err_signed_us_1v00"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["t_err_signed_us_3v50"] == pytest.approx(-20.0, abs=1e-6)
    # 2 nA from VDD_HV and 1 nA from VDD_LV
    assert figures["p_nw"] == pytest.approx(2.0 * setting.vdd_hv + setting.vdd_lv)


def test_the_grid_ends_at_the_kit_bound(fixture):
    kit = tomllib.loads(cutoff.KIT_FILE.read_text())
    assert fixture.grid == (1.0, 2.25, kit["limits"]["vrec_max_v"])


def test_the_source_comes_from_the_case_file(fixture):
    case = tomllib.loads(cutoff.CASE_FILE.read_text())
    assert fixture.c_p == pytest.approx(case["capacitance_pf"] * 1e-12)
    # I = 2 pi f Cp Voc, 339.3 nA for piezo_180p
    assert fixture.current == pytest.approx(339.29e-9, rel=1e-4)
    assert fixture.half_charge == pytest.approx(720e-12)


def test_each_run_sets_its_own_parameters(fixture):
    planned = cutoff.runs(fixture)
    text = cutoff.setup_text(fixture, planned)
    assert ".param v_rec={run_index == 1 ? 1 : run_index == 2 ? 2.25 : run_index == 3 ? 3.5 : 3.5}" in text
    assert ".param flips={run_index == 1 ? 1 : run_index == 2 ? 1 : run_index == 3 ? 1 : 0}" in text
    assert [run.v_set for run in planned[:3]] == [pytest.approx(fixture.eta_f * (v + fixture.v_d))
                                                  for v in fixture.grid]
    # without flips VP starts at its lowest, (2 Voc - V_REC,max) / 2 under VSS
    assert planned[3].v_set == pytest.approx(-0.25)
    assert planned[3].phase_deg == 0.0
    assert planned[0].phase_deg == pytest.approx(360 * fixture.frequency * cutoff.FLIP_DELAY_S)
    assert re.search(r"^\.tran \S+ \S+ 0 5e-06$", text, re.MULTILINE)


def test_the_deck_bounds_and_writes_every_run():
    deck = cutoff.DECK.read_text()
    control = deck.split(".control\n", 1)[1].split(".endc", 1)[0]
    assert control.splitlines()[0] == ngspice_run.BOUND_LINE
    segments = [segment.splitlines() for segment in control.split("\nreset\n")]
    assert len(segments) == cutoff.RUN_COUNT
    for index, lines in enumerate(segments, 1):
        assert lines.count(ngspice_run.BOUND_LINE) == 1 and lines.count("run") == 1
        assert lines.index(ngspice_run.BOUND_LINE) < lines.index("run")
        assert lines[lines.index("run") + 1] == f"wrdata cutoff_{index}.dat {' '.join(cutoff.COLUMNS)}"


# inputs

def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        cutoff.read_run(tmp_path / "cutoff_1.dat", 1.0 / 150)


def write_waveform(path, rows, heading=None):
    heading = heading or ["time"] + cutoff.COLUMNS
    path.write_text(" ".join(heading) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


@pytest.mark.parametrize("rows, heading, message", [
    ([["0", "0", "0", "0", "0", "0"], ["0.00666667", "0", "nan", "0", "0", "0"]], None, "nan"),
    ([["0", "0", "0", "0", "0", "0"], ["0.00666667", "0", "0", "x", "0", "0"]], None, "not a number"),
    ([["0", "0", "0", "0", "0", "0"], ["0.00666667", "0", "0", "0"]], None, "4 values"),
    ([["0", "0", "0", "0", "0"]] * 2, ["time", "v(vp)", "i(vrec)", "i(vhv)", "i(vlv)"], "one column v\\(cut\\)"),
    ([["0", "0", "0", "0", "0", "0"], ["0.003", "0", "0", "0", "0", "0"]], None, "ends at"),
])
def test_a_garbled_waveform_file_fails(tmp_path, rows, heading, message):
    path = tmp_path / "cutoff_1.dat"
    write_waveform(path, rows, heading)
    with pytest.raises(BenchError, match=message):
        cutoff.read_run(path, 1.0 / 150)


def test_an_empty_waveform_file_fails(tmp_path):
    path = tmp_path / "cutoff_1.dat"
    path.write_text("")
    with pytest.raises(BenchError, match="empty"):
        cutoff.read_run(path, 1.0 / 150)


def test_a_missing_or_garbled_sizing_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        cutoff.load_fixture(sizing_file=tmp_path / "none.json")
    garbled = tmp_path / "sizing.json"
    garbled.write_text('{"eta_f": ')
    with pytest.raises(BenchError, match="not valid JSON"):
        cutoff.load_fixture(sizing_file=garbled)
    garbled.write_text('{"eta_f": "two thirds"}')
    with pytest.raises(BenchError, match="eta_f"):
        cutoff.load_fixture(sizing_file=garbled)


def test_a_garbled_case_fails(tmp_path):
    text = cutoff.CASE_FILE.read_text()
    garbled = tmp_path / "case.toml"
    garbled.write_text(text.replace("capacitance_pf = 180.0", 'capacitance_pf = "180p"', 1))
    with pytest.raises(BenchError, match="capacitance_pf"):
        cutoff.load_fixture(case_file=garbled, sizing_file=SIZING)
    garbled.write_text(text.replace("[bank]", "[bank", 1))
    with pytest.raises(BenchError, match="not valid TOML"):
        cutoff.load_fixture(case_file=garbled, sizing_file=SIZING)


def test_a_comparator_with_its_ports_swapped_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bf_cutoff VREC T CUT VDD_HV VDD_LV VSS\n.ends\n"
                       ".subckt bf_fbr VP VN VREC VSS\n.ends\n")
    with pytest.raises(BenchError, match="expected T VREC CUT"):
        cutoff.check_ports(netlist)
    netlist.write_text(".subckt bf_fbr VP VN VREC VSS\n.ends\n")
    with pytest.raises(BenchError, match="no subcircuit bf_cutoff"):
        cutoff.check_ports(netlist)


def test_a_missing_netlist_fails_in_one_line(tmp_path):
    result = subprocess.run([sys.executable, str(cutoff.Path(cutoff.__file__)), "--netlist", str(tmp_path / "none.spice"),
                             "--out", str(tmp_path / "run")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


# whole runs in ngspice, selected with -k ngspice

def bench(tmp_path, comparator):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the bench reads the kit's models")
    if not RECTIFIER.is_file():
        pytest.fail(f"{RECTIFIER.relative_to(REPO)} is missing: run make leaves-sky130")
    return subprocess.run([sys.executable, str(cutoff.Path(cutoff.__file__)), "--netlist", str(comparator),
                           "--netlist", str(RECTIFIER), "--corner", "tt", "--out", str(tmp_path / "run")],
                          capture_output=True, text=True, timeout=300)


def test_ngspice_replica_stand_in_passes(tmp_path):
    result = bench(tmp_path, CASES / "replica.spice")
    assert result.returncode == 0, result.stderr
    figures = ngspice_run.read_figures(result.stdout, ["t_err_us", "p_nw", "noflip_vp_minus_vrec_mv"])
    # the study's choice falls 24 us early at tt
    assert 0 < figures["t_err_us"] < T_ERR_LIMIT_US / 3
    assert ngspice_run.read_figures(result.stdout, ["t_err_signed_us_2v25"])["t_err_signed_us_2v25"] < 0
    # 0.8 nA of replica bias and 1 nA of tail, both from VDD_HV
    assert figures["p_nw"] == pytest.approx(1.8e-9 * TT["vdd"] * 1e9, rel=1e-3)
    assert 150 < figures["noflip_vp_minus_vrec_mv"] < 300
    assert not ngspice_run.ERROR_PATTERN.search(result.stdout)
    lines = [line for line in result.stdout.splitlines() if "=" in line]
    assert all(ngspice_run.FIGURE_LINE.match(line) for line in lines), lines


def test_ngspice_threshold_at_vrec_fails(tmp_path):
    result = bench(tmp_path, CASES / "fixed_threshold.spice")
    assert result.returncode == 0, result.stderr
    figures = ngspice_run.read_figures(result.stdout, ["t_err_us", "noflip_cut_rises"])
    assert figures["t_err_us"] > 3 * T_ERR_LIMIT_US
    assert figures["noflip_cut_rises"] >= 1

    # The flipped runs alone put the fall far past the limit.
    fixture = cutoff.load_fixture()
    setting = ngspice_run.Setting(tmp_path / "run", tmp_path / "run" / "header.spice", Path("cells.spice"), "tt",
                                  float(TT["vdd"]), float(TT["params"]["vdd_lv"]), float(TT["temp"]), "typ")
    planned = cutoff.runs(fixture)
    for run in planned[:3]:
        data = cutoff.read_run(tmp_path / "run" / f"cutoff_{run.index}.dat", fixture.period)
        point = cutoff.flipped(data, fixture, setting)
        assert point["error"] * 1e6 > 3 * T_ERR_LIMIT_US
