"""Hand comparisons of the block benches on the SG13G2 instance at tt."""

import dataclasses
import importlib.util
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import flip  # noqa: E402
import leak  # noqa: E402
import ngspice_run  # noqa: E402
import power  # noqa: E402

spec = importlib.util.spec_from_file_location("characterise", REPO / "benches" / "switch" / "characterise.py")
characterise = importlib.util.module_from_spec(spec)
sys.modules["characterise"] = characterise
spec.loader.exec_module(characterise)

KIT = "sg13g2"
CELL = "bigflip_sg13g2_n4"
EXTRACTED = REPO / "build" / "extracted" / KIT
BLOCK = EXTRACTED / f"{CELL}.spice"
SWITCH = EXTRACTED / "bf_switch.spice"
LIMITS = REPO / "signoff" / f"{CELL}.limits.toml"
KIT_FILE = REPO / "kits" / f"{KIT}.toml"
BIGFLIP = REPO / "target" / "release" / "bigflip"

# Each band is narrower than a factor of 2 either way.
HAND_BAND = (0.75, 1.33)
SOURCE_CHARGE_TOLERANCE = 0.01


def setting(tmp_path, name, temp=None):
    return ngspice_run.standalone(LIMITS, "tt", BLOCK, tmp_path / name, ngspice_run.pdk_root(), temp, kit=KIT)


def quiet(_line):
    pass


def read_kit():
    with open(KIT_FILE, "rb") as handle:
        return tomllib.load(handle)


def wiring_capacitance(netlist, net):
    """Every extracted capacitor on one net; the values are plain numbers in farads."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C") and net in words[1:3]:
            total += float(words[3])
    assert total > 0.0, f"no wiring capacitance on {net}"
    return total


@pytest.fixture(scope="module")
def sizing():
    return json.loads((REPO / "build" / CELL / "sizing.json").read_text())


# leak at 85 C

def test_leak_against_the_switch_off_current(tmp_path, sizing, monkeypatch):
    changes = leak.run(CELL, setting(tmp_path, "leak", 85.0), "held", report=quiet)

    # The SG13G2 leak run puts A at V_REC,max plus the cold drop, 2.8 V, while the leak bench
    # holds the plates at V_REC,max plus the hot drop. We run the cell at the bench's 2.49 V so
    # that both see the same bias.
    monkeypatch.setitem(characterise.KITS, KIT,
                        dataclasses.replace(characterise.KITS[KIT], leak_drop="diode_drop_hot_v"))
    summary = characterise.characterise(SWITCH, tmp_path / "switch", only=["leak_tt_hot"], jobs=1,
                                        report=quiet, chip=KIT)
    currents = summary["runs"]["leak_tt_hot"]["leak"]

    # The plate meets one open switch with the plate voltage across it and one with none.
    current = currents["ia_ground"] + currents["ia_high"]
    instance = leak.load_instance(CELL)
    v_plate = instance["v_rec_max"] + instance["v_d_hot"]

    # The sizer's Ck already holds the metal fingers of every unit at their extracted value, and
    # the extraction carries the same fingers as wiring from plate1 to VSS. We take them off the
    # sizer's figure so that they count once.
    assert sizing["units_in_series"] == 1
    fingers = sizing["units_per_capacitor"] * read_kit()["unit"]["finger_capacitance_pf"] * 1e-12
    wiring = wiring_capacitance(BLOCK, "plate1")
    assert wiring > fingers
    capacitance = sizing["realised_capacitance_pf"]["typ"] * 1e-12 - fingers + wiring

    hand = 100.0 * current * instance["hold"] / (capacitance * v_plate)
    ratio = changes["xa.plate1"] / hand
    assert HAND_BAND[0] < ratio < HAND_BAND[1], (changes["xa.plate1"], hand)


# driver energy

def test_driver_energy_against_gate_charge_and_crowbar(tmp_path):
    instance = flip.load_instance(CELL)
    result = flip.run(instance, setting(tmp_path, "flip"), report=quiet)
    summary = characterise.characterise(SWITCH, tmp_path / "switch", only=["energy_tt"], jobs=1,
                                        cm_stop=0.0, report=quiet, chip=KIT)
    run = summary["runs"]["energy_tt"]

    # gate charge, crowbar and VDD_LV energy per on-off cycle, 2N + 1 cycles a flip
    cycle = (summary["energy_hand"]["hand"] + run["split"]["crowbar"]
             + run["energy"]["e_lv_rise"] + run["energy"]["e_lv_fall"])
    hand = (2 * instance.stages + 1) * cycle * 1e12
    ratio = result["e_drv_pj"] / hand
    assert HAND_BAND[0] < ratio < HAND_BAND[1], (result["e_drv_pj"], hand)


# eta_err inputs

def test_eta_err_inputs_match_the_tool_and_the_formula(tmp_path, sizing):
    subprocess.run([str(BIGFLIP), "size", "--kit", KIT, "--case", str(REPO / "tests" / "cases" / "piezo_180p.toml"),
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

    # The steady state is sized at the nominal Ck = Cp, so the plates settle evenly spaced.
    assert instance.fractions == pytest.approx([(n + 1 - k) / (n + 2) for k in range(1, n + 1)], abs=1e-6)


# baseline on the extracted bf_fbr

@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    instance = power.load_instance(CELL)
    netlist = power.standalone_netlist(CELL, folder / "netlist", KIT)
    run_setting = ngspice_run.standalone(LIMITS, "tt", netlist, folder / "run", ngspice_run.pdk_root(), kit=KIT)
    ports, _ = power.prepare(instance, run_setting)
    runner = power.Runner(instance, run_setting, ports)
    guess = power.drop_guess(instance, run_setting.temp)
    grid = power.fbr_grid(instance, run_setting.temp)
    return instance, [runner.point("fbr", v_rec, guess) for v_rec in grid]


def test_the_source_carries_two_cp_voc_per_half_period(baseline):
    instance, points = baseline
    expected = 2.0 * instance.c_p * instance.voc
    for each in points:
        assert each.source_charge == pytest.approx(expected, rel=SOURCE_CHARGE_TOLERANCE)


def test_the_baseline_maximum_against_f_cp_voc_less_two_drops_squared(baseline):
    instance, points = baseline
    _, p_fbr = power.fbr_maximum(points)
    best = max(points, key=lambda each: each.p_rec)
    hand = instance.frequency * instance.c_p * (instance.voc - 2.0 * best.v_d) ** 2
    assert HAND_BAND[0] < p_fbr / hand < HAND_BAND[1]

    # at 27 C the drop lies between the kit's drops at 85 C and -40 C
    drops = read_kit()["limits"]
    assert drops["diode_drop_hot_v"] < best.v_d < drops["diode_drop_cold_v"]
