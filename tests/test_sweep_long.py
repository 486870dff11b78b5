"""The long SG13G2 runs at N = 8 against the sweep's period rule (benches/sweep_long_study.py)."""

import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import sweep_long_study as study  # noqa: E402
import teng  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

FIXTURE = study.fixture_path("sg13g2", 8)


@pytest.fixture(scope="module")
def long_runs():
    return study.read_fixture(FIXTURE)


def ran_through(long_runs):
    return [point for point in long_runs["points"] if point["powers_nw"] is not None]


def test_every_grid_point_is_recorded_and_each_that_ran_ran_the_long_count(long_runs):
    assert len(long_runs["points"]) == len(teng.GRID_FACTORS)
    assert ran_through(long_runs)
    for point in ran_through(long_runs):
        assert point["periods"] == study.PERIODS and len(point["powers_nw"]) == study.PERIODS


def test_a_point_that_did_not_run_through_says_how_each_try_ended(long_runs):
    for point in long_runs["points"]:
        if point["powers_nw"] is None:
            assert point["failed_tries"] and all(": " in line for line in point["failed_tries"])


def test_no_point_settles_within_the_sweeps_counts(long_runs):
    for point in ran_through(long_runs):
        assert study.first_accepted(point["powers_nw"][:max(teng.PERIOD_STEPS)]) is None


def test_the_point_that_ran_settles_at_seven_periods(long_runs):
    for point in ran_through(long_runs):
        count, limit = study.first_accepted(point["powers_nw"])
        assert count == 7
        assert limit == pytest.approx(study.fits(point["powers_nw"])[-1][1], rel=0.001)


# the study's own arithmetic

def test_the_first_accepted_count_is_found_and_an_unsettled_run_gives_none():
    settling = [2.0 - 0.05 * 0.5 ** k for k in range(6)]
    assert study.first_accepted(settling)[0] == 4
    drifting = [1.0 + 0.01 * k for k in range(6)]
    assert study.first_accepted(drifting) is None


def test_a_missing_fixture_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        study.read_fixture(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{", json.dumps({"points": [{"periods": 3, "powers_nw": [1.0, 2.0]}]}),
                                  json.dumps({"points": [{"periods": 2, "powers_nw": [1.0, "x"], "vrec_v": 1.0}]}),
                                  json.dumps({"runs": []})])
def test_a_garbled_fixture_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        study.read_fixture(path)
