#!/usr/bin/env python3
"""Sets every date in a GDS file's library and structure headers to 1 January 1970."""

import argparse
import os
import struct
import sys
from pathlib import Path

HEADER = 4
DATED = {0x01: "BGNLIB", 0x05: "BGNSTR"}
DATES = 12
FIXED = (70, 1, 1, 0, 0, 0) * 2
END_LIBRARY = 0x04


class GdsError(Exception):
    pass


def fixed_dates(data):
    """The file's bytes with each BGNLIB and BGNSTR date set to FIXED; a garbled record stream
    or one without ENDLIB fails."""
    data = bytearray(data)
    position, ended = 0, False
    while position < len(data):
        if position + HEADER > len(data):
            raise GdsError(f"a record header is cut short at byte {position}")
        length, kind, _ = struct.unpack_from(">HBB", data, position)
        if length < HEADER or length % 2 or position + length > len(data):
            raise GdsError(f"the record at byte {position} has a length of {length}")
        if kind in DATED:
            if length != HEADER + 2 * DATES:
                raise GdsError(f"{DATED[kind]} at byte {position} has {length} bytes, not {HEADER + 2 * DATES}")
            struct.pack_into(">12h", data, position + HEADER, *FIXED)
        position += length
        if kind == END_LIBRARY:
            ended = True
            break
    if not ended:
        raise GdsError("the file has no ENDLIB record")
    return bytes(data)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fixes the dates of a GDS file in place.")
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args(argv)
    try:
        data = fixed_dates(arguments.gds.read_bytes())
    except (OSError, GdsError) as error:
        print(f"gds_dates: {arguments.gds}: {error}", file=sys.stderr)
        return 1
    part = arguments.gds.with_name(arguments.gds.name + ".part")
    part.write_bytes(data)
    os.replace(part, arguments.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
