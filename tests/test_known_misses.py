import pytest

from conftest import KNOWN_MISSES, read_known_misses

HEADER = "| case | what fails | reason |\n|---|---|---|\n"


def test_rows_are_read():
    text = HEADER + "| `tests/test_a.py::test_b[x]` | it fails | no kit yet |\n"
    assert read_known_misses(text) == {"tests/test_a.py::test_b[x]": "no kit yet"}


def test_an_empty_table_has_no_misses():
    assert read_known_misses("# Known misses\n\n" + HEADER) == {}


@pytest.mark.parametrize("row", [
    "| tests/test_a.py::test_b | it fails | no kit yet |",
    "| `tests/test_a.py::test_b` | it fails |",
    "| `tests/test_a.py::test_b` | it fails | |",
])
def test_a_garbled_row_fails(row):
    with pytest.raises(ValueError):
        read_known_misses(HEADER + row + "\n")


def test_a_table_without_a_case_column_fails():
    with pytest.raises(ValueError):
        read_known_misses("| what | reason |\n|---|---|\n")


def test_the_project_file_reads():
    read_known_misses(KNOWN_MISSES.read_text())
