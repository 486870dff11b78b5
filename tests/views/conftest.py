"""The model comparison, run once for every case that reads it, with its tables printed at the end
of the session."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "model"))
import compare  # noqa: E402

MODEL_REPORT = pytest.StashKey[list]()


@pytest.fixture(scope="session")
def comparison(request):
    """Every row of the comparison, keyed by instance, corner and figure."""
    lines = []
    request.config.stash[MODEL_REPORT] = lines
    summary = compare.compare(list(compare.cards.INSTANCES), report=lines.append)
    return {(cell, row.corner, row.figure): row for cell, entry in summary.items() for row in entry["rows"]}


def pytest_terminal_summary(terminalreporter, config):
    lines = config.stash.get(MODEL_REPORT, None)
    if lines:
        terminalreporter.section("model check")
        for line in lines:
            terminalreporter.write_line(line)
