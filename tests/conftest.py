"""Marks the pytest cases listed in known_misses.md as expected failures, and runs the sweep once
for the tests that read it."""

import os
import re
from pathlib import Path

import pytest

KNOWN_MISSES = Path(__file__).with_name("known_misses.md")


def read_known_misses(text):
    """Return {case: reason} from the table; the case is the first column, in backticks."""
    misses = {}
    in_table = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("|"):
            in_table = False
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not in_table:
            if cells[:1] != ["case"]:
                raise ValueError(f"known_misses.md line {number}: a table must start with a case column")
            in_table = True
            continue
        if all(re.fullmatch(r"-+", cell) for cell in cells):
            continue
        match = re.fullmatch(r"`([^`]+)`", cells[0])
        if len(cells) != 3 or not match or not cells[2]:
            raise ValueError(f"known_misses.md line {number}: expected | `case` | what fails | reason |")
        misses[match.group(1)] = cells[2]
    return misses


def pytest_collection_modifyitems(config, items):
    misses = read_known_misses(KNOWN_MISSES.read_text())
    collected = {item.nodeid: item for item in items}
    files = {nodeid.split("::")[0] for nodeid in collected}
    for case, reason in misses.items():
        if "::" not in case:
            continue
        if case in collected:
            # strict, so a miss that starts passing fails until its row is removed
            collected[case].add_marker(pytest.mark.xfail(reason=reason, strict=True))
        elif case.split("::")[0] in files:
            raise pytest.UsageError(f"known_misses.md lists {case}, which pytest did not collect")


# the sweep, run once for every test that reads it

SWEEP_REPORT = pytest.StashKey[list]()


@pytest.fixture(scope="session")
def sweep_results(request):
    """Every run of the sweep on both kits, side by side on SWEEP_JOBS workers (default: half
    the cores). Its report is printed at the end of the session."""
    import sys

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import sweep

    jobs = int(os.environ.get("SWEEP_JOBS") or max(1, (os.cpu_count() or 2) // 2))
    lines = []
    request.config.stash[SWEEP_REPORT] = lines
    return sweep.sweep(sweep.KITS, sweep.STAGES, jobs, report=lines.append)


def pytest_terminal_summary(terminalreporter, config):
    lines = config.stash.get(SWEEP_REPORT, None)
    if lines:
        terminalreporter.section("sweep")
        for line in lines:
            terminalreporter.write_line(line)
