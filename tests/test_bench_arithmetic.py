import json
import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import flip  # noqa: E402
import leak  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

CASES = REPO / "tests" / "cases" / "benches"


# ngspice runs

def test_a_failed_run_names_its_first_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nR1 a 0 1k\nXmissing a 0 nosuchcell\n.tran 1n 10n\n.end\n")
    with pytest.raises(ngspice_run.NgspiceError, match="exited with 1: Error: unknown subckt"):
        ngspice_run.run(deck)


# netlist copy

def test_rectifier_diodes_get_rs_int_zero_and_nothing_else_changes(tmp_path):
    copy = tmp_path / "cells.spice"
    assert ngspice_run.copy_netlist(CASES / "block.spice", copy) == 2
    before = (CASES / "block.spice").read_text().splitlines()
    after = copy.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert [new for _, new in changed] == [old + " rs_int=0" for old, _ in changed]
    assert all("diode_pw2nd_05v5" in old for old, _ in changed)


def test_a_diode_that_already_sets_rs_int_fails(tmp_path):
    source = tmp_path / "set.spice"
    source.write_text("X1 a b sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40 rs_int=1\n")
    with pytest.raises(BenchError, match="already sets rs_int"):
        ngspice_run.copy_netlist(source, tmp_path / "cells.spice")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        ngspice_run.copy_netlist(tmp_path / "none.spice", tmp_path / "cells.spice")


def test_ports_are_read_in_order_and_a_missing_cell_fails():
    assert ngspice_run.subckt_ports(CASES / "block.spice", "block")[:3] == ["VP", "VN", "VREC"]
    with pytest.raises(BenchError, match="no subcircuit"):
        ngspice_run.subckt_ports(CASES / "block.spice", "nokit_block")


# waveform files and figures

def test_columns_are_found_by_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(b) v(a)\n 0 1 2\n 1e-6 3 4\n")
    time, a, b = ngspice_run.read_columns(path, ["v(a)", "v(b)"])
    assert time == [0.0, 1e-6] and a == [2.0, 4.0] and b == [1.0, 3.0]


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n 0 1\n 1e-6 2\n", "expected one column v\\(b\\)"),
    (" time v(a) v(b)\n 0 1 2\n 1e-6 nan 4\n", "not a number|nan"),
    (" time v(a) v(b)\n 0 1 2\n 1e-6 3\n", "1 values|2 values"),
    (" time v(a) v(b)\n 0 1 2\n", "fewer than two points"),
    ("", "empty"),
])
def test_a_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        ngspice_run.read_columns(path, ["v(a)", "v(b)"])


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        ngspice_run.read_columns(tmp_path / "run.dat", ["v(a)"])


def test_figures_are_read_once_each():
    assert ngspice_run.read_figures("eta_f = 0.67\nnote x\nt_seq_us = 3.1\n", ["eta_f", "t_seq_us"]) == \
        {"eta_f": 0.67, "t_seq_us": 3.1}


@pytest.mark.parametrize("text, message", [
    ("eta_f = 0.67\n", "no figure for t_seq_us"),
    ("eta_f = 0.67\nt_seq_us = 3.1.2\n", "not a number"),
    ("eta_f = 0.67\neta_f = 0.68\nt_seq_us = 3\n", "printed twice"),
    ("eta_f = inf\nt_seq_us = 3\n", "inf"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(BenchError, match=message):
        ngspice_run.read_figures(text, ["eta_f", "t_seq_us"])


# corner from signoff

SIGNOFF = {"SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
           "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "4.5", "SIGNOFF_VDD_LV": "1.62", "SIGNOFF_TEMP": "85",
           "SIGNOFF_CAP": "high"}


def test_signoff_setting_is_read():
    setting = ngspice_run.from_signoff(SIGNOFF)
    assert (setting.vdd_hv, setting.vdd_lv, setting.temp, setting.capacitor) == (4.5, 1.62, 85.0, "high")
    assert ngspice_run.from_signoff(dict(SIGNOFF, SIGNOFF_CAP="nom")).capacitor == "typ"
    assert ngspice_run.from_signoff({}) is None


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_VDD_LV": ""}, "did not set SIGNOFF_VDD_LV"),
    ({"SIGNOFF_CAP": "hot"}, "SIGNOFF_CAP"),
    ({"SIGNOFF_VDD": "4,5"}, "not a number"),
])
def test_a_bad_signoff_setting_fails(change, message):
    with pytest.raises(BenchError, match=message):
        ngspice_run.from_signoff(dict(SIGNOFF, **change))


# flip sequence

def test_the_flip_sequence_follows_the_corrected_order():
    timeline = flip.schedule(4)
    first, second = timeline.flips[0], timeline.flips[1]
    order = [flip.slot_phase("p", 4, slot) for slot in range(1, 10)]
    assert order == ["phi_p1", "phi_p2", "phi_p3", "phi_p4", None, "phi_n4", "phi_n3", "phi_n2", "phi_n1"]
    assert [flip.slot_phase("n", 4, slot) for slot in (1, 5, 9)] == ["phi_n1", None, "phi_p1"]
    assert len(first.slot_starts) == 9
    assert first.end - first.start == pytest.approx(20e-6)

    # The low terminal is held from the start until the end of the short, the other ground
    # switch from the short on, through the next flip's short.
    short = first.slot_starts[4]
    assert timeline.phases["phi_0n"][0] == pytest.approx((0.0, short + 1.8e-6))
    next_short = second.slot_starts[4]
    assert timeline.phases["phi_0p"][0] == pytest.approx((short, next_short + 1.8e-6))
    assert timeline.phases["phi_0n"][1][0] == pytest.approx(next_short)

    window = timeline.flips[-1]
    assert len(timeline.flips) == 7 and window.on_time == 50e-6
    assert window.slot_starts[1] - window.slot_starts[0] == pytest.approx(50.2e-6)


def test_phase_sources_rise_and_fall_in_order():
    text = flip.pwl([(0.0, 1e-6), (2e-6, 3e-6)], 1.8, 5e-6, edge=1e-9)
    numbers = [float(word) for word in text[4:-1].split()]
    times = numbers[0::2]
    assert numbers[:2] == [0.0, 1.8]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


# flip figures

def test_convergence_just_inside_and_just_past_its_limit():
    assert flip.converged([("p", 0.6700), ("n", 0.6), ("p", 0.6719)], "p") == 0.6719
    with pytest.raises(BenchError, match="has not settled"):
        flip.converged([("p", 0.6700), ("n", 0.6), ("p", 0.6721)], "p")
    with pytest.raises(BenchError, match="fewer than two"):
        flip.converged([("p", 0.67), ("n", 0.6)], "n")


@pytest.mark.parametrize("eta_p, eta_n", [(0.671, 0.662), (0.662, 0.671)])
def test_eta_f_is_the_smaller_direction_either_way(eta_p, eta_n):
    etas = [("p", eta_p), ("n", eta_n), ("p", eta_p), ("n", eta_n)]
    figures = flip.efficiencies(etas, 0.667)
    assert figures["eta_f"] == 0.662
    assert figures["eta_err"] == pytest.approx(0.005)


@pytest.mark.parametrize("energies", [[61e-12, 58e-12], [58e-12, 61e-12]])
def test_the_larger_flip_energy_counts_either_way(energies):
    assert flip.drive_energy(energies) == 61e-12


def exponential(tau, start, window, initial, final, step=1e-9):
    time = [k * step for k in range(int((start + window) / step) + 1)]
    values = [initial if t < start else final + (initial - final) * math.exp(-(t - start) / tau)
              for t in time]
    return time, values


def test_settling_of_an_exponential_is_tau_ln_100():
    time, values = exponential(100e-9, 1e-6, 5e-6, 3.0, 2.0)
    settle = flip.settling_time(time, values, 1e-6, 5e-6)
    assert settle == pytest.approx(100e-9 * math.log(100), abs=2e-9)


def test_a_node_still_moving_at_the_window_end_counts_as_the_whole_window():
    time = [k * 1e-8 for k in range(601)]
    values = [1.0 - t * 1e5 if t > 1e-6 else 1.0 for t in time]
    assert flip.settling_time(time, values, 1e-6, 5e-6) == 5e-6


def test_a_slot_that_does_not_move_counts_as_the_whole_window():
    time = [k * 1e-8 for k in range(601)]
    assert flip.settling_time(time, [2.0] * len(time), 1e-6, 5e-6) == 5e-6


def test_sequence_time_adds_a_gap_per_slot():
    assert flip.sequence_time([0.1e-6] * 9) == pytest.approx(9 * 0.3e-6)


def test_the_flip_needs_a_voltage_to_flip():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    flat = flip.Flip("p", 0.0, [1.5e-6], 1e-6, 3e-6)
    with pytest.raises(BenchError, match="before the flip"):
        flip.flip_efficiency(time, [0.0] * 4, flat)


def test_supply_charge_is_integrated_between_two_times():
    time = [0.0, 1.0, 2.0, 3.0]
    assert flip.integral(time, [1.0, 1.0, 3.0, 3.0], 0.5, 2.5) == pytest.approx(0.5 + 2.0 + 1.5)


def sizing(tmp_path, **change):
    # tests/cases/benches/sizing.json is bigflip size's report of bigflip_sky130_n4, renamed block
    data = json.loads((CASES / "sizing.json").read_text())
    data.update(change)
    folder = tmp_path / "build" / "block"
    folder.mkdir(parents=True)
    (folder / "sizing.json").write_text(json.dumps(data))
    return tmp_path / "build"


def test_the_sizing_report_is_read(tmp_path):
    instance = flip.load_instance("block", sizing(tmp_path))
    assert instance.stages == 4 and instance.c_p == pytest.approx(180e-12)
    assert instance.eta_by_corner["high"] == pytest.approx(0.678944)


@pytest.mark.parametrize("change, message", [
    ({"kit": "nokit"}, "does not fit"),
    ({"steady_state_fractions": [0.6, 0.5]}, "does not fit"),
    ({"eta_f_by_corner": "high"}, "sizing.json"),
])
def test_a_bad_sizing_report_fails(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        flip.load_instance("block", sizing(tmp_path, **change))


def test_a_missing_sizing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        flip.load_instance("block", tmp_path)


# leak figures

def test_charge_lost_is_counted_from_the_start_of_the_hold():
    columns = [[0.0, 1.0], [4.0, 3.96], [4.0, 4.02]]
    changes = leak.losses(columns, ["a", "b"])
    assert changes == {"a": pytest.approx(1.0), "b": pytest.approx(-0.5)}


@pytest.mark.parametrize("changes", [{"a": 0.5, "b": -0.7}, {"b": -0.7, "a": 0.5}])
def test_the_plate_that_moved_most_counts_gain_or_loss(changes):
    assert leak.worst(changes) == ("b", -0.7)


def test_a_plate_that_starts_empty_fails():
    with pytest.raises(BenchError, match="starts at"):
        leak.losses([[0.0, 1.0], [0.0, 0.0]], ["a"])


def test_a_port_the_leak_bench_does_not_know_fails():
    instance = {"stages": 1, "v_rec_max": 3.5, "v_d_hot": 0.35, "hold": 3.33e-3}
    with pytest.raises(BenchError, match="not one the leak bench knows"):
        leak.setup_text("block", ["VP", "VN", "VREC", "VSS", "TRIM"], instance, "held")
