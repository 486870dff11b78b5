import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import crossings  # noqa: E402


def test_a_figure_just_past_a_lower_limit_is_missed():
    row = {"min": 0.2}
    assert crossings.judge(row, 0.2001) == "met"
    assert crossings.judge(row, 0.1999) == "missed"


def test_a_figure_just_past_an_upper_limit_is_missed():
    row = {"max": 3.5}
    assert crossings.judge(row, 3.4999) == "met"
    assert crossings.judge(row, 3.5001) == "missed"


def test_every_bench_row_of_both_files_is_judged():
    names = {row["name"] for row in crossings.rows()}
    assert {"eta_f", "eta_err", "t_seq", "leak", "e_drv", "p_ratio", "headroom",
            "unloaded_headroom", "unloaded_vrec"} <= names
    assert "area" not in names


@pytest.fixture
def results():
    corners = [{"name": "one"}, {"name": "two"}]
    figures = {"flip": {"eta_f": 0.66, "eta_err": 0.004, "t_seq_us": 3.0, "e_drv_pj": 60.0},
               "leak": {"loss_pct": 0.2},
               "power": {"p_ratio": 10.0, "v_headroom": 1.0},
               "unloaded": {"vrec_max": 3.49, "v_headroom": 1.0}}
    found = {(corner["name"], bench): (dict(values), None) for corner in corners for bench, values in figures.items()}
    return corners, found


def test_a_clean_table_has_no_miss(results):
    corners, found = results
    assert "missed" not in crossings.summary(corners, found)


def test_a_miss_at_either_crossing_shows(results):
    corners, found = results
    for name in ("one", "two"):
        changed = dict(found)
        changed[(name, "power")] = ({"p_ratio": 2.9, "v_headroom": 1.0}, None)
        assert "2.9 missed" in crossings.summary(corners, changed)


def test_a_bench_that_failed_or_printed_no_figure_shows(results):
    corners, found = results
    found[("one", "leak")] = ({}, "ngspice stopped")
    found[("two", "flip")] = ({"eta_f": 0.66}, None)
    text = crossings.summary(corners, found)
    assert "failed to run" in text and "no figure" in text and "ngspice stopped" in text
