"""Builds of the N = 4 instance: byte-identical outputs, and no partial file after a failure."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "target" / "release" / "bigflip"
LEAVES = ROOT / "build" / "cells" / "sky130"
MERGE = ROOT / "cells" / "merge.py"
PYTHON = os.environ.get("PYTHON_EXE", "python3")
INSTANCE = "bigflip_sky130_n4"
SIZING = ["--kit", "sky130", "--case", "tests/cases/piezo_180p.toml", "--stages", "4"]


def run(arguments, **options):
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=300, **options)


def build(out, leaves=LEAVES):
    """netlist, tile and merge into `out`; returns the last failed run, or None."""
    steps = [
        [str(TOOL), "netlist", *SIZING, "--out", str(out)],
        [str(TOOL), "tile", *SIZING, "--out", str(out), "--leaves", str(leaves)],
        [PYTHON, str(MERGE), "--top", str(out / INSTANCE / f"{INSTANCE}_top.gds"), "--leaves", str(leaves),
         "--out", str(out / "gds" / f"{INSTANCE}.gds")],
    ]
    for step in steps:
        result = run(step)
        if result.returncode != 0:
            return result
    return None


def files_in(folder):
    return sorted(p.relative_to(folder) for p in folder.rglob("*") if p.is_file())


def test_two_builds_are_byte_identical(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    assert build(first) is None
    assert build(second) is None
    outputs = [
        Path(INSTANCE) / f"{INSTANCE}.spice",
        Path(INSTANCE) / "signal_nets.txt",
        Path(INSTANCE) / f"{INSTANCE}_top.gds",
        Path(INSTANCE) / f"{INSTANCE}.lef",
        Path("gds") / f"{INSTANCE}.gds",
    ]
    assert files_in(first) == files_in(second) == sorted(outputs)
    for name in outputs:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name


def test_tile_with_a_missing_leaf_writes_nothing(tmp_path):
    leaves = tmp_path / "leaves"
    leaves.mkdir()
    for name in ("bf_mim_unit.gds", "bf_switch.gds"):
        shutil.copy(LEAVES / name, leaves / name)
    out = tmp_path / "out"
    failed = build(out, leaves)
    assert failed is not None and "bf_fbr.gds" in failed.stderr
    assert len(failed.stderr.strip().splitlines()) == 1
    assert files_in(out) == sorted([Path(INSTANCE) / f"{INSTANCE}.spice", Path(INSTANCE) / "signal_nets.txt"])


def test_blocked_output_leaves_no_partial_file(tmp_path):
    out = tmp_path / "out"
    lef = out / INSTANCE / f"{INSTANCE}.lef"
    lef.mkdir(parents=True)
    result = run([str(TOOL), "tile", *SIZING, "--out", str(out), "--leaves", str(LEAVES)])
    assert result.returncode != 0
    assert "cannot write" in result.stderr
    assert lef.is_dir()
    leftovers = [p.name for p in (out / INSTANCE).iterdir() if p.name.endswith(".tmp")]
    assert leftovers == []


def test_merge_with_a_missing_leaf_writes_nothing(tmp_path):
    out = tmp_path / "out"
    assert run([str(TOOL), "tile", *SIZING, "--out", str(out), "--leaves", str(LEAVES)]).returncode == 0
    leaves = tmp_path / "leaves"
    leaves.mkdir()
    shutil.copy(LEAVES / "bf_mim_unit.gds", leaves / "bf_mim_unit.gds")
    merged = out / "gds" / f"{INSTANCE}.gds"
    result = run([PYTHON, str(MERGE), "--top", str(out / INSTANCE / f"{INSTANCE}_top.gds"),
                  "--leaves", str(leaves), "--out", str(merged)])
    assert result.returncode == 1
    assert "bf_switch" in result.stderr or "bf_fbr" in result.stderr
    assert not merged.parent.exists() or list(merged.parent.iterdir()) == []


def test_garbled_top_cell_fails_the_merge(tmp_path):
    top = tmp_path / "garbled.gds"
    top.write_bytes(b"not a GDS file")
    merged = tmp_path / "merged.gds"
    result = run([PYTHON, str(MERGE), "--top", str(top), "--leaves", str(LEAVES), "--out", str(merged)])
    assert result.returncode != 0
    assert not merged.exists()
