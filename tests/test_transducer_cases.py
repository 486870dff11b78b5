"""The triboelectric cases against the sizer: each case must put the model's power maximum where
the sweep can bracket it, at the stage counts it serves."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT / "benches"))
import sweep  # noqa: E402

BIGFLIP = PROJECT / "target" / "release" / "bigflip"
STAGES = (1, 2, 4, 8)
GRID = (0.8, 1.2)

CASES = sweep.TRIBOELECTRIC_CASES


def size(kit, case, stages, out):
    assert BIGFLIP.is_file(), f"{BIGFLIP} is not built (make tool)"
    run = subprocess.run([str(BIGFLIP), "size", "--kit", kit, "--case", str(case), "--stages", str(stages),
                          "--out", str(out)], cwd=PROJECT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return json.loads((out / f"bigflip_{kit}_n{stages}" / "sizing.json").read_text())


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("stages", STAGES)
def test_triboelectric_maximum_lies_inside_the_window(kit, stages, tmp_path):
    case = PROJECT / "tests" / "cases" / f"{CASES[(kit, stages)]}.toml"
    assert case.is_file()
    sizing = size(kit, case, stages, tmp_path)
    best = sizing["bias_flip_maximum"]
    assert "vrec_v" in best, best
    assert not best["bound_limited"], best
    assert GRID[0] * best["vrec_v"] > sizing["validity_bound_v"], best
    assert GRID[1] * best["vrec_v"] <= sizing["vrec_max_v"], best

