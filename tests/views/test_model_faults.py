import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches" / "model"))
import compare  # noqa: E402

CELL = "bigflip_sky130_n4"
CORNER = "tt"
LIBRARY = Path("views") / CELL / f"{CELL}.cards"
FAULTS = {"model_ron_tenfold": "flip.t_seq_us", "model_gate_charge_halved": "flip.e_drv_pj"}


def corner_rows(out, library):
    """Every row at the corner with the model's cards taken from `library`."""
    _, _, leak_temp, expected = compare.instance_plan(CELL)
    reference = compare.sign_off_run(CELL)
    block = compare.block_figures(reference, CORNER, leak_temp)
    record = reference.folder("power", CORNER, leak_temp) / "power.json"
    model_side, _ = compare.model_figures(CELL, CORNER, out, record, library)
    _, rows = compare.instance_rows(CELL, reference, expected, {CORNER: (block, model_side)})
    return {row.figure: row for row in rows}


def cards(path):
    text = Path(path).read_text().splitlines()
    return {line.split()[1]: compare.model.section(path, line.split()[1]) for line in text if line.startswith(".lib ")}


@pytest.fixture(scope="module")
def clean_rows(tmp_path_factory):
    return corner_rows(tmp_path_factory.mktemp("clean"), REPO / LIBRARY)


@pytest.mark.parametrize("fault, figure", FAULTS.items())
def test_a_planted_card_fault_misses_its_figure_alone(clean_rows, tmp_path, fault, figure):
    tree = tmp_path / "tree"
    (tree / LIBRARY).parent.mkdir(parents=True)
    shutil.copyfile(REPO / LIBRARY, tree / LIBRARY)
    done = subprocess.run(["patch", "-p1", "--batch", "-d", str(tree), "-i", str(REPO / "tests" / "faults" / f"{fault}.patch")],
                          capture_output=True, text=True)
    assert done.returncode == 0, (f"{fault}.patch does not apply to {LIBRARY}; rerun tests/faults/make_model_patches.py. "
                                  f"{done.stdout}{done.stderr}")
    before, after = cards(REPO / LIBRARY), cards(tree / LIBRARY)
    assert [card for card in before if before[card] != after.get(card)] == [CORNER]

    rows = corner_rows(tmp_path / "model", tree / LIBRARY)
    assert rows[figure].status == "miss", f"{figure}: {rows[figure]}"
    newly = sorted(name for name, row in rows.items() if row.status != "pass" and clean_rows[name].status == "pass")
    assert newly == [figure]
