import copy
import json
import shutil
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "views"))
import datasheet  # noqa: E402
from datasheet import DatasheetError, Entry, Row  # noqa: E402

CASES = REPO / "tests" / "cases" / "datasheet"
NAME = "bigflip_case"
CORNERS = ["tt", "ss_hot"]
REPORT = json.loads((CASES / "report.json").read_text())
VALUES = (CASES / "values.csv").read_text()


def rows():
    with open(CASES / "limits.toml", "rb") as handle:
        locked = datasheet.rows_of(tomllib.load(handle), False, "limits.toml")
    with open(CASES / "own.toml", "rb") as handle:
        own = datasheet.rows_of(tomllib.load(handle), True, "own.toml")
    return locked + own


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def judged(tmp_path, report=REPORT, values=VALUES):
    return datasheet.judge_rows(rows(), datasheet.read_values(write(tmp_path, "values.csv", values)),
                                datasheet.read_report(write(tmp_path, "report.json", report), NAME), CORNERS)


def by_name(results):
    return {result.row.name: result for result in results}


def without_row(report, name):
    data = copy.deepcopy(report)
    data["figures"].pop(f"spec.{name}", None)
    data["checks"]["spec"]["items"] = [item for item in data["checks"]["spec"]["items"] if item["name"] != name]
    return data


def with_values(changes, text=VALUES):
    """The case's values.csv with some rows' lines replaced, {(row, where): value}."""
    lines = []
    for line in text.splitlines():
        row, where, *rest = line.split(",")
        if (row, where) in changes:
            line = ",".join([row, where, repr(changes[(row, where)]), *rest[1:]])
        lines.append(line)
    return "\n".join(lines) + "\n"


# the case files

def test_the_case_rows_are_judged_with_worst_entry_margin_and_verdict(tmp_path):
    results = by_name(judged(tmp_path))
    assert (results["eta_f"].worst.where, results["eta_f"].verdict) == ("tt sample 2", "pass")
    assert results["eta_f"].margin == pytest.approx(0.0902)
    assert (results["t_seq"].worst.place, results["t_seq"].margin) == ("ss_hot", pytest.approx(15.91365))
    assert (results["leak"].worst.place, results["leak"].worst.condition) == ("tt", "temp=85")
    assert (results["area"].worst.place, results["area"].verdict) == ("layout", "met")
    assert results["eta_f_corners"].row.own


def test_the_table_shows_every_corner_and_marks_a_missing_one(tmp_path):
    text = datasheet.rows_table(SimpleNamespace(corner_names=CORNERS), judged(tmp_path)[:3])
    lines = text.splitlines()
    assert lines[0] == "| Row | Figure | Limit | Kind | tt | ss_hot | Worst | Margin | signoff |"
    assert lines[2] == ("| eta_f | `flip.eta_f` | at least 0.58 | binding | 0.6702 | — | tt, sample 2 | 0.0902 "
                        "| pass |")
    assert lines[3] == "| t_seq | `flip.t_seq_us` | at most 20 us | binding | 3.38 | 4.09 | ss_hot | 15.91 | pass |"
    assert lines[4] == "| leak | `leak.loss_pct` at 85 C | at most 2 % | binding | 0.183 | 0.0723 | tt | 1.817 | pass |"


# worst corner

@pytest.mark.parametrize("values, worst", [
    ({"tt": 3.1, "ss_hot": 4.2}, "ss_hot"),
    ({"ss_hot": 4.2, "tt": 3.1}, "ss_hot"),
    ({"tt": 4.2, "ss_hot": 3.1}, "tt"),
    ({"ss_hot": 3.1, "tt": 4.2}, "tt"),
])
def test_a_max_row_picks_its_highest_corner_in_either_order(values, worst):
    row = Row("t_seq", "flip.t_seq_us", "us", "", maximum=20.0)
    entries = [Entry(corner, corner, None, "", value) for corner, value in values.items()]
    assert datasheet.worst_entry(row, entries)[0].place == worst


@pytest.mark.parametrize("values, worst", [
    ({"tt": 0.67, "ss_hot": 0.66}, "ss_hot"),
    ({"ss_hot": 0.66, "tt": 0.67}, "ss_hot"),
    ({"tt": 0.66, "ss_hot": 0.67}, "tt"),
    ({"ss_hot": 0.67, "tt": 0.66}, "tt"),
])
def test_a_min_row_picks_its_lowest_corner_in_either_order(values, worst):
    row = Row("eta_f", "flip.eta_f", "1", "", minimum=0.58)
    entries = [Entry(corner, corner, None, "", value) for corner, value in values.items()]
    assert datasheet.worst_entry(row, entries)[0].place == worst


@pytest.mark.parametrize("swap", [False, True])
def test_the_worst_corner_does_not_follow_the_order_of_values_csv(tmp_path, swap):
    lines = VALUES.splitlines()
    if swap:
        for first in (4, 9):
            lines[first], lines[first + 1] = lines[first + 1], lines[first]
    results = by_name(judged(tmp_path, values="\n".join(lines) + "\n"))
    assert results["t_seq"].worst.place == "ss_hot"
    assert results["eta_f_corners"].worst.place == "tt"


def test_a_row_with_both_bounds_takes_the_nearer_one():
    row = Row("v", "unloaded.vrec_max", "V", "", minimum=1.0, maximum=3.5)
    entries = [Entry("tt", "tt", None, "", 3.4), Entry("ss_hot", "ss_hot", None, "", 1.2)]
    worst, margin = datasheet.worst_entry(row, entries)
    assert (worst.place, margin) == ("tt", pytest.approx(0.1))


# margin at the limit

def test_a_max_figure_exactly_at_its_limit_shows_zero_margin(tmp_path):
    report = copy.deepcopy(REPORT)
    report["figures"]["spec.t_seq"] = 20.0
    results = by_name(judged(tmp_path, report, with_values({("t_seq", "ss_hot"): 20.0})))
    assert results["t_seq"].margin == 0.0
    line = datasheet.rows_table(SimpleNamespace(corner_names=CORNERS), [results["t_seq"]]).splitlines()[2]
    assert line == "| t_seq | `flip.t_seq_us` | at most 20 us | binding | 3.38 | 20.0 | ss_hot | 0 | pass |"


def test_a_min_figure_exactly_at_its_limit_shows_zero_margin(tmp_path):
    report = copy.deepcopy(REPORT)
    report["figures"]["spec.eta_f_corners"] = 0.58
    results = by_name(judged(tmp_path, report, with_values({("eta_f_corners", "ss_hot"): 0.58})))
    assert results["eta_f_corners"].margin == 0.0
    line = datasheet.rows_table(SimpleNamespace(corner_names=CORNERS), [results["eta_f_corners"]]).splitlines()[2]
    assert line.endswith("| 0.6713 | 0.5800 | ss_hot | 0 | pass |")


def test_a_figure_just_past_its_limit_shows_a_negative_margin():
    assert datasheet.margin_text(20.0 - 20.1, "20.1") == "-0.1"
    assert datasheet.margin_text(0.0, "20.0") == "0"


# missing and garbled inputs

def test_a_report_with_a_row_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report.json has no row t_seq"):
        judged(tmp_path, without_row(REPORT, "t_seq"))


def test_values_with_a_row_missing_fail(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("leak,")) + "\n"
    with pytest.raises(DatasheetError, match="values.csv has no row leak"):
        judged(tmp_path, values=values)


def test_a_row_that_no_limits_hold_fails(tmp_path):
    report = copy.deepcopy(REPORT)
    report["figures"]["spec.stray"] = 1.0
    with pytest.raises(DatasheetError, match="report.json has row stray"):
        judged(tmp_path, report)


def test_a_corner_missing_from_a_row_fails(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if line != "t_seq,tt,3.38423,us,layout") + "\n"
    with pytest.raises(DatasheetError, match="not once at each of tt, ss_hot"):
        judged(tmp_path, values=values)


def test_a_row_short_of_its_samples_fails(tmp_path):
    values = VALUES.replace("eta_f,tt sample 3,0.672,1,layout\n", "")
    with pytest.raises(DatasheetError, match="gives eta_f 2 mismatch samples, the row asks for 3"):
        judged(tmp_path, values=values)


def test_a_report_whose_figure_is_not_the_worst_value_fails(tmp_path):
    report = copy.deepcopy(REPORT)
    report["figures"]["spec.t_seq"] = 3.38423
    with pytest.raises(DatasheetError, match="report.json gives 3.38423 for row t_seq"):
        judged(tmp_path, report)


def test_a_row_without_a_verdict_fails(tmp_path):
    report = copy.deepcopy(REPORT)
    report["checks"]["spec"]["notes"] = []
    with pytest.raises(DatasheetError, match="no verdict for row area"):
        judged(tmp_path, report)


def garbled(change):
    data = copy.deepcopy(REPORT)
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    ("{ not json", "not JSON"),
    (garbled(lambda data: data.update(verdict="FINE")), "verdict 'FINE'"),
    (garbled(lambda data: data.update(name="bigflip_other")), "not of bigflip_case"),
    (garbled(lambda data: data["figures"].update({"spec.t_seq": "4.1"})), "figures.spec.t_seq is '4.1'"),
    (garbled(lambda data: data["checks"].pop("spec")), "checks has no spec"),
    (garbled(lambda data: data["checks"]["spec"]["items"][0].pop("status")), "has no status"),
    (garbled(lambda data: data.update(checks=[])), "garbled"),
    (garbled(lambda data: data.pop("inputs")), "has no inputs"),
])
def test_a_garbled_report_fails(tmp_path, data, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_report(write(tmp_path, "report.json", data), NAME)


@pytest.mark.parametrize("text, message", [
    ("name,where,value\n", "does not start with the header"),
    (VALUES.replace("3.38423", "fast"), "'fast' is not a number"),
    (VALUES.replace("t_seq,tt,3.38423,us,layout", "t_seq,tt,3.38423,us"), "4 cells, not 5"),
    (VALUES + "t_seq,tt,3.5,us,layout\n", "given twice"),
    (VALUES.replace("3.38423", "nan"), "not a finite number"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(write(tmp_path, "values.csv", text))


def test_values_in_another_unit_fail(tmp_path):
    with pytest.raises(DatasheetError, match="gives t_seq in 'ns'"):
        judged(tmp_path, values=VALUES.replace("t_seq,ss_hot,4.08635,us", "t_seq,ss_hot,4.08635,ns"))


@pytest.mark.parametrize("reader", [
    lambda path: datasheet.read_report(path, NAME),
    datasheet.read_values,
    datasheet.read_json,
    datasheet.read_toml,
    lambda path: datasheet.read_lef(path, NAME),
])
def test_a_missing_input_file_fails(tmp_path, reader):
    with pytest.raises(DatasheetError, match="missing"):
        reader(tmp_path / "absent")


def test_an_instance_with_no_build_fails_on_its_first_input(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name in ("limits.toml", "own.toml"):
        shutil.copy(CASES / name, tmp_path / "signoff" / f"bigflip_sky130_n4.{name.replace('own.', '')}")
    with pytest.raises(DatasheetError, match="sizing.json is missing"):
        datasheet.load(tmp_path, "bigflip_sky130_n4")


def test_the_generator_reports_a_missing_build_and_writes_nothing(tmp_path, capsys):
    assert datasheet.main(["--root", str(tmp_path), "--out", str(tmp_path / "views")]) == 1
    assert capsys.readouterr().err.startswith("datasheet: error: ")
    assert not (tmp_path / "views").exists()


# numbers

@pytest.mark.parametrize("value, digits, text", [
    (0.671288, 4, "0.6713"),
    (0.00576699, 2, "0.0058"),
    (8.3749, 3, "8.37"),
    (13.918, 3, "13.9"),
    (439806.8, 6, "439807"),
    (0.99996, 4, "1.000"),
    (-0.152, 2, "-0.15"),
    (0.0, 3, "0"),
])
def test_figures_print_with_fixed_significant_digits(value, digits, text):
    assert datasheet.significant(value, digits) == text


def test_a_figure_of_an_unknown_kind_fails():
    with pytest.raises(DatasheetError, match="no printed digits"):
        datasheet.digits_of("flip.new_figure")


# pending

def test_tool_lines_apply_by_key_or_by_name_and_comments_end_at_a_sentence():
    lines = datasheet.tool_lines((CASES / "pending").read_text(), NAME, ["eta_f_corners"])
    assert [(line.key, line.check, line.item) for line in lines] == [
        ("bigflip_case:lvs:bf_fbr", "lvs", "bf_fbr"), (None, None, None)]
    assert lines[1].text == ("tool: signoff judges a row that has samples on its samples alone, at tt. "
                             "eta_f_corners holds the same figure at every corner.")


def test_a_tool_comment_that_names_neither_instance_nor_own_row_does_not_apply():
    lines = datasheet.tool_lines((CASES / "pending").read_text(), NAME, [])
    assert [line.key for line in lines] == ["bigflip_case:lvs:bf_fbr"]


def test_a_pending_row_without_a_reason_fails():
    with pytest.raises(DatasheetError, match="line 1 has a key and no reason"):
        datasheet.tool_lines("bigflip_case:lvs:bf_fbr\n", NAME, [])


# layout

def test_the_lef_gives_outline_and_pins_and_numbered_pins_gather():
    outline, pins = datasheet.read_lef(CASES / "bigflip_case.lef", NAME)
    assert outline == (644.5, 682.4)
    assert datasheet.port_rows(pins) == [
        ["VP", "inout", "analog", "met4", "transducer terminal"],
        ["VSS", "supply", "—", "met4", "ground and substrate, and every capacitor's bottom plate"],
        ["PHI_P1 .. PHI_P2", "input", "LV", "met3", "closes SP_k, top plate k to VP"],
    ]


def test_a_lef_of_another_macro_or_a_pin_without_a_role_fails(tmp_path):
    with pytest.raises(DatasheetError, match="holds no macro bigflip_other"):
        datasheet.read_lef(CASES / "bigflip_case.lef", "bigflip_other")
    text = (CASES / "bigflip_case.lef").read_text().replace("PHI_P2", "SPARE2")
    _, pins = datasheet.read_lef(write(tmp_path, "case.lef", text), NAME)
    with pytest.raises(DatasheetError, match="pin SPARE2 has no entry"):
        datasheet.port_rows(pins)


# markdown

def test_the_cpu_block_is_emptied_and_a_missing_or_doubled_block_fails():
    text = f"# a\n\n{datasheet.CPU_START}\n\n3.2 s\n\n{datasheet.CPU_END}\n\nend\n"
    assert datasheet.without_cpu(text) == f"# a\n\n{datasheet.CPU_START}\n{datasheet.CPU_END}\n\nend\n"
    assert datasheet.without_cpu(text) == datasheet.without_cpu(text.replace("3.2 s", "4.1 s"))
    for broken in (text.replace(datasheet.CPU_END, ""), text + datasheet.CPU_START + "\n",
                   f"{datasheet.CPU_END}\n{datasheet.CPU_START}\n"):
        with pytest.raises(DatasheetError, match="CPU block"):
            datasheet.without_cpu(broken)


def test_a_pipe_in_a_cell_does_not_split_the_row():
    assert datasheet.table(["Row", "What"], [["eta_err", "|a - b|"]]).splitlines()[2] == "| eta_err | \\|a - b\\| |"


def test_row_names_come_from_value_tables_alone():
    text = "| eta_f | `flip.eta_f` | at least 0.58 |\n| t_seq | full flip sequence |\n"
    assert datasheet.row_names(text) == {"eta_f"}


# model comparison

def model_instance(statuses, known=()):
    rows = [{"corner": corner, "figure": "power.p_idle_drv_uw", "block": 1.0, "model": 1.0 + error,
             "error": error, "tolerance": "3 %", "status": status}
            for corner, (error, status) in statuses.items()]
    known = {f"{datasheet.MODEL_CASE}[{NAME}-{corner}-power.p_idle_drv_uw]" for corner in known}
    return SimpleNamespace(name=NAME, rows=[], extras={"model": {"rows": rows}, "known": known})


def test_the_model_table_gives_the_worst_error_and_its_corner():
    lines = datasheet.model_rows(model_instance({"tt": (0.012, "pass"), "ss_hot": (-0.021, "pass")}))
    assert lines == [["supply draw, every phase low", "`power.p_idle_drv_uw`", "3 %", "-2.1 %", "ss_hot", "pass"]]


def test_a_miss_is_known_only_when_known_misses_lists_it():
    statuses = {"tt": (0.065, "miss"), "ss_hot": (0.001, "pass")}
    assert datasheet.model_rows(model_instance(statuses, ["tt"]))[0][-1] == "known miss at tt"
    assert datasheet.model_rows(model_instance(statuses))[0][-1] == "miss at tt"


def test_a_model_row_in_error_fails():
    with pytest.raises(DatasheetError, match="is 'error'"):
        datasheet.model_rows(model_instance({"tt": (0.0, "error")}))


# sweep

def sweep_record(drop=None, without_eta=None):
    stages = []
    for kit in datasheet.KIT_NAMES:
        for n in datasheet.SWEEP_STAGES:
            if (kit, n) == drop:
                continue
            eta = None if (kit, n) == without_eta else {"eta_f": 0.5, "predicted": 0.51}
            stages.append({"kit": kit, "stages": n, "eta": eta, "errors": ["piezo: timestep too small"]})
    return {"corner": "tt", "stages": stages, "failures": []}


def test_the_sweep_is_read_at_every_stage_count_of_both_kits(tmp_path):
    sweep = datasheet.read_sweep(write(tmp_path, "results.json", sweep_record()))
    assert len(sweep) == 8 and sweep[("sg13g2", 8)] == (0.5, 0.51)


@pytest.mark.parametrize("record, message", [
    (sweep_record(drop=("sky130", 2)), "no run at sky130 N = 2"),
    (sweep_record(without_eta=("sg13g2", 8)), "sg13g2 N = 8 has no flip efficiency: piezo: timestep too small"),
    ({"corner": "tt"}, "garbled"),
])
def test_a_sweep_with_a_stage_missing_or_garbled_fails(tmp_path, record, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_sweep(write(tmp_path, "results.json", record))


# the own checks' records

POWER_CHECK = {"config": NAME, "kit": "sky130", "corner": "tt", "eta_f": 0.67, "limit_pct": 10.0, "points": [],
               "maximum": {"bench_vrec_v": 3.5, "bench_bound_limited": True, "model_vrec_v": 3.5,
                           "model_bound_limited": True, "agrees": True},
               "worst": {"vrec_v": 2.5, "deviation": 0.0089}, "passed": True}


def test_the_power_model_record_is_read(tmp_path):
    check = datasheet.read_power_check(write(tmp_path, "check.json", POWER_CHECK))
    assert (check["passed"], check["worst_deviation"], check["bench_vrec_v"]) == (True, 0.0089, 3.5)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("worst"), "garbled"),
    (lambda data: data.update(passed=1), "not true or false"),
    (lambda data: data["maximum"].update(bench_vrec_v="3.5"), "bench_vrec_v is '3.5'"),
])
def test_a_garbled_power_model_record_fails(tmp_path, change, message):
    data = copy.deepcopy(POWER_CHECK)
    change(data)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_power_check(write(tmp_path, "check.json", data))


@pytest.mark.parametrize("data, message", [
    ({"verdict": "PASS", "figures": {"tt": {}}}, "not PASS or FAIL at tt, ss_hot"),
    ({"verdict": "MAYBE", "figures": {"tt": {}, "ss_hot": {}}}, "verdict 'MAYBE'"),
    ({"figures": {}}, "has no verdict"),
])
def test_an_own_check_short_of_a_corner_or_a_verdict_fails(tmp_path, data, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_check(write(tmp_path, "report.json", data), CORNERS)


def test_speed_without_an_instance_or_a_time_fails(tmp_path):
    speed = {NAME: {"v_rec": 3.5, "ratio_cpu": 45.7, "model": {"cpu_s": 0.12}, "extracted": {}}}
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_speed(write(tmp_path, "speed.json", speed), NAME)
    with pytest.raises(DatasheetError, match="has no bigflip_other"):
        datasheet.read_speed(write(tmp_path, "speed.json", speed), "bigflip_other")
