import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import flip  # noqa: E402
import leak  # noqa: E402
import ngspice_run  # noqa: E402

spec = importlib.util.spec_from_file_location("characterise", REPO / "benches" / "switch" / "characterise.py")
characterise = importlib.util.module_from_spec(spec)
sys.modules["characterise"] = characterise
spec.loader.exec_module(characterise)

CELL = "bigflip_sky130_n4"
BLOCK = REPO / "build" / "extracted" / f"{CELL}.spice"
SWITCH = REPO / "build" / "extracted" / "bf_switch.spice"
LIMITS = REPO / "signoff" / f"{CELL}.limits.toml"
BIGFLIP = REPO / "target" / "release" / "bigflip"

# Each band is narrower than a factor of 2 either way.
HAND_BAND = (0.75, 1.33)
# A passive low side must lose at least this many times the charge of a held one.
BELOW_FACTOR = 10.0


def setting(tmp_path, name, temp=None):
    return ngspice_run.standalone(LIMITS, "tt", BLOCK, tmp_path / name, ngspice_run.pdk_root(), temp)


def quiet(_line):
    pass


def plate_capacitance(netlist, plate, corner_capacitance):
    """The sizer's capacitance at one corner plus every extracted wiring capacitor on the plate."""
    wiring = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and plate in words[1:3]:
            wiring += float(words[3])
    assert wiring > 0.0, f"no wiring capacitance on {plate}"
    return corner_capacitance + wiring


@pytest.fixture(scope="module")
def sizing():
    return json.loads((REPO / "build" / CELL / "sizing.json").read_text())


def test_the_leak_bench_sees_the_passive_low_side(tmp_path):
    held = leak.run(CELL, setting(tmp_path, "held", 85.0), "held", report=quiet)
    below = leak.run(CELL, setting(tmp_path, "below", 85.0), "below", report=quiet)
    worst_held = abs(leak.worst(held)[1])
    worst_below = abs(leak.worst(below)[1])
    assert worst_below > BELOW_FACTOR * worst_held, (worst_held, worst_below)


def test_leak_against_the_switch_off_current(tmp_path, sizing):
    changes = leak.run(CELL, setting(tmp_path, "leak", 85.0), "held", report=quiet)
    summary = characterise.characterise(SWITCH, tmp_path / "switch", only=["leak_tt_hot"], jobs=1,
                                        report=quiet)
    currents = summary["runs"]["leak_tt_hot"]["leak"]

    # The plate meets one open switch with the plate voltage across it and one with none.
    current = currents["ia_ground"] + currents["ia_high"]
    instance = leak.load_instance(CELL)
    v_plate = instance["v_rec_max"] + instance["v_d_hot"]
    capacitance = plate_capacitance(BLOCK, "plate1", sizing["realised_capacitance_pf"]["typ"] * 1e-12)
    hand = 100.0 * current * instance["hold"] / (capacitance * v_plate)
    ratio = changes["xa.plate1"] / hand
    assert HAND_BAND[0] < ratio < HAND_BAND[1], (changes["xa.plate1"], hand)


def test_driver_energy_against_gate_charge_and_crowbar(tmp_path, sizing):
    instance = flip.load_instance(CELL)
    result = flip.run(instance, setting(tmp_path, "flip"), report=quiet)
    summary = characterise.characterise(SWITCH, tmp_path / "switch", only=["energy_tt"], jobs=1,
                                        cm_stop=0.0, report=quiet)
    run = summary["runs"]["energy_tt"]

    # Per on-off cycle of one switch: its gates charged to VDD_HV, the crowbar current of the
    # level shifter and drivers, and the VDD_LV input inverter. A flip closes and opens 2N phase
    # switches and hands the held terminal from one ground switch to the other, one more cycle.
    cycle = (summary["energy_hand"]["hand"] + run["split"]["crowbar"]
             + run["energy"]["e_lv_rise"] + run["energy"]["e_lv_fall"])
    hand = (2 * instance.stages + 1) * cycle * 1e12
    ratio = result["e_drv_pj"] / hand
    assert HAND_BAND[0] < ratio < HAND_BAND[1], (result["e_drv_pj"], hand)


def test_eta_err_inputs_match_the_tool_and_the_formula(tmp_path, sizing):
    subprocess.run([str(BIGFLIP), "size", "--kit", "sky130", "--case", str(REPO / "tests" / "cases" / "piezo_180p.toml"),
                    "--stages", "4", "--out", str(tmp_path)], check=True, capture_output=True, cwd=REPO)
    fresh = json.loads((tmp_path / CELL / "sizing.json").read_text())
    instance = flip.load_instance(CELL)
    assert instance.eta_by_corner == pytest.approx(fresh["eta_f_by_corner"], abs=1e-6)
    assert instance.fractions == pytest.approx(fresh["steady_state_fractions"], abs=1e-6)

    # eta_F = N Ck / (Cp + (N + 1) Ck) with the realised Ck of each capacitor corner
    n, c_p = instance.stages, instance.c_p
    for corner, c_k in sizing["realised_capacitance_pf"].items():
        c_k *= 1e-12
        assert instance.eta_by_corner[corner] == pytest.approx(n * c_k / (c_p + (n + 1) * c_k), abs=1e-5)

    # With Ck = Cp the plates settle evenly spaced, capacitor k at (N + 1 - k) / (N + 2) of V0.
    assert instance.fractions == pytest.approx([(n + 1 - k) / (n + 2) for k in range(1, n + 1)], abs=1e-6)
