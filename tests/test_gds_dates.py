import struct
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
import gds_dates  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "cells" / "gds_dates.py"


def record(kind, data=b"", data_type=0):
    return struct.pack(">HBB", 4 + len(data), kind, data_type) + data


def library(year):
    dates = struct.pack(">12h", 126, 12, 21, 15, 45, year, year, 12, 21, 15, 45, year)
    return (record(0x00, struct.pack(">h", 600), 2) + record(0x01, dates, 2) + record(0x02, b"LIB\x00", 6)
            + record(0x05, dates, 2) + record(0x06, b"CELL", 6) + record(0x07) + record(0x04))


def test_two_writes_of_one_drawing_become_one_file():
    assert gds_dates.fixed_dates(library(10)) == gds_dates.fixed_dates(library(11))
    assert gds_dates.fixed_dates(library(10)) != library(10)


def test_every_date_is_the_fixed_one():
    fixed = gds_dates.fixed_dates(library(10))
    assert struct.unpack_from(">12h", fixed, 6 + 4) == gds_dates.FIXED


@pytest.mark.parametrize("garbled", [
    library(10)[:-4],
    library(10)[:7],
    struct.pack(">HBB", 3, 0, 2) + library(10),
    record(0x00, struct.pack(">h", 600), 2) + record(0x01, b"\x00" * 10, 2) + record(0x04),
])
def test_a_garbled_file_fails(garbled):
    with pytest.raises(gds_dates.GdsError):
        gds_dates.fixed_dates(garbled)


def test_the_command_fixes_a_file_and_refuses_a_missing_one(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(library(12))
    assert subprocess.run([sys.executable, str(SCRIPT), str(path)]).returncode == 0
    assert path.read_bytes() == gds_dates.fixed_dates(library(12))
    assert subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "missing.gds")],
                          capture_output=True).returncode == 1
