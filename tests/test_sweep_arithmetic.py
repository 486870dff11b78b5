"""The sweep's comparisons on made-up figures: tolerances, the maximum of a grid, bad input."""

import json
import math
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT / "benches"))
import ngspice_run  # noqa: E402
import power  # noqa: E402
import sweep  # noqa: E402
import teng  # noqa: E402
from ngspice_run import BenchError  # noqa: E402


# eta_F within 0.05

@pytest.mark.parametrize("simulated", [0.6673 - 0.0499, 0.6673 + 0.0499])
def test_eta_just_inside_the_tolerance(simulated):
    assert sweep.eta_within(simulated, 0.6673) < 0.05


@pytest.mark.parametrize("simulated", [0.6673 - 0.0501, 0.6673 + 0.0501])
def test_eta_just_past_the_tolerance(simulated):
    with pytest.raises(BenchError, match="more than 0.05"):
        sweep.eta_within(simulated, 0.6673)


@pytest.mark.parametrize("simulated", [None, "0.66", math.nan, math.inf, 0.0, 1.2])
def test_eta_missing_or_garbled(simulated):
    with pytest.raises(BenchError, match="not a flip efficiency"):
        sweep.eta_within(simulated, 0.6673)


# the maximum within 10 %

MODEL = (2.0, 10e-9)


@pytest.mark.parametrize("simulated", [(2.0 * 1.099, 10e-9), (2.0 * 0.901, 10e-9),
                                       (2.0, 10e-9 * 1.099), (2.0, 10e-9 * 0.901)])
def test_maximum_just_inside_the_tolerance(simulated):
    errors = sweep.maximum_within(MODEL, simulated)
    assert max(errors.values()) < 0.1


@pytest.mark.parametrize("simulated, what", [((2.0 * 1.101, 10e-9), "vrec"), ((2.0 * 0.899, 10e-9), "vrec"),
                                             ((2.0, 10e-9 * 1.101), "power"), ((2.0, 10e-9 * 0.899), "power")])
def test_maximum_just_past_the_tolerance(simulated, what):
    with pytest.raises(BenchError, match=f"{what} 10.1%"):
        sweep.maximum_within(MODEL, simulated)


@pytest.mark.parametrize("simulated", [(None, 10e-9), (2.0, math.nan), (2.0, -1e-9), (0.0, 10e-9)])
def test_maximum_missing_or_garbled(simulated):
    with pytest.raises(BenchError, match="not a positive number"):
        sweep.maximum_within(MODEL, simulated)


# the vertex of a grid

def parabola(v):
    return 10.0 - (v - 1.05) ** 2


GRID = [0.8, 0.9, 1.0, 1.1, 1.2]


def test_the_vertex_of_a_parabola_is_its_top():
    v_rec, value = teng.grid_maximum([(v, parabola(v)) for v in GRID])
    assert v_rec == pytest.approx(1.05)
    assert value == pytest.approx(10.0)


def test_unequal_values_give_the_best_in_either_order():
    rising = [(0.8, 1.0), (0.9, 2.0), (1.0, 4.0), (1.1, 3.0), (1.2, 0.5)]
    falling = [(0.8, 0.5), (0.9, 3.0), (1.0, 4.0), (1.1, 2.0), (1.2, 1.0)]
    v_up, p_up = teng.grid_maximum(rising)
    v_down, p_down = teng.grid_maximum(falling)
    assert 1.0 < v_up < 1.1 and 0.9 < v_down < 1.0
    assert p_up == pytest.approx(p_down)
    # the best point moves to its neighbour when that neighbour is larger
    assert 0.9 < teng.grid_maximum([(0.8, 1.0), (0.9, 4.0), (1.0, 3.9), (1.1, 3.0), (1.2, 0.5)])[0] < 1.0
    assert 1.0 < teng.grid_maximum([(0.8, 0.5), (0.9, 3.0), (1.0, 3.9), (1.1, 4.0), (1.2, 1.0)])[0] < 1.2


@pytest.mark.parametrize("values", [[5.0, 4.0, 3.0, 2.0, 1.0], [1.0, 2.0, 3.0, 4.0, 5.0]])
def test_a_best_point_on_either_end_is_undecided(values):
    with pytest.raises(BenchError, match="undecided"):
        teng.grid_maximum(list(zip(GRID, values)))


@pytest.mark.parametrize("pairs", [
    [(0.8, 1.0), (0.9, 2.0)],
    [(0.8, 1.0), (0.9, math.nan), (1.0, 1.0)],
    [(0.8, 1.0), (0.9, None), (1.0, 1.0)],
    [(0.9, 1.0), (0.8, 2.0), (1.0, 1.0)],
])
def test_a_short_garbled_or_unordered_grid_fails(pairs):
    with pytest.raises(BenchError):
        teng.grid_maximum(pairs)


# the three-point grid

THREE = [0.85, 1.0, 1.15]


def test_three_points_place_the_vertex_of_a_parabola():
    v_rec, value = teng.grid_maximum([(v, parabola(v)) for v in THREE])
    assert v_rec == pytest.approx(1.05)
    assert value == pytest.approx(10.0)


def test_three_unequal_points_give_the_best_in_either_order():
    v_up, p_up = teng.grid_maximum(list(zip(THREE, [2.0, 4.0, 3.0])))
    v_down, p_down = teng.grid_maximum(list(zip(THREE, [3.0, 4.0, 2.0])))
    assert 1.0 < v_up < 1.15 and 0.85 < v_down < 1.0
    assert v_up - 1.0 == pytest.approx(1.0 - v_down)
    assert p_up == pytest.approx(p_down)


@pytest.mark.parametrize("values", [[4.0, 3.0, 2.0], [2.0, 3.0, 4.0]])
def test_a_best_point_on_either_end_of_three_is_undecided(values):
    with pytest.raises(BenchError, match="undecided"):
        teng.grid_maximum(list(zip(THREE, values)))


# the limit of the periods

def geometric(limit, amplitude, ratio, count=3):
    return [limit + amplitude * ratio ** n for n in range(1, count + 1)]


@pytest.mark.parametrize("amplitude", [-0.004, 0.004])
def test_a_ratio_just_under_the_bound_is_accepted(amplitude):
    limit, ratio, accepted = teng.limit_accepted(geometric(1.0e-9, amplitude * 1e-9, 0.699))
    assert accepted
    assert ratio == pytest.approx(0.699)
    assert limit == pytest.approx(1.0e-9)


@pytest.mark.parametrize("amplitude", [-0.004, 0.004])
def test_a_ratio_just_over_the_bound_is_refused(amplitude):
    _, ratio, accepted = teng.limit_accepted(geometric(1.0e-9, amplitude * 1e-9, 0.701))
    assert ratio == pytest.approx(0.701)
    assert not accepted


@pytest.mark.parametrize("powers", [[1.0, 1.002, 1.002], [1.0, 1.002, 1.001], [1.002, 1.0, 1.001]])
def test_a_ratio_of_zero_or_below_is_refused(powers):
    _, ratio, accepted = teng.limit_accepted(powers)
    assert ratio <= 0.0
    assert not accepted


# At r = 0.5 the limit lies one last step beyond the last period.
@pytest.mark.parametrize("last_step", [0.0099, -0.0099])
def test_a_limit_just_within_one_percent_of_the_last_period_is_accepted(last_step):
    powers = [1.0 - 3 * last_step, 1.0 - last_step, 1.0]
    limit, ratio, accepted = teng.limit_accepted(powers)
    assert ratio == pytest.approx(0.5)
    assert limit == pytest.approx(1.0 + last_step)
    assert accepted


@pytest.mark.parametrize("last_step", [0.0101, -0.0101])
def test_a_limit_just_past_one_percent_of_the_last_period_is_refused(last_step):
    powers = [1.0 - 3 * last_step, 1.0 - last_step, 1.0]
    limit, _, accepted = teng.limit_accepted(powers)
    assert limit == pytest.approx(1.0 + last_step)
    assert not accepted


def test_the_fit_takes_the_last_three_periods():
    powers = [5.0, 0.1] + geometric(2.0, -0.01, 0.5)
    limit, ratio, accepted = teng.limit_accepted(powers)
    assert (limit, ratio, accepted) == (pytest.approx(2.0), pytest.approx(0.5), True)


def test_a_constant_series_or_one_without_power_is_refused():
    assert not teng.limit_accepted([1.0, 1.0, 1.0])[2]
    assert not teng.limit_accepted(geometric(-1.0, -0.01, 0.5))[2]


@pytest.mark.parametrize("powers", [None, [], [1.0, 1.01], [1.0, math.nan, 1.0], [1.0, math.inf, 1.0],
                                    [1.0, None, 1.0], [1.0, "1.01", 1.0], [1.0, True, 1.0]])
def test_missing_or_garbled_period_powers_fail(powers):
    with pytest.raises(BenchError):
        teng.limit_accepted(powers)


def test_a_point_runs_once_and_settles_at_the_first_count_whose_fit_is_accepted():
    asked = []

    def run_periods(periods):
        asked.append(periods)
        return "run of " + str(periods)

    def figures(run, periods):
        ratio = 0.8 if periods == 4 else 0.4
        return (geometric(1.0, -0.005, ratio, periods), run)

    periods, limit, ratio, result = teng.settle(run_periods, figures, "the point")
    assert asked == [5] and periods == 5
    assert ratio == pytest.approx(0.4) and limit == pytest.approx(1.0)
    assert result[1] == "run of 5"


def test_a_point_that_settles_at_four_periods_takes_the_fit_of_four():
    def figures(run, periods):
        return (geometric(1.0, -0.005, 0.4, periods),)

    periods, limit, _, _ = teng.settle(lambda periods: None, figures, "the point")
    assert periods == 4 and limit == pytest.approx(1.0)


def test_a_point_that_never_settles_fails_at_the_fixed_count():
    asked = []

    def run_periods(periods):
        asked.append(periods)
        return None

    def figures(run, periods):
        return (geometric(1.0e-9, -0.05e-9, 0.9, periods),)

    with pytest.raises(BenchError, match="has not settled in 5 periods.*fitted ratio 0.9"):
        teng.settle(run_periods, figures, "the point")
    assert asked == [5]


def test_a_failed_point_carries_the_cpu_of_its_runs(monkeypatch):
    def failing(instance, source, setting, ports, v_rec, start, periods, failed):
        failed.append((power.ATTEMPTS["sky130"][0], ngspice_run.NgspiceError("timestep too small", cpu=12.5, retry=True)))
        failed.append((power.ATTEMPTS["sky130"][1], ngspice_run.NgspiceError("timestep too small", cpu=7.5, retry=True)))
        raise BenchError("every try failed")

    monkeypatch.setattr(teng, "model_point", lambda *arguments: {})
    monkeypatch.setattr(teng, "simulate", failing)
    instance = type("Instance", (), {"drop_typ": 0.5, "stages": 2})()
    setting = type("Setting", (), {"capacitor": "typ"})()
    with pytest.raises(teng.PointError) as caught:
        teng.run_point(instance, None, setting, None, 1.0)
    assert caught.value.cpu == pytest.approx(20.0)


# the triboelectric comparison

class FakePoint:
    def __init__(self, v_rec, p_sshi, v_d):
        self.v_rec, self.p_sshi, self.v_d = v_rec, p_sshi, v_d


class FakeSource:
    validity_bound = 0.5


def test_the_model_takes_the_drop_of_the_best_point_and_points_below_the_bound_drop_out():
    points = [FakePoint(0.4, 9e-9, 0.1), FakePoint(0.8, 1e-9, 0.2), FakePoint(0.9, 3e-9, 0.3),
              FakePoint(1.0, 4e-9, 0.4), FakePoint(1.1, 2e-9, 0.5)]
    asked = []

    def model(instance, source, v_rec, v_d, capacitor):
        asked.append((v_rec, v_d))
        return {"power_nw": parabola(v_rec), "maximum_vrec_v": 1.05, "maximum_power_nw": 10.0}

    result = teng.compare(None, FakeSource(), points, model=model)
    assert [point.v_rec for point in result["dropped"]] == [0.4]
    assert asked == [(0.8, 0.4), (0.9, 0.4), (1.0, 0.4), (1.1, 0.4)]
    assert result["model"][0] == pytest.approx(1.05)
    assert result["exact"] == (1.05, 10.0e-9)
    assert 0.9 < result["simulated"][0] < 1.1


def test_a_grid_mostly_below_the_bound_cannot_be_compared():
    points = [FakePoint(v, 1e-9, 0.3) for v in (0.3, 0.4, 0.5, 0.6, 0.7)]
    with pytest.raises(BenchError, match="cannot place"):
        teng.compare(None, FakeSource(), points, model=None)


# the netlist

def test_a_netlist_whose_leaf_is_missing_fails(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".include ../cells/absent.spice\n.subckt cell A\n.ends cell\n")
    with pytest.raises(BenchError, match="missing"):
        ngspice_run.flatten(spice, tmp_path / "flat.spice")


def test_every_kit_and_stage_count_has_a_triboelectric_case():
    for kit in sweep.KITS:
        for stages in sweep.STAGES:
            case = sweep.CASES / f"{sweep.TRIBOELECTRIC_CASES[(kit, stages)]}.toml"
            assert teng.load_source(case).ratio == 7.7


# the results for the datasheet

def test_the_results_hold_every_stage_and_the_failures(tmp_path):
    maximum = {"simulated": (1.4569, 3.9498e-9), "model": (1.4393, 3.7102e-9), "v_d": 0.3872}
    results = {("sky130", 4): sweep.Stage("sky130", 4, eta={"eta_f": 0.667, "predicted": 0.6673}, maximum=maximum,
                                          cpu_piezo=6.3),
               ("sg13g2", 4): sweep.Stage("sg13g2", 4, errors=["piezo: timestep too small"])}
    sweep.write_results(results, tmp_path / sweep.RESULTS)
    written = json.loads((tmp_path / sweep.RESULTS).read_text())
    stages = {(stage["kit"], stage["stages"]): stage for stage in written["stages"]}
    assert stages[("sky130", 4)]["eta"] == {"eta_f": 0.667, "predicted": 0.6673}
    assert stages[("sky130", 4)]["maximum"]["simulated"] == {"vrec_v": 1.4569, "power_nw": pytest.approx(3.9498)}
    assert stages[("sg13g2", 4)]["eta"] is None
    assert written["failures"] == ["sg13g2 N = 4: piezo: timestep too small"]
