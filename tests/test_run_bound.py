"""The bound of accepted time points on every ngspice run, and the tries that follow it."""

import ast
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import ngspice_run  # noqa: E402
import power  # noqa: E402
import teng  # noqa: E402
from ngspice_run import BenchError, NgspiceError  # noqa: E402

# The RC low-pass on a 1 kHz sine runs 5 ms, about 2500 accepted points at a maximum step of 2 us
# and about 100 at 50 us.
RC_DECK = """bound check
V1 in 0 sin(0 1 1k)
R1 in out 1k
C1 out 0 1u
.include rc_setup.spice
.control
stop after $accepted_points
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata rc.dat v(out)
.endc
.end
"""
STOP_S = 5.0e-3
BOUND = 1000


def rc_deck(folder, tmax):
    ngspice_run.prepare(folder)
    (folder / "rc_setup.spice").write_text(f".tran 1u {STOP_S:g} 0 {tmax:g}\n")
    deck = folder / "rc.sp"
    deck.write_text(RC_DECK)
    return deck


# one run

def test_a_run_within_its_bound_reaches_the_stop_time(tmp_path):
    deck = rc_deck(tmp_path, 50e-6)
    ngspice_run.run(deck, BOUND)
    time, _ = ngspice_run.read_columns(tmp_path / "rc.dat", ["v(out)"])
    assert time[-1] == pytest.approx(STOP_S)
    assert len(time) < BOUND


def test_a_run_that_meets_its_bound_stops_short_and_fails_as_a_try(tmp_path):
    deck = rc_deck(tmp_path, 2e-6)
    with pytest.raises(NgspiceError, match=f"reached its bound of {BOUND} accepted time points") as caught:
        ngspice_run.run(deck, BOUND)
    assert caught.value.retry
    assert caught.value.cpu > 0.0
    # ngspice pauses the analysis and still writes what it has
    time, _ = ngspice_run.read_columns(tmp_path / "rc.dat", ["v(out)"])
    assert len(time) == BOUND
    assert time[-1] < 0.9 * STOP_S


def test_a_deck_without_the_bound_line_is_refused(tmp_path):
    deck = rc_deck(tmp_path, 50e-6)
    deck.write_text(RC_DECK.replace("stop after $accepted_points\n", ""))
    with pytest.raises(NgspiceError, match="no line 'stop after \\$accepted_points'"):
        ngspice_run.run(deck, BOUND)


@pytest.mark.parametrize("points", [0, 1, -5, 2.5, "1000", True])
def test_a_bound_that_is_not_a_count_is_refused(tmp_path, points):
    with pytest.raises(NgspiceError, match="not a count"):
        ngspice_run.run(rc_deck(tmp_path, 50e-6), points)


def test_an_error_other_than_the_bound_is_no_try(tmp_path):
    deck = rc_deck(tmp_path, 50e-6)
    deck.write_text(RC_DECK.replace("C1 out 0 1u", "Xmissing out 0 nosuchcell"))
    with pytest.raises(NgspiceError) as caught:
        ngspice_run.run(deck, BOUND)
    assert not caught.value.retry


# the tries

def rc_tries(tmp_path):
    """A runner step that runs the RC deck at each try's maximum step, in a folder per try."""
    def attempt_run(attempt):
        folder = tmp_path / f"tmax_{attempt.tmax * 1e6:g}us"
        _, cpu, _ = ngspice_run.run(rc_deck(folder, attempt.tmax), BOUND)
        return cpu
    return attempt_run


def test_the_runner_moves_on_from_a_try_that_meets_its_bound(tmp_path):
    tries = [power.Attempt(2e-6, None, 1e-9), power.Attempt(50e-6, None, 1e-9)]
    failed = []
    _, attempt = power.first_through(tries, rc_tries(tmp_path), "the RC deck", failed)
    assert attempt == tries[1]
    assert [tried for tried, _ in failed] == [tries[0]]
    assert "reached its bound of 1000 accepted time points" in str(failed[0][1])


def test_the_point_fails_when_its_last_try_meets_the_bound(tmp_path):
    tries = [power.Attempt(2e-6, None, 1e-9), power.Attempt(3e-6, None, 1e-9)]
    failed = []
    with pytest.raises(BenchError, match="the RC deck stopped at every attempt: TMAX 2 us.*reached its bound.*"
                                         "TMAX 3 us.*reached its bound of 1000 accepted time points"):
        power.first_through(tries, rc_tries(tmp_path), "the RC deck", failed)
    assert len(failed) == 2


def test_an_error_other_than_a_failed_try_stops_the_tries_at_once():
    asked = []

    def attempt_run(attempt):
        asked.append(attempt)
        raise NgspiceError("ngspice exited with 1: Error: unknown subckt")

    with pytest.raises(BenchError, match="unknown subckt"):
        power.first_through(power.ATTEMPTS["sky130"], attempt_run, "the point", [])
    assert asked == [power.ATTEMPTS["sky130"][0]]


# every deck and caller

DECKS = [REPO / "benches" / name for name in ("flip.sp", "leak.sp", "power.sp", "stack.sp", "teng.sp",
                                              "cutoff.sp", "model/card.sp")]


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_every_bench_deck_stops_at_its_bound(deck):
    control = deck.read_text().split(".control\n", 1)[1].splitlines()
    assert control[0] == ngspice_run.BOUND_LINE


def test_the_source_check_deck_stops_at_its_bound():
    assert ".control\n" + ngspice_run.BOUND_LINE + "\n" in teng.CHECK_DECK


def bench_calls():
    """Every call of ngspice_run.run in the benches, with its file and line."""
    for path in sorted((REPO / "benches").rglob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "run"
                    and isinstance(node.func.value, ast.Name) and node.func.value.id == "ngspice_run"):
                yield f"{path.relative_to(REPO)}:{node.lineno}", node


def test_every_run_of_the_benches_passes_a_bound():
    calls = list(bench_calls())
    assert len(calls) >= 10
    unbounded = [where for where, node in calls
                 if len(node.args) < 2 and not any(keyword.arg == "points" for keyword in node.keywords)]
    assert not unbounded, unbounded
