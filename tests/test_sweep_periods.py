"""The sweep's limit fit and three-point grid against the per-period powers of the old scheme's
runs on SKY130, recorded in tests/cases/sweep/periods_sky130.json."""

import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import sweep_periods_study as study  # noqa: E402
import teng  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

# the limit against the old scheme's six- or ten-period power
LIMIT_AGREES = 0.003
# the three-point vertex against the five-point one, in V_REC and in power
VERTEX_AGREES = 0.01
STAGES = (1, 2, 4, 8)


@pytest.fixture(scope="module")
def stages():
    return study.read_fixture()


def test_the_fixture_holds_every_stage_count_and_grid_point(stages):
    assert sorted(stages) == list(STAGES)
    for stage in stages.values():
        assert sorted(point["factor"] for point in stage["points"]) == sorted(study.GRID_FACTORS)
        assert set(study.FIVE_POINTS) | set(teng.GRID_FACTORS) <= set(study.GRID_FACTORS)


@pytest.mark.parametrize("n", STAGES)
def test_three_or_four_periods_give_the_old_power(stages, n):
    misses = []
    for point in stages[n]["points"]:
        limit, periods = study.new_power(point)
        old = study.old_power(point)
        line = (f"N = {n} at {point['vrec_v']:.4f} V: limit of {periods} periods {limit:.4f} nW, "
                f"old {old:.4f} nW, {limit / old - 1:+.3%}")
        print(line)
        if periods > 4 or not abs(limit / old - 1.0) <= LIMIT_AGREES:
            misses.append(line)
    assert not misses, misses


@pytest.mark.parametrize("n", STAGES)
def test_three_periods_alone_give_the_old_power(stages, n):
    misses = []
    for point in stages[n]["points"]:
        old = study.old_power(point)
        try:
            limit, _ = study.new_power(point, steps=(3,))
        except BenchError as error:
            misses.append(f"N = {n} at {point['vrec_v']:.4f} V: {error}")
            continue
        line = f"N = {n} at {point['vrec_v']:.4f} V: limit of 3 periods {limit:.4f} nW, old {old:.4f} nW, {limit / old - 1:+.3%}"
        print(line)
        if not abs(limit / old - 1.0) <= LIMIT_AGREES:
            misses.append(line)
    assert not misses, misses


@pytest.mark.parametrize("n", STAGES)
def test_three_points_place_the_maximum_of_five(stages, n):
    (v_old, p_old), (v_new, p_new) = study.old_maximum(stages[n]), study.new_maximum(stages[n])
    print(f"N = {n}: five points {v_old:.4f} V {p_old:.4f} nW, three points {v_new:.4f} V {p_new:.4f} nW")
    assert v_new == pytest.approx(v_old, rel=VERTEX_AGREES)
    assert p_new == pytest.approx(p_old, rel=VERTEX_AGREES)


def test_a_fixture_with_a_missing_period_power_fails(tmp_path):
    data = json.loads(study.FIXTURE.read_text())
    data["stages"][0]["points"][0]["runs"][0]["powers_nw"].pop()
    garbled = tmp_path / "periods.json"
    garbled.write_text(json.dumps(data))
    with pytest.raises(BenchError, match="powers for 6 periods"):
        study.read_fixture(garbled)


def test_a_fixture_with_a_garbled_period_power_fails(tmp_path):
    data = json.loads(study.FIXTURE.read_text())
    data["stages"][-1]["points"][-1]["runs"][0]["powers_nw"][2] = "n/a"
    garbled = tmp_path / "periods.json"
    garbled.write_text(json.dumps(data))
    with pytest.raises(BenchError, match="not a number"):
        study.read_fixture(garbled)


def test_a_missing_fixture_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        study.read_fixture(tmp_path / "absent.json")
