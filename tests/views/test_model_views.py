import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches" / "model"))
import compare  # noqa: E402

PLANS = {cell: compare.instance_plan(cell) for cell in compare.cards.INSTANCES}
CORNERS = [(cell, corner) for cell, (_, corners, _, _) in PLANS.items() for corner in corners]
CASES = [(cell, corner, figure) for cell, corner in CORNERS for figure in PLANS[cell][3]]


@pytest.mark.parametrize("cell, corner, figure", CASES)
def test_the_model_holds_the_figure(comparison, cell, corner, figure):
    row = comparison.get((cell, corner, figure))
    assert row is not None, f"the comparison has no row for {figure} at {corner}"
    assert row.status == "pass", (f"{row.status}: block {row.block}, model {row.model}, error {row.error_text()} "
                                  f"against {row.tolerance}. {row.note}")


@pytest.mark.parametrize("cell, corner", CORNERS)
def test_no_figure_lies_outside_the_cases(comparison, cell, corner):
    stray = sorted(row.figure for key, row in comparison.items() if key[:2] == (cell, corner) and key not in CASES)
    assert not stray, f"rows that no case holds, such as a bias-flip point on one side only: {stray}"
