"""The figures quoted from the two review studies, rerun."""

import re
import shutil
import subprocess
import sys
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
