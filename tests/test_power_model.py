import copy
import json
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import power_model  # noqa: E402
from ngspice_run import BenchError  # noqa: E402
from power_model import Bench, Model, Point  # noqa: E402

CASES = REPO / "tests" / "cases" / "power_model"
REPORT = json.loads((CASES / "power.json").read_text())
ETA = 0.671292
LIMIT_TEXT = f"limit {power_model.LIMIT_PCT:g} %"
JUST_INSIDE = (power_model.LIMIT_PCT - 0.1) / 100
JUST_PAST = (power_model.LIMIT_PCT + 0.1) / 100

with open(power_model.CASE_FILE, "rb") as handle:
    PIEZO = tomllib.load(handle)
with open(REPO / "kits" / "sky130.toml", "rb") as handle:
    VREC_MAX_V = tomllib.load(handle)["limits"]["vrec_max_v"]


# stand-in for bigflip power

def formula_power_nw(eta, v_d, vrec):
    cp = PIEZO["capacitance_pf"] * 1e-12
    voc = PIEZO["voc_v"]
    return 2 * PIEZO["frequency_hz"] * cp * vrec * (2 * voc - (vrec + v_d) * (1 - eta)) * 1e9


def formula(eta, v_d, vrec):
    free = PIEZO["voc_v"] / (1 - eta) - v_d / 2
    bound_limited = free > VREC_MAX_V
    maximum = VREC_MAX_V if bound_limited else free
    return Model(formula_power_nw(eta, v_d, vrec), maximum, bound_limited)


def formula_tool(bigflip, kit, case, eta, v_d, vrec):
    return formula(eta, v_d, vrec)


def report_with(**change):
    data = copy.deepcopy(REPORT)
    data.update(change)
    return data


def matched(eta, scale=None, **figures):
    """The case report with every bench power on the formula at eta, times scale[V_REC] where given."""
    data = copy.deepcopy(REPORT)
    scale = scale or {}
    for row in data["flip"]:
        model = formula_power_nw(eta, row["v_d"], row["vrec_v"])
        row["p_rec_uw"] = model * scale.get(row["vrec_v"], 1.0) / 1e3
    data["figures"].update(figures)
    return data


def write(tmp_path, data, name="power.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def run_check(tmp_path, data, eta=ETA):
    lines = []
    passed = power_model.check(power_model.read_report(write(tmp_path, data)), eta, formula, lines.append)
    return passed, lines


# the case files

def test_the_case_report_passes_with_every_point_listed(tmp_path):
    passed, lines = run_check(tmp_path, REPORT)
    assert passed
    assert len(lines) == len(REPORT["flip"]) + 2
    assert lines[0].startswith("V_REC 2.000 V: bench 347.076 nW, model 346.799 nW")
    assert lines[-1] == f"power model check: worst deviation +1.10 % at V_REC 3.000 V, {LIMIT_TEXT}: passed"


def test_eta_f_is_read_from_the_flip_log():
    assert power_model.read_eta(CASES / "flip_output.txt") == ETA


def test_the_report_is_read_in_nanowatts():
    bench = power_model.read_report(CASES / "power.json")
    assert bench.points[0] == Point(2.0, pytest.approx(347.076), 0.4)
    assert (bench.best_vrec, bench.bound_limited, len(bench.points)) == (3.5, True, 5)


# deviation limit

@pytest.mark.parametrize("change, passed", [
    (JUST_INSIDE, True),
    (-JUST_INSIDE, True),
    (JUST_PAST, False),
    (-JUST_PAST, False),
])
def test_a_point_just_inside_the_limit_passes_and_one_just_past_fails(tmp_path, change, passed):
    result, lines = run_check(tmp_path, matched(ETA, {3.0: 1 + change}))
    verdict = "passed" if passed else "failed"
    assert result is passed
    assert lines[-1] == (f"power model check: worst deviation {change * 100:+.2f} % at V_REC 3.000 V, "
                         f"{LIMIT_TEXT}: {verdict}")


def test_deviation_is_bench_over_model():
    assert power_model.deviation(110.0, 100.0) == pytest.approx(0.1)
    assert power_model.deviation(90.0, 100.0) == pytest.approx(-0.1)


def test_a_model_without_power_fails():
    with pytest.raises(BenchError, match="no power"):
        power_model.deviation(100.0, 0.0)


@pytest.mark.parametrize("deviations", [
    [(2.0, 0.03), (3.0, -0.05)],
    [(3.0, -0.05), (2.0, 0.03)],
])
def test_the_worst_point_is_the_largest_deviation_below_the_model_either_way(deviations):
    assert power_model.worst(deviations) == (3.0, -0.05)


@pytest.mark.parametrize("deviations", [
    [(2.0, -0.03), (3.0, 0.05)],
    [(3.0, 0.05), (2.0, -0.03)],
])
def test_the_worst_point_is_the_largest_deviation_above_the_model_either_way(deviations):
    assert power_model.worst(deviations) == (3.0, 0.05)


@pytest.mark.parametrize("scale, vrec", [({2.0: 1.04, 3.0: 0.93}, "3.000"), ({2.0: 0.93, 3.0: 1.04}, "2.000")])
def test_the_check_names_the_worst_point_either_way(tmp_path, scale, vrec):
    _, lines = run_check(tmp_path, matched(ETA, scale))
    assert lines[-1].startswith(f"power model check: worst deviation -7.00 % at V_REC {vrec} V")


# maximum

@pytest.mark.parametrize("bench, model, agrees", [
    (Bench([], 3.5, True), Model(1.0, 3.5, True), True),
    (Bench([], 3.1333, False), Model(1.0, 3.1338, False), True),
    (Bench([], 3.5, True), Model(1.0, 3.5, False), False),
    (Bench([], 3.25, False), Model(1.0, 3.5, True), False),
    (Bench([], 3.1333, False), Model(1.0, 3.1345, False), False),
])
def test_the_maximum_agrees_on_place_and_bound(bench, model, agrees):
    assert power_model.maximum_agrees(bench, model) is agrees


def test_a_bench_maximum_below_a_bound_limited_model_maximum_fails(tmp_path):
    passed, lines = run_check(tmp_path, matched(ETA, vrec_flip=3.25, flip_bound_limited=0))
    assert not passed
    assert lines[-2] == ("maximum: bench at 3.250 V off the bound, model at 3.500 V on the bound, "
                         "in disagreement")
    assert lines[-1].endswith(f"{LIMIT_TEXT}: failed")


def test_a_bound_limited_bench_maximum_fails_where_the_model_peaks_below_the_bound(tmp_path):
    # At eta_F 0.4 the model peaks at Voc / 0.6 - V_D / 2, about 3.13 V.
    passed, lines = run_check(tmp_path, matched(0.4), eta=0.4)
    assert not passed
    assert lines[-2] == ("maximum: bench at 3.500 V on the bound, model at 3.128 V off the bound, "
                         "in disagreement")


def test_a_bench_maximum_below_the_bound_passes_where_the_model_peaks(tmp_path):
    data = matched(0.4, vrec_flip=3.1333, flip_bound_limited=0)
    data["flip"][3].update(vrec_v=3.1333, v_d=0.4)
    data["flip"][3]["p_rec_uw"] = formula_power_nw(0.4, 0.4, 3.1333) / 1e3
    passed, lines = run_check(tmp_path, data, eta=0.4)
    assert passed, lines


def test_a_bench_maximum_that_is_none_of_the_points_fails(tmp_path):
    with pytest.raises(BenchError, match="none of the flip points"):
        run_check(tmp_path, matched(ETA, vrec_flip=3.4))


# garbled power report

def test_a_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        power_model.read_report(tmp_path / "power.json")


def without(data, *keys):
    table = data
    for key in keys[:-1]:
        table = table[key]
    del table[keys[-1]]
    return data


def replaced(data, value, *keys):
    table = data
    for key in keys[:-1]:
        table = table[key]
    table[keys[-1]] = value
    return data


@pytest.mark.parametrize("data, message", [
    ('{"corner": "tt", "flip": [', "Expecting"),
    ("", "Expecting value"),
    ("[1, 2]", "has no corner"),
    (without(report_with(), "flip"), "has no flip"),
    (without(report_with(), "figures"), "has no figures"),
    (without(report_with(), "flip", 2, "v_d"), r"flip\[2\] has no v_d"),
    (without(report_with(), "figures", "flip_bound_limited"), "figures has no flip_bound_limited"),
    (replaced(report_with(), "0.41", "flip", 1, "v_d"), r"flip\[1\].v_d is '0.41', not a number"),
    (replaced(report_with(), True, "figures", "flip_bound_limited"), "not a number"),
    (replaced(report_with(), None, "flip", 0, "p_rec_uw"), "not a number"),
    (replaced(report_with(), float("nan"), "flip", 4, "p_rec_uw"), r"flip\[4\].p_rec_uw is nan"),
    (replaced(report_with(), float("inf"), "figures", "vrec_flip"), "figures.vrec_flip is inf"),
    (replaced(report_with(), 2, "figures", "flip_bound_limited"), "not 1 or 0"),
    (replaced(report_with(), {"vrec_v": 2.0}, "flip"), "not a list"),
    (replaced(report_with(), [1.0, 2.0, 3.0, 3.5], "flip"), r"flip\[0\] has no vrec_v"),
])
def test_a_garbled_report_fails(tmp_path, data, message):
    with pytest.raises(BenchError, match=message):
        power_model.read_report(write(tmp_path, data))


def test_a_key_written_twice_fails(tmp_path):
    text = (CASES / "power.json").read_text().replace('"corner": "tt",', '"corner": "tt", "corner": "tt",')
    with pytest.raises(BenchError, match="corner appears twice"):
        power_model.read_report(write(tmp_path, text))


def test_two_points_at_one_vrec_fail(tmp_path):
    data = report_with()
    data["flip"][3]["vrec_v"] = 3.0004
    with pytest.raises(BenchError, match="two flip points at V_REC 3.0000 V"):
        power_model.read_report(write(tmp_path, data))


def test_a_report_of_another_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="corner ss, the check needs tt"):
        power_model.read_report(write(tmp_path, report_with(corner="ss")))


def test_fewer_than_four_points_fail(tmp_path):
    data = report_with()
    del data["flip"][:2]
    with pytest.raises(BenchError, match="3 flip points, the check needs at least 4"):
        power_model.read_report(write(tmp_path, data))


# flip log

def log_with(tmp_path, old, new):
    path = tmp_path / "command.log"
    path.write_text((CASES / "flip_output.txt").read_text().replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("eta_f = 0.671292\n", "", "no figure for eta_f"),
    ("eta_f = 0.671292\n", "eta_f = 0.671292\neta_f = 0.671292\n", "printed twice"),
    ("eta_f = 0.671292", "eta_f = 0.67x", "not a number"),
    ("eta_f = 0.671292", "eta_f = nan", "nan"),
    ("eta_f = 0.671292", "eta_f = 1.2", "not between 0 and 1"),
    ("eta_f = 0.671292", "eta_f = 0", "not between 0 and 1"),
])
def test_a_missing_or_garbled_eta_f_fails(tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        power_model.read_eta(log_with(tmp_path, old, new))


def test_a_missing_flip_log_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        power_model.read_eta(tmp_path / "command.log")


# the tool

def fake_tool(tmp_path, body):
    path = tmp_path / "bigflip"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return path


GOOD_OUTPUT = ("power_nw = 467.123456\nmaximum_vrec_v = 3.500000\n"
               "maximum_power_nw = 505.890000\nbound_limited = 1")


def test_the_tool_output_is_read(tmp_path):
    tool = fake_tool(tmp_path, f"printf '{GOOD_OUTPUT}\\n'")
    model = power_model.tool_model(tool, "sky130", power_model.CASE_FILE, ETA, 0.41, 3.5)
    assert model == Model(467.123456, 3.5, True)


@pytest.mark.parametrize("body, message", [
    ("echo 'bigflip: --eta is 1.2, expected below 1' >&2; exit 2", "exited with 2: bigflip: --eta is 1.2"),
    ("exit 3", "exited with 3: nothing on stderr"),
    ("echo 'Segmentation fault'", "cannot read: no figure for power_nw"),
    (f"printf '{GOOD_OUTPUT.replace('467.123456', 'NaN')}\\n'", "power_nw is NaN"),
    (f"printf '{GOOD_OUTPUT.replace('= 1', '= yes')}\\n'", "bound_limited is 'yes'"),
    (f"printf '{GOOD_OUTPUT.replace('= 1', '= 2')}\\n'", "bound_limited = 2"),
    (f"printf '{GOOD_OUTPUT}\\npower_nw = 1\\n'", "printed twice"),
])
def test_a_tool_that_fails_or_prints_garbage_fails(tmp_path, body, message):
    tool = fake_tool(tmp_path, body)
    with pytest.raises(BenchError, match=message):
        power_model.tool_model(tool, "sky130", power_model.CASE_FILE, ETA, 0.41, 3.5)


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(BenchError, match="bigflip"):
        power_model.tool_model(tmp_path / "bigflip", "sky130", power_model.CASE_FILE, ETA, 0.41, 3.5)


# command line

def main_arguments(tmp_path, report=REPORT, tool=None):
    arguments = ["--power", str(write(tmp_path, report)), "--flip", str(CASES / "flip_output.txt"),
                 "--out", str(tmp_path / "record.json")]
    return arguments + (["--bigflip", str(tool)] if tool else [])


def test_the_command_passes_and_exits_0(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(power_model, "tool_model", formula_tool)
    assert power_model.main(main_arguments(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith(f"{LIMIT_TEXT}: passed")


def test_the_command_fails_and_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(power_model, "tool_model", formula_tool)
    assert power_model.main(main_arguments(tmp_path, matched(ETA, {2.5: 0.85}))) == 1
    assert capsys.readouterr().out.splitlines()[-1] == \
        f"power model check: worst deviation -15.00 % at V_REC 2.500 V, {LIMIT_TEXT}: failed"


def test_a_tool_error_ends_the_command_with_one_error_line(tmp_path, capsys):
    tool = fake_tool(tmp_path, "echo 'bigflip: unknown command power' >&2; exit 2")
    assert power_model.main(main_arguments(tmp_path, tool=tool)) == 1
    assert capsys.readouterr().err.splitlines() == \
        ["power model check: error: bigflip power exited with 2: bigflip: unknown command power"]


def test_a_missing_report_ends_the_command_with_one_error_line(tmp_path, capsys):
    arguments = ["--power", str(tmp_path / "power.json"), "--flip", str(CASES / "flip_output.txt"),
                 "--out", str(tmp_path / "record.json")]
    assert power_model.main(arguments) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("power model check: error: power report")


# the record for the datasheet

@pytest.mark.parametrize("scale, verdict", [({}, True), ({2.5: 0.85}, False)])
def test_the_command_writes_its_record_pass_or_fail(tmp_path, monkeypatch, capsys, scale, verdict):
    monkeypatch.setattr(power_model, "tool_model", formula_tool)
    power_model.main(main_arguments(tmp_path, matched(ETA, scale)))
    record = json.loads((tmp_path / "record.json").read_text())
    assert (record["passed"], record["corner"], record["eta_f"]) == (verdict, "tt", ETA)
    assert [point["vrec_v"] for point in record["points"]] == [row["vrec_v"] for row in REPORT["flip"]]
    assert record["worst"]["deviation"] == pytest.approx(scale.get(2.5, 1.0) - 1.0, abs=1e-9)


def test_a_check_that_cannot_run_leaves_no_record(tmp_path, capsys):
    stale = tmp_path / "record.json"
    stale.write_text("{}")
    arguments = ["--power", str(tmp_path / "power.json"), "--flip", str(CASES / "flip_output.txt"),
                 "--out", str(stale)]
    assert power_model.main(arguments) == 1
    assert not stale.exists()


# the real tool

def test_the_tool_gives_the_formula_at_one_point():
    model = power_model.tool_model(power_model.BIGFLIP, "sky130", power_model.CASE_FILE, ETA, 0.41, 3.0)
    expected = formula(ETA, 0.41, 3.0)
    assert model.power_nw == pytest.approx(expected.power_nw, abs=1e-6)
    assert (model.maximum_vrec, model.bound_limited) == (expected.maximum_vrec, expected.bound_limited)
