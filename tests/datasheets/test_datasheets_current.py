"""The committed datasheets and plots against the ones the build gives now."""

import difflib
import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "views"))
import datasheet  # noqa: E402

# DATASHEET_ROOT reads the build of another checkout, such as a copy of CI's, against our views.
ROOT = Path(os.environ.get("DATASHEET_ROOT") or REPO)
DATASHEETS = [f"{name}/datasheet.md" for name in datasheet.INSTANCES]
PLOTS = [datasheet.SWEEP_PLOT] + [f"{name}/power.svg" for name in datasheet.MEASURED]
SHOWN_LINES = 60


@pytest.fixture(scope="module")
def built():
    try:
        return datasheet.generate(ROOT)
    except datasheet.DatasheetError as error:
        pytest.fail(f"the datasheets cannot be made from {ROOT / 'build'}: {error}")


def committed(relative):
    path = REPO / "views" / relative
    if not path.is_file():
        pytest.fail(f"views/{relative} is not committed; make datasheets writes it")
    return path


def outside_cpu(text, where):
    try:
        return datasheet.without_cpu(text, where)
    except datasheet.DatasheetError as error:
        pytest.fail(str(error))


@pytest.mark.parametrize("relative", DATASHEETS)
def test_the_committed_datasheet_has_its_cpu_block(relative):
    outside_cpu(committed(relative).read_text(), f"views/{relative}")


@pytest.mark.parametrize("relative", DATASHEETS)
def test_the_committed_datasheet_is_the_one_the_build_gives(built, relative):
    old = outside_cpu(committed(relative).read_text(), f"views/{relative}")
    new = outside_cpu(built[relative].decode(), "the datasheet from the build")
    if old != new:
        diff = list(difflib.unified_diff(old.splitlines(), new.splitlines(), f"views/{relative}", "from the build",
                                         lineterm=""))
        pytest.fail(f"views/{relative} differs from the build outside its CPU block; make datasheets "
                    "rewrites it:\n" + "\n".join(diff[:SHOWN_LINES]))


@pytest.mark.parametrize("name", datasheet.INSTANCES)
def test_every_row_of_the_run_stands_in_the_committed_datasheet(name):
    runs = ROOT / "build" / "signoff" / name
    try:
        report = datasheet.read_report(runs / "report.json", name)
        values = datasheet.read_values(runs / "spec" / "values.csv")
    except datasheet.DatasheetError as error:
        pytest.fail(str(error))
    shown = datasheet.row_names(committed(f"{name}/datasheet.md").read_text())
    missing = sorted((report.rows | set(values)) - shown)
    assert not missing, f"views/{name}/datasheet.md gives no figures for rows {', '.join(missing)}"


@pytest.mark.parametrize("relative", PLOTS)
def test_the_committed_plot_is_the_one_the_build_gives(built, relative):
    assert committed(relative).read_bytes() == built[relative], \
        f"views/{relative} differs from the build; make datasheets rewrites it"
