import json
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
sys.path.insert(0, str(REPO / "benches" / "model"))
import compare  # noqa: E402
import finger_check  # noqa: E402
import power  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

CASES = REPO / "tests" / "cases" / "model_compare"
CELL = "bigflip_sky130_n4"
MODEL = json.loads((CASES / "model.json").read_text())
_, CORNERS, LEAK_TEMP, EXPECTED = compare.instance_plan(CELL)


@pytest.fixture
def run_folder(tmp_path):
    """The case's sign-off run, with each printed log under the name signoff gives it."""
    root = tmp_path / "signoff" / CELL
    shutil.copytree(CASES / "sign_off", root)
    for path in root.rglob("command.txt"):
        path.rename(path.with_name("command.log"))
    return root


def reference(run_folder):
    return compare.sign_off_run(CELL, run_folder.parent)


def model_side(**changes):
    values = dict(MODEL, **changes)
    return compare.Figures({name: value for name, value in values.items() if value is not None})


def tt_rows(run_folder, model=None, corners=("tt",)):
    ref = reference(run_folder)
    sides = {corner: (compare.block_figures(ref, corner, LEAK_TEMP), model or model_side()) for corner in corners}
    _, rows = compare.instance_rows(CELL, ref, EXPECTED, sides)
    return {(row.corner, row.figure): row for row in rows}


def statuses(rows):
    return {figure: row.status for (_, figure), row in rows.items()}


def block_value(run_folder, figure):
    return compare.block_figures(reference(run_folder), "tt", LEAK_TEMP).values[figure]


# the case

def test_the_case_passes_every_figure(run_folder):
    rows = tt_rows(run_folder)
    assert set(statuses(rows)) == set(EXPECTED)
    assert set(statuses(rows).values()) == {"pass"}
    assert rows["tt", "flip.t_seq_us"].error == pytest.approx(0.2 / 3.4)
    assert rows["tt", "flip.eta_f"].error == pytest.approx(0.002)


def test_the_plan_follows_the_limits_and_the_kit():
    assert CORNERS == ["tt", "ss_hot", "ff_cold", "sf_cold"] and LEAK_TEMP == 85.0
    assert EXPECTED[-4:] == [f"power.p_net_uw@{v:.3f}" for v in (2.0, 2.5, 3.0, 3.5)]
    kit, _, _, expected = compare.instance_plan("bigflip_sg13g2_n4")
    assert kit == "sg13g2" and expected[-3:] == [f"power.p_net_uw@{v:.3f}" for v in (1.0, 1.5, 2.0)]


# tolerances

FIGURES = ["flip.eta_f", "flip.t_seq_us", "flip.e_drv_pj", "leak.loss_pct", "leak_below.loss_pct",
           "power.p_idle_uw", "power.p_idle_drv_uw", "power.p_net_uw@3.000"]


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("share, status", [(0.99, "pass"), (1.01, "miss")], ids=["inside", "past"])
def test_a_figure_just_inside_its_tolerance_passes_and_one_just_past_misses(run_folder, figure, sign, share,
                                                                             status):
    block = block_value(run_folder, figure)
    tolerance = compare.tolerance_of(figure)
    step = share * tolerance.limit * (abs(block) if tolerance.relative else 1.0)
    rows = tt_rows(run_folder, model_side(**{figure: block + sign * step}))
    assert rows["tt", figure].status == status
    assert {name for name, value in statuses(rows).items() if value != "pass"} == (set() if status == "pass" else {figure})


def test_the_error_is_relative_to_the_block_or_absolute_for_eta_f():
    assert compare.judge("flip.t_seq_us", 4.0, 4.5) == (pytest.approx(0.125), True)
    assert compare.judge("flip.t_seq_us", 4.0, 3.0) == (pytest.approx(-0.25), False)
    assert compare.judge("flip.eta_f", 0.67, 0.655) == (pytest.approx(-0.015), False)
    with pytest.raises(BenchError, match="zero"):
        compare.judge("leak.loss_pct", 0.0, 0.1)


def test_each_bias_flip_point_has_its_own_tolerance():
    assert compare.tolerance_of("power.p_net_uw@2.500") == compare.TOLERANCES["power.p_net_uw"]


# what cannot be read fails

def test_a_missing_report_fails_every_figure(run_folder):
    (run_folder / "report.json").unlink()
    rows = tt_rows(run_folder)
    assert set(statuses(rows).values()) == {"error"}
    assert all("report.json is missing" in row.note for row in rows.values())


@pytest.mark.parametrize("text", ['{"verdict": "PA', '{"figures": {}}', '{"verdict": "ERROR"}', "[]"])
def test_a_garbled_report_fails_every_figure(run_folder, text):
    (run_folder / "report.json").write_text(text)
    assert set(statuses(tt_rows(run_folder)).values()) == {"error"}


def test_a_missing_corner_fails_every_figure_there(run_folder):
    rows = tt_rows(run_folder, corners=("tt", "ss_hot"))
    assert {figure for (corner, figure), row in rows.items() if corner == "ss_hot" and row.status == "error"} == set(EXPECTED)
    assert {row.status for (corner, _), row in rows.items() if corner == "tt"} == {"pass"}
    assert "spec/flip/ss_hot/command.log is missing" in rows["ss_hot", "flip.eta_f"].note


def test_a_missing_printed_figure_fails(run_folder):
    log = run_folder / "spec" / "flip" / "tt" / "command.log"
    log.write_text(log.read_text().replace("t_seq_us = 3.4\n", ""))
    rows = tt_rows(run_folder)
    assert rows["tt", "flip.t_seq_us"].status == "error" and "no figure for t_seq_us" in rows["tt", "flip.t_seq_us"].note


def test_a_missing_model_figure_fails(run_folder):
    rows = tt_rows(run_folder, model_side(**{"flip.e_drv_pj": None}))
    assert rows["tt", "flip.e_drv_pj"].status == "error" and "the model gives no flip.e_drv_pj" in rows["tt", "flip.e_drv_pj"].note


def test_a_missing_leak_run_fails_its_figure_alone(run_folder):
    shutil.rmtree(run_folder / "spec" / "leak_below")
    assert {name for name, status in statuses(tt_rows(run_folder)).items() if status != "pass"} == {"leak_below.loss_pct"}


@pytest.mark.parametrize("line", ["t_seq_us = 3.4x", "t_seq_us = nan", "t_seq_us = 3.4\nt_seq_us = 3.5"])
def test_a_garbled_printed_figure_fails(run_folder, line):
    log = run_folder / "spec" / "flip" / "tt" / "command.log"
    log.write_text(log.read_text().replace("t_seq_us = 3.4", line))
    assert tt_rows(run_folder)["tt", "flip.t_seq_us"].status == "error"


def test_a_truncated_power_record_fails_every_power_figure(run_folder):
    record = run_folder / "spec" / "power" / "tt" / "power.json"
    record.write_text(record.read_text()[:400])
    failed = {name for name, status in statuses(tt_rows(run_folder)).items() if status != "pass"}
    assert failed == {name for name in EXPECTED if name.startswith("power.")}


@pytest.mark.parametrize("change", [{"p_drv_uw": "0.0075"}, {"p_drv_uw": True}, {"p_rec_uw": None}])
def test_a_garbled_idle_point_fails(run_folder, change):
    path = run_folder / "spec" / "power" / "tt" / "power.json"
    record = json.loads(path.read_text())
    record["idle"].update(change)
    path.write_text(json.dumps(record))
    assert statuses(tt_rows(run_folder))["power.p_idle_uw"] == "error"


def test_a_bias_flip_point_missing_from_the_block_fails(run_folder):
    path = run_folder / "spec" / "power" / "tt" / "power.json"
    record = json.loads(path.read_text())
    record["flip"] = [point for point in record["flip"] if point["vrec_v"] != 3.0]
    path.write_text(json.dumps(record))
    rows = tt_rows(run_folder)
    assert {name for name, status in statuses(rows).items() if status != "pass"} == {"power.p_net_uw@3.000"}
    assert "the block gives no power.p_net_uw@3.000" in rows["tt", "power.p_net_uw@3.000"].note


def test_a_bias_flip_point_missing_from_the_model_fails(run_folder):
    rows = tt_rows(run_folder, model_side(**{"power.p_net_uw@2.000": None}))
    assert {name for name, status in statuses(rows).items() if status != "pass"} == {"power.p_net_uw@2.000"}


def test_a_bias_flip_point_on_one_side_only_fails(run_folder):
    rows = tt_rows(run_folder, model_side(**{"power.p_net_uw@4.000": 0.55}))
    assert {name for name, status in statuses(rows).items() if status != "pass"} == {"power.p_net_uw@4.000"}


def test_two_block_points_at_one_v_rec_fail(run_folder):
    path = run_folder / "spec" / "power" / "tt" / "power.json"
    record = json.loads(path.read_text())
    record["flip"].append(dict(record["flip"][0]))
    path.write_text(json.dumps(record))
    assert statuses(tt_rows(run_folder))["power.p_net_uw@2.000"] == "error"


def test_a_model_run_that_fails_fails_every_figure(run_folder, tmp_path):
    record = run_folder / "spec" / "power" / "tt" / "power.json"
    side, cpu = compare.model_figures(CELL, "tt", tmp_path / "model", record, osdi=tmp_path / "none.osdi")
    assert cpu == {} and "none.osdi is missing" in side.errors["*"]
    rows = tt_rows(run_folder, side)
    assert set(statuses(rows).values()) == {"error"} and "the model's run at tt failed" in rows["tt", "flip.eta_f"].note


def test_a_model_run_without_a_power_record_fails(tmp_path):
    side, _ = compare.model_figures(CELL, "tt", tmp_path / "model", tmp_path / "none.json")
    assert "none.json is missing" in side.errors["*"]


# the finger check writes what the comparison reads

def test_the_finger_checks_power_record_reads_as_a_sign_off_one(run_folder):
    sign_off = json.loads((run_folder / "spec" / "power" / "tt" / "power.json").read_text())
    attempt = power.ATTEMPTS["sg13g2"][0]

    def point(mode, v_rec, p_rec, p_drive):
        return power.Point(mode, v_rec, [p_rec], [p_drive], 0.6, ("VP", 2.5, 0.0), 2, attempt, 0.0, [0.6, 0.61])

    baseline = finger_check.Baseline(22.7e-9, 0.5, 0.59, sign_off)
    instance = type("Instance", (), {"name": "bigflip_sg13g2_n4", "v_rec_max": 2.0})
    setting = type("Setting", (), {"corner": "tt", "vdd_hv": 3.3})
    idle = point("idle", 0.5, 20e-9, 5e-9)
    flips = [point("flip", v, 300e-9 + v * 10e-9, 10e-9) for v in (1.0, 1.5, 2.0)]
    record = finger_check.power_record(instance, setting, baseline, idle, flips, {"p_ratio": 14.0})
    assert set(record) == set(sign_off) and set(record["flip"][0]) >= set(sign_off["flip"][0])
    values = compare.record_figures(json.loads(json.dumps(record)), "record")
    assert values["power.p_idle_uw"] == pytest.approx(0.02) and values["power.p_idle_drv_uw"] == pytest.approx(0.005)
    assert values["power.p_net_uw@1.500"] == pytest.approx(0.305)
    assert record["fbr"] == sign_off["fbr"]


def test_the_finger_check_is_read_as_the_sign_off_run(run_folder, tmp_path):
    runs = tmp_path / "check_fingers"
    logs = {"flip": "spec/flip/tt", "leak": "spec/leak/tt_temp_85", "leak_below": "spec/leak_below/tt"}
    for bench, folder in logs.items():
        (runs / f"{bench}_tt").mkdir(parents=True)
        shutil.copyfile(run_folder / folder / "command.log", runs / f"{bench}_tt" / finger_check.REPORT)
    (runs / "power_tt").mkdir()
    shutil.copyfile(run_folder / "spec" / "power" / "tt" / "power.json", runs / "power_tt" / "power.json")
    shutil.copyfile(run_folder / "report.json", runs / "report.json")
    fingers = compare.finger_check_run("bigflip_sg13g2_n4", runs)
    assert compare.block_figures(fingers, "tt", LEAK_TEMP) == compare.block_figures(reference(run_folder), "tt", LEAK_TEMP)
    assert compare.read_verdict(fingers.report) == "PASS"
