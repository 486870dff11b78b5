"""The figures quoted from the studies, rerun."""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

STUDIES = Path(__file__).resolve().parent.parent / "docs" / "studies"


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        found[name] = float(value)
    return found


def test_triboelectric_maximum_with_steady_state_efficiencies():
    run = subprocess.run([sys.executable, str(STUDIES / "tribo_flip_steady_state.py")],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    rows = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(simulated|model, eta pair [0-9.]+ / [0-9.]+)\s+([0-9.]+)\s+([0-9.]+)", line)
        if match:
            rows[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    assert rows["simulated"] == (2.036, 1.6531)
    assert rows["model, eta pair 0.224 / 1.269"][0] == 1.585
    assert rows["model, eta pair 0.667 / 0.667"][0] == 1.500


def test_unloaded_storage_capacitor(tmp_path):
    shutil.copy(STUDIES / "storage_overcharge.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "storage_overcharge.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = figures(run.stdout)
    assert found["periods"] == 80
    assert round(found["vrec_end_flip"], 2) == 11.45
    assert found["climb_last_period"] > 0
    assert round(found["vrec_end_rule"], 2) == 3.67
    assert found["rule_terminal_peak"] < 4.0


def test_figures_reads_only_whole_lines():
    assert figures("a = 1.5\nb = 2 at= 3\nc=4e-3\n") == {"a": 1.5, "c": 0.004}
    assert figures("garbled = x\n") == {}


def test_sg13g2_diode_drops_behind_the_kit_file():
    run = subprocess.run([sys.executable, str(STUDIES / "sg13g2_diode_drop.py")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    pattern = r"^drop_(-?\d+)_(\S+) = ([0-9.]+)$"
    drops = {f"{temperature}_{current}": float(value)
             for temperature, current, value in re.findall(pattern, run.stdout, re.MULTILINE)}
    assert len(drops) == 15, run.stdout
    kit = tomllib.loads((STUDIES.parent.parent / "kits" / "sg13g2.toml").read_text())["limits"]
    assert max(value for name, value in drops.items() if name.startswith("-40_")) <= kit["diode_drop_cold_v"]
    assert abs(drops["27_339p3"] - kit["diode_drop_typ_v"]) <= 0.01
    assert abs(drops["85_339p3"] - kit["diode_drop_hot_v"]) <= 0.01


def test_sg13g2_capacitor_study():
    run = subprocess.run([sys.executable, str(STUDIES / "sg13g2_capacitors.py")],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = figures(run.stdout)
    # drawn lengths: 23 gaps of 19.0 um and 24 tips of 0.2 um on each metal of the test cell
    assert found["test_facing_um_per_metal"] == 441.8
    # Magic's coefficients on the drawn lengths: 187.8 + 231.5 + 228.4 + 231.4 aF/um per gap
    assert found["per_gap_magic_af_um"] == 879.1
    # the field solution of the kit's stack sits a factor of 1.6 to 2.1 below Magic's coefficients
    assert 1.6 < found["magic_over_field"] < 2.1
    assert 440 < found["per_gap_field_af_um"] < 500
    # the kit's finger capacitance is signoff's extraction of this drawing, within 3 % of the hand sum
    kit = tomllib.loads((STUDIES.parent.parent / "kits" / "sg13g2.toml").read_text())["unit"]
    assert abs(kit["finger_capacitance_pf"] * 1e3 / found["unit_magic_hand_ff"] - 1) < 0.03
    for name in ("test", "unit"):
        if f"{name}_extracted_ff" in found:
            assert abs(found[f"{name}_extracted_over_magic_hand"] - 1) < 0.03
    # finger density under the 60 % of Mn.k
    assert all(found[f"unit_density_metal{n}_on_pitch_pct"] < 60 for n in range(1, 5))
    # the chosen bank: 16 units a capacitor, a third of MIM.gR, eta_F over 0.58 even with the
    # fingers at the field solution's value
    assert found["chosen_units_per_capacitor"] == 16
    assert found["d_best_side_within_a_third"] == kit["mim_side_um"]
    assert found["chosen_mim_um2"] == 57600
    assert found["chosen_bank_um2"] == 331776
    assert round(found["chosen_eta4"], 3) == 0.673
    assert found["chosen_eta4_field"] > 0.58
