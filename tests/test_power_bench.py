import math
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import ngspice_run  # noqa: E402
import power  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

CELL = "bigflip_sky130_n4"
LIMITS = REPO / "signoff" / f"{CELL}.limits.toml"
PERIOD = 1.0 / 150.0
STAGES = 4

# Each band is narrower than a factor of 2 either way.
HAND_BAND = (0.75, 1.33)


def headroom_limit():
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows["headroom"]["min"]


def point(v_rec, p_rec, p_drive=0.0, highest=("VP", 0.0, 0.0)):
    return power.Point("flip", v_rec, [p_rec, p_rec], [p_drive, p_drive], 0.4, highest, 2,
                       power.ATTEMPTS["sky130"][0], 0.0, [])


def parabola(v_rec, top=0.6, peak=40e-9):
    return peak * (1.0 - ((v_rec - top) / 0.5) ** 2)


# grids

def test_the_baseline_grid_has_four_points_below_one_volt():
    assert len([v for v in power.FBR_GRID_V if v < 1.0]) >= 4
    assert list(power.FBR_GRID_V) == sorted(power.FBR_GRID_V)


def rectifier_instance(drop_typ):
    return power.Instance("bigflip_test_n4", "nokit", 4, [0.8, 0.6, 0.4, 0.2], 2.0, drop_typ,
                          180e-12, 150.0, 2.0, ["VP", "VN"])


def test_the_baseline_grid_stops_under_the_open_circuit_voltage():
    # SG13G2's typical drop of 0.62 V is 0.754 V at -40 C, so the bridge opens near 0.49 V
    assert power.fbr_grid(rectifier_instance(0.62), -40.0) == [0.1, 0.2, 0.3, 0.4]
    assert power.fbr_grid(rectifier_instance(0.62), 27.0) == [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
    assert power.fbr_grid(rectifier_instance(0.47), 27.0) == list(power.FBR_GRID_V)


def test_a_baseline_grid_of_two_points_is_refused():
    with pytest.raises(BenchError, match="fewer than three"):
        power.fbr_grid(rectifier_instance(0.85), -40.0)


def test_only_the_sg13g2_idle_point_skips_two_periods():
    assert power.FIRST_PERIODS == {("sg13g2", "idle"): 4} and 4 in power.PERIOD_COUNTS


def test_sg13g2_tightens_reltol_only_after_the_default_tries():
    tolerances = [attempt.reltol for attempt in power.ATTEMPTS["sg13g2"]]
    assert tolerances == sorted(tolerances, key=lambda reltol: reltol is not None)
    assert tolerances[0] is None and tolerances[-1] == power.TIGHT_RELTOL
    assert all(attempt.reltol is None for attempt in power.ATTEMPTS["sky130"])


def test_the_setup_carries_the_attempts_edge_and_reltol():
    instance = power.load_instance(CELL)
    setting = ngspice_run.Setting(Path("run"), Path("run/header.spice"), Path("cells.spice"), "tt", 1.8, 1.8, 27.0,
                                  "typ")
    ports = ["VP", "VN", "VREC", "VSS", "VDD_HV", "VDD_LV"] + [f"PHI_{s}{k}" for s in "PN" for k in range(1, 5)] + \
        ["PHI_0P", "PHI_0N"]
    slow = power.Attempt(20e-6, 1e-4, 20e-9)
    text, _ = power.setup_text(instance, "flip", 2.0, 0.4, 2, slow, ports, setting)
    assert ".option reltol=0.0001" in text and ".tran 1e-08 " in text and text.rstrip().endswith("2e-05")
    # the second slot's phase rises at 2 us over the edge
    assert "2e-06 0 2.02e-06 1.8" in text
    text, _ = power.setup_text(instance, "flip", 2.0, 0.4, 2, power.ATTEMPTS["sky130"][0], ports, setting)
    assert "reltol" not in text and "2e-06 0 2.001e-06 1.8" in text


def test_the_bias_flip_grid_ends_at_vrec_max():
    grid = power.flip_grid(3.5)
    assert len(grid) >= 4 and grid[-1] == 3.5 and grid == sorted(grid)
    assert power.flip_grid(2.0, power.FLIP_POINTS["sg13g2"]) == [1.0, 1.5, 2.0]


# phase sources

def test_each_crossing_starts_a_flip_in_the_corrected_order():
    phases = power.crossing_schedule(STAGES, 1, PERIOD)
    on = power.SLOT_S - power.GAP_S
    half = PERIOD / 2

    # VN high before t = 0: N phases first, the short, then the P phases in reverse
    for k in range(1, STAGES + 1):
        assert phases[f"phi_n{k}"][0][0] == pytest.approx((k - 1) * power.SLOT_S, abs=1e-12)
        assert phases[f"phi_p{k}"][0][0] == pytest.approx((2 * STAGES + 1 - k) * power.SLOT_S)
    short = STAGES * power.SLOT_S
    assert phases["phi_0p"][0] == pytest.approx((0.0, short + on))
    assert phases["phi_0n"][0] == pytest.approx((short, half + short + on))

    # VP high at T/2: the mirror flip
    assert phases["phi_p1"][1][0] == pytest.approx(half)
    assert phases["phi_n1"][1][0] == pytest.approx(half + 2 * STAGES * power.SLOT_S)
    assert phases["phi_0p"][1] == pytest.approx((half + short, PERIOD + short + on))


def test_a_ground_switch_is_off_only_while_the_other_holds():
    phases = power.crossing_schedule(STAGES, 2, PERIOD)
    on = power.SLOT_S - power.GAP_S
    for name in ("phi_0p", "phi_0n"):
        for (_, off), (start, _) in zip(phases[name], phases[name][1:]):
            assert start - off == pytest.approx(PERIOD / 2 - on, abs=1e-12)


def test_decisions_come_just_before_every_crossing_after_the_first():
    text = power.sample_pulses(2, PERIOD)
    times = [float(word) for word in text[4:-1].split()[0::2]]
    rises = times[1::4]
    assert len(rises) == 3
    for k, rise in enumerate(rises, 1):
        assert rise == pytest.approx(k * PERIOD / 2 - power.SAMPLE_LEAD_S)


# convergence

def test_periods_just_inside_one_percent_converge():
    assert power.converged([1.0, 1.0099])
    assert power.converged([1.0099, 1.0])


def test_periods_just_past_one_percent_do_not():
    assert not power.converged([1.0, 1.0102])
    assert not power.converged([1.0102, 1.0])


def test_no_power_is_never_converged():
    assert not power.converged([0.0, 0.0])
    assert not power.converged([-1.0, -1.0])
    with pytest.raises(BenchError, match="fewer than two"):
        power.converged([1.0])


# diode drop

def test_the_drop_is_weighted_by_charge_through_ringing():
    time = [k * 1e-6 for k in range(1001)]
    high = [3.0 + (0.5 if 200 <= k <= 800 else -1.0) for k in range(1001)]
    # 100 nA of conduction, with +-1 uA of alternating ringing that carries no charge
    current = [(100e-9 if 200 <= k <= 800 else 0.0) + (1e-6 if k % 2 else -1e-6) for k in range(1001)]
    drop = power.conduction_drop(time, high, 3.0, current, 0.0, 1e-3)
    assert drop == pytest.approx(0.5, abs=0.02)


def test_no_conduction_has_no_drop():
    time = [0.0, 1.0, 2.0]
    with pytest.raises(BenchError, match="no conduction"):
        power.conduction_drop(time, [0.0, 0.0, 0.0], 1.0, [0.0, -1e-9, 0.0], 0.0, 2.0)


# maxima

def test_an_inner_baseline_maximum_is_the_vertex():
    points = [point(v, parabola(v)) for v in power.FBR_GRID_V]
    v_rec, value = power.fbr_maximum(points)
    assert v_rec == pytest.approx(0.6) and value == pytest.approx(40e-9)


@pytest.mark.parametrize("top", [0.05, 0.95])
def test_a_baseline_maximum_on_either_edge_is_undecided(top):
    points = [point(v, parabola(v, top)) for v in power.FBR_GRID_V]
    with pytest.raises(BenchError, match="undecided"):
        power.fbr_maximum(points)


def test_a_bias_flip_maximum_at_vrec_max_is_bound_limited():
    points = [point(v, 100e-9 * v) for v in power.flip_grid(3.5)]
    assert power.flip_maximum(points, 3.5) == (3.5, pytest.approx(350e-9), True)


def test_a_bias_flip_maximum_on_the_lower_edge_is_undecided():
    points = [point(v, 100e-9 / v) for v in power.flip_grid(3.5)]
    with pytest.raises(BenchError, match="lower edge"):
        power.flip_maximum(points, 3.5)


def test_an_inner_bias_flip_maximum_is_not_bound_limited():
    points = [point(v, parabola(v, 2.7, 500e-9)) for v in power.flip_grid(3.5)]
    v_rec, value, bound_limited = power.flip_maximum(points, 3.5)
    assert not bound_limited and v_rec == pytest.approx(2.7) and value == pytest.approx(500e-9)


def test_a_grid_that_stops_short_of_vrec_max_fails():
    points = [point(v, 100e-9 * v) for v in (1.5, 2.0, 2.5, 3.0)]
    with pytest.raises(BenchError, match="not at V_REC,max"):
        power.flip_maximum(points, 3.5)


def test_the_best_point_counts_net_of_the_drivers():
    points = [point(2.0, 400e-9), point(2.5, 420e-9), point(3.0, 430e-9), point(3.5, 440e-9, 50e-9)]
    v_rec, value, bound_limited = power.flip_maximum(points, 3.5)
    assert not bound_limited and v_rec < 3.5 and value < 440e-9


# headroom

@pytest.mark.parametrize("order", [1, -1])
def test_the_highest_signal_net_counts_either_way(order):
    time = [0.0, 1.0, 2.0]
    columns = dict(list({"VP": [1.0, 4.0, 1.0], "PLATE1": [4.1, 0.0, 0.0]}.items())[::order])
    assert power.highest_net(time, columns) == ("PLATE1", 4.1, 0.0)


def test_a_net_planted_a_tenth_of_a_volt_under_vdd_hv_fails_the_row():
    vdd_hv = 4.5
    time = [0.0, 1.0, 2.0]
    columns = {"VP": [0.0, 3.85, 0.0], "VN": [0.0, 0.0, 3.85], "VREC": [3.5] * 3,
               "PLATE3": [1.0, vdd_hv - 0.1, 1.0]}
    points = [point(3.5, 1e-9, highest=power.highest_net(time, columns))]
    value, highest = power.headroom(vdd_hv, points)
    assert highest[0] == "PLATE3"
    assert value == pytest.approx(0.1) and value < headroom_limit()


def test_headroom_just_past_and_just_inside_the_limit():
    limit = headroom_limit()
    inside = power.headroom(5.0, [point(3.5, 1e-9, highest=("VP", 5.0 - limit - 0.01, 0.0))])[0]
    past = power.headroom(5.0, [point(3.5, 1e-9, highest=("VP", 5.0 - limit + 0.01, 0.0))])[0]
    assert inside >= limit > past


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_the_highest_run_either_way(order):
    runs = [point(2.0, 1e-9, highest=("VN", 2.5, 0.0)), point(3.5, 1e-9, highest=("VP", 4.0, 0.0))][::order]
    assert power.headroom(5.0, runs) == (pytest.approx(1.0), ("VP", 4.0, 0.0))


# inputs

def test_the_signal_nets_are_read_past_their_comment(tmp_path):
    path = tmp_path / "signal_nets.txt"
    path.write_text("# written for this test\nVP\nVN\nVREC\nPLATE1\n")
    assert power.read_signal_nets(path) == ["VP", "VN", "VREC", "PLATE1"]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "VP\nV N\n", "VP\nplate-1\n"])
def test_an_empty_or_garbled_signal_net_list_fails(tmp_path, text):
    path = tmp_path / "signal_nets.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        power.read_signal_nets(path)


def test_a_missing_signal_net_list_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        power.read_signal_nets(tmp_path / "signal_nets.txt")


def test_a_missing_sizing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        power.load_instance(CELL, build=tmp_path)


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        power.standalone_netlist(CELL, tmp_path / "out", extracted=tmp_path)


def test_the_columns_of_wrdata_all_are_named():
    assert power.column("v(xdut.plate1)") == "xdut.plate1"
    assert power.column("i(vrec)") == "vrec#branch"
    with pytest.raises(BenchError):
        power.column("@d1[id]")


# hand comparisons on the extracted rectifier at tt

@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    instance = power.load_instance(CELL)
    netlist = power.standalone_netlist(CELL, folder / "netlist")
    setting = ngspice_run.standalone(LIMITS, "tt", netlist, folder / "run", ngspice_run.pdk_root())
    ports, _ = power.prepare(instance, setting)
    runner = power.Runner(instance, setting, ports)
    guess = power.drop_guess(instance, setting.temp)
    return instance, [runner.point("fbr", v_rec, guess) for v_rec in power.FBR_GRID_V]


def test_the_source_carries_two_cp_voc_per_half_period(baseline):
    instance, points = baseline
    expected = 2.0 * instance.c_p * instance.voc
    for each in points:
        assert each.source_charge == pytest.approx(expected, rel=0.01)


def test_the_baseline_maximum_against_f_cp_voc_less_two_drops_squared(baseline):
    instance, points = baseline
    _, p_fbr = power.fbr_maximum(points)
    best = max(points, key=lambda each: each.p_rec)
    hand = instance.frequency * instance.c_p * (instance.voc - 2.0 * best.v_d) ** 2
    assert HAND_BAND[0] < p_fbr / hand < HAND_BAND[1]
    assert math.isfinite(best.v_d) and 0.3 < best.v_d < 0.6



# the simulator hazard behind the bench's list of maximum steps

SIDEWALL_DECK = """kit diode charge across fcs * php
.include header.spice
Xd a 0 sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40 rs_int=0
Va a 0 pwl(0 0 1m 0.2)
.tran 1u 1m 0 1u
.control
set wr_singlescale
set wr_vecnames
set numdgt=9
run
let charge = integ(-i(va))
wrdata charge.dat charge
.endc
.end
"""


def test_the_kit_diode_charge_steps_at_a_tenth_of_a_volt(tmp_path):
    setting = ngspice_run.standalone(LIMITS, "tt", REPO / "build" / "extracted" / "bf_fbr.spice",
                                     tmp_path, ngspice_run.pdk_root())
    deck = setting.folder / "sidewall.sp"
    deck.write_text(SIDEWALL_DECK)
    ngspice_run.run(deck)
    time, charge = ngspice_run.read_columns(setting.folder / "charge.dat", ["charge"])
    steps = [(t, q1 - q0) for t, q0, q1 in zip(time[1:], charge, charge[1:])]
    # the ramp passes 0.1 V at 0.5 ms
    ordinary = max(abs(step) for t, step in steps if 0.4e-3 < t < 0.49e-3 or 0.51e-3 < t < 0.6e-3)
    jump = max(step for t, step in steps if 0.49e-3 < t < 0.51e-3)
    assert jump > 10 * ordinary and jump > 0.1e-15


# the simulator hazard behind the bench's last attempt

SG13G2_CELL = "bigflip_sg13g2_n4"
SG13G2_LIMITS = REPO / "signoff" / f"{SG13G2_CELL}.limits.toml"


@pytest.fixture
def sg13g2_hot_runner(tmp_path):
    instance = power.load_instance(SG13G2_CELL)
    netlist = power.standalone_netlist(SG13G2_CELL, tmp_path / "netlist", "sg13g2")
    setting = ngspice_run.standalone(SG13G2_LIMITS, "ss_hot", netlist, tmp_path / "run", ngspice_run.pdk_root(),
                                     kit="sg13g2")
    ports, _ = power.prepare(instance, setting)
    return instance, setting, power.Runner(instance, setting, ports)


def test_the_sg13g2_bridge_at_85_c_needs_the_tighter_reltol(sg13g2_hot_runner):
    instance, setting, runner = sg13g2_hot_runner
    guess = power.drop_guess(instance, setting.temp)
    default = [power.Attempt(tmax, None, 5e-9) for tmax in (20e-6, 15e-6, 25e-6)]
    with pytest.raises(BenchError, match="stopped at every attempt"):
        runner.simulate("fbr", 0.5, guess, 4, default)
    _, attempt = runner.simulate("fbr", 0.5, guess, 4, [power.Attempt(20e-6, power.TIGHT_RELTOL, 5e-9)])
    assert attempt.reltol == power.TIGHT_RELTOL
