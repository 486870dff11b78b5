"""The flip sequence with ideal switches against the sizer's formula and steady state."""

import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "ideal_flip.sp"
SIZER = ROOT / "target" / "release" / "bigflip"
CASE = "tests/cases/piezo_180p.toml"

CP_PF = tomllib.loads((ROOT / CASE).read_text())["capacitance_pf"]
# |V_PT| at the end of every charge window
V0 = 3.0
DECK_STAGES = 8

ERROR_PATTERN = re.compile(
    r"\berror\b|failed!|timestep too small|singular matrix|aborted|no such vector", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SimulationError(Exception):
    pass


class FigureError(Exception):
    pass


def formula(stages, ck_pf):
    return stages * ck_pf / (CP_PF + (stages + 1) * ck_pf)


def figure(text, name):
    """One `name = value` line of the log as a finite number."""
    lines = [line for line in text.splitlines() if re.match(rf"{re.escape(name)}\s*=", line)]
    if not lines:
        raise FigureError(f"no figure {name} in the log")
    if len(lines) > 1:
        raise FigureError(f"figure {name} appears {len(lines)} times")
    value = lines[0].split("=", 1)[1].strip()
    if not NUMBER.fullmatch(value):
        raise FigureError(f"garbled figure: {lines[0]!r}")
    number = float(value)
    if not math.isfinite(number):
        raise FigureError(f"figure {name} is not finite: {lines[0]!r}")
    return number


def sizing(stages, ck_pf, out):
    """The sizer's eta_F and steady-state top-plate fractions for one bank."""
    if not SIZER.is_file():
        pytest.fail(f"{SIZER} is missing; build it with cargo build --release")
    command = [str(SIZER), "size", "--kit", "sky130", "--case", CASE, "--stages", str(stages),
               "--ck", f"{ck_pf:g}", "--out", str(out)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, f"{' '.join(command)} exited with {run.returncode}: {run.stderr}"
    report = json.loads((out / f"bigflip_sky130_n{stages}" / "sizing.json").read_text())
    eta = report["eta_f"]
    fractions = report["steady_state_fractions"]
    assert isinstance(eta, (int, float)) and math.isfinite(eta), f"eta_f is {eta!r}"
    assert len(fractions) == stages, f"{len(fractions)} fractions for {stages} stages"
    assert all(isinstance(value, (int, float)) and math.isfinite(value) for value in fractions)
    return eta, fractions


def run_deck(deck):
    """Runs the deck in its own folder; returns the log text."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL, env=environment, timeout=120)
    text = run.stdout + run.stderr
    deck.with_suffix(".log").write_text(text)

    # ngspice exits 0 after a failed command in the control section, so the log is searched too.
    if run.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {run.returncode}: {text[-2000:]}")
    errors = [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]
    if errors:
        raise SimulationError(f"{deck}: ngspice reported: {errors[0]}")
    return text


def simulate(folder, stages, ck_pf, fractions, hold=1):
    """Efficiency of every flip and the final top-plate voltages of the deck."""
    if not 1 <= stages <= DECK_STAGES or len(fractions) != stages:
        raise ValueError(f"{stages} stages with {len(fractions)} fractions")
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(shutil.copy(DECK, folder))

    tops = [fraction * V0 for fraction in fractions] + [0.0] * (DECK_STAGES - stages)
    lines = [f".param stages = {stages}", f".param cp = {CP_PF:g}p", f".param ck = {ck_pf:g}p",
             f".param v0 = {V0!r}", f".param hold = {hold}"]
    lines += [f".param vt{k} = {top!r}" for k, top in enumerate(tops, start=1)]
    (folder / "flip_parameters.sp").write_text("\n".join(lines) + "\n")

    text = run_deck(deck)
    flips = figure(text, "flips")
    etas = [figure(text, f"eta_{j}") for j in range(1, int(flips) + 1)]
    finals = [figure(text, f"v_t{k}") for k in range(1, stages + 1)]
    return etas, finals


@pytest.mark.parametrize("stages", [1, 2, 4, 8])
@pytest.mark.parametrize("ratio, tolerance", [(1, 0.005), (4, 0.01)])
def test_flip_efficiency_matches_formula(tmp_path, stages, ratio, tolerance):
    ck_pf = ratio * CP_PF
    eta, fractions = sizing(stages, ck_pf, tmp_path / "sizer")
    assert eta == pytest.approx(formula(stages, ck_pf), abs=1e-6)

    etas, finals = simulate(tmp_path / "deck", stages, ck_pf, fractions)

    # the last VP-high and VN-high flips
    for last in etas[-2:]:
        assert abs(last - eta) < tolerance, f"deck {last:.6f}, formula {eta:.6f}"

    # steady state
    assert abs(etas[-1] - etas[-3]) < 0.002
    assert abs(etas[-2] - etas[-4]) < 0.002
    for k, (final, fraction) in enumerate(zip(finals, fractions), start=1):
        assert abs(final - fraction * V0) < 0.005 * V0, f"T{k} ends at {final} V"


def test_single_stage_by_hand(tmp_path):
    # With x on the flying capacitor, sharing leaves (V + x) / 2 and the return into the emptied
    # Cp leaves (V + x) / 4 on both. In steady state x = (V + x) / 4, so x = eta V = V / 3.
    eta, fractions = sizing(1, CP_PF, tmp_path / "sizer")
    assert eta == pytest.approx(1 / 3, abs=1e-6)
    assert fractions[0] == pytest.approx(1 / 3, abs=1e-6)

    # The deck starts from an empty capacitor here, so the agreement does not come from the
    # initial condition.
    etas, finals = simulate(tmp_path / "deck", 1, CP_PF, [0.0])
    assert etas[-2:] == pytest.approx([1 / 3, 1 / 3], abs=0.005)
    assert finals[0] == pytest.approx(V0 / 3, abs=0.005 * V0)


def test_single_ground_pulse_breaks_the_flip(tmp_path):
    # With hold=0 the low terminal floats while the stages share and return, so Cp has no path
    # to the bank and the short empties it.
    stages, ck_pf = 4, CP_PF
    assert formula(stages, ck_pf) == pytest.approx(2 / 3)
    etas, _ = simulate(tmp_path, stages, ck_pf, [0.0] * stages, hold=0)
    assert max(etas) < 0.1, f"eta reaches {max(etas):.6f}"


def test_figure_reads_whole_numbers_only():
    assert figure("vpt_before = 3.0 at= 1e-6\neta_1 = 0.666667\n", "eta_1") == 0.666667
    assert figure("eta_12 = -5.99665E-08\n", "eta_12") == -5.99665e-08
    with pytest.raises(FigureError):
        figure("eta_10 = 0.5\n", "eta_1")
    for garbled in ["eta_1 =\n", "eta_1 = 0.6x\n", "eta_1 = nan\n", "eta_1 = 1_0\n",
                    "eta_1 = 0.5 at= 1e-6\n", "eta_1 = 0.5\neta_1 = 0.5\n"]:
        with pytest.raises(FigureError):
            figure(garbled, "eta_1")


def test_runner_fails_on_ngspice_errors(tmp_path):
    # no parameter file
    deck = Path(shutil.copy(DECK, tmp_path))
    with pytest.raises(SimulationError, match="exited"):
        run_deck(deck)

    # a parameter file without hold
    (tmp_path / "flip_parameters.sp").write_text(
        ".param stages = 1\n.param cp = 180p\n.param ck = 180p\n.param v0 = 3.0\n"
        + "".join(f".param vt{k} = 0\n" for k in range(1, DECK_STAGES + 1)))
    with pytest.raises(SimulationError, match="exited"):
        run_deck(deck)

    # a failed measurement, after which ngspice still exits 0
    broken = tmp_path / "broken.sp"
    broken.write_text("broken measurement\nV1 a 0 1\nR1 a 0 1k\n.tran 1u 10u\n.control\nrun\n"
                      "meas tran level FIND v(b) AT=5u\necho level = $&level\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="reported"):
        run_deck(broken)
