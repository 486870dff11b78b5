"""The xschem symbols of the hand-over instances against their netlists' .subckt lines."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT / "benches"))
import symbol_check  # noqa: E402
from symbol_check import CheckError  # noqa: E402

INSTANCES = ["bigflip_sky130_n4", "bigflip_sky130_n8", "bigflip_sg13g2_n4", "bigflip_sky130_stack"]


def built(instance, suffix):
    return PROJECT / "build" / instance / f"{instance}{suffix}"


def with_pins_swapped(symbol, folder, first, second):
    """A copy of the symbol with two pin records traded in file order, each still drawn where it was."""
    lines = Path(symbol).read_text().splitlines(keepends=True)
    pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    a, b = pins[first], pins[second]
    lines[a], lines[b] = lines[b], lines[a]
    copy = Path(folder) / Path(symbol).name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text("".join(lines))
    return copy


@pytest.mark.parametrize("instance", INSTANCES)
def test_symbol_pins_follow_the_subcircuit(instance, tmp_path):
    problems = symbol_check.check(built(instance, ".sym"), built(instance, ".spice"), tmp_path)
    assert problems == []


@pytest.mark.parametrize("instance", INSTANCES)
def test_two_pins_swapped_in_order_fail(instance, tmp_path):
    swapped = with_pins_swapped(built(instance, ".sym"), tmp_path / "swapped", 0, 1)
    problems = symbol_check.check(swapped, built(instance, ".spice"), tmp_path / "run")
    assert len(problems) == 2, problems
    assert problems[0].startswith("position 1: ") and problems[1].startswith("position 2: ")


def test_the_testbench_wires_every_pin_to_a_net_of_its_own(tmp_path):
    symbol = built("bigflip_sky130_n8", ".sym")
    testbench = symbol_check.write_testbench(symbol, tmp_path)
    wired = symbol_check.wiring(testbench, symbol)
    _, ports = symbol_check.subckt_ports(built("bigflip_sky130_n8", ".spice"))
    assert sorted(wired) == sorted(ports)
    assert len(set(wired.values())) == len(ports)


def test_a_missing_symbol_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        symbol_check.check(tmp_path / "bigflip_sky130_n4.sym", built("bigflip_sky130_n4", ".spice"), tmp_path)


def test_a_netlist_without_the_instance_line_fails(tmp_path):
    symbol = built("bigflip_sky130_n4", ".sym")
    wired = symbol_check.wiring(symbol_check.write_testbench(symbol, tmp_path), symbol)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("** sch_path: tb.sch\nxl tb_vp tb_vn bigflip_sky130_n4\n.end\n")
    with pytest.raises(CheckError, match="no line of instance x1"):
        symbol_check.hold(garbled, built("bigflip_sky130_n4", ".spice"), wired)


def test_without_xschem_the_check_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty))
    with pytest.raises(CheckError, match="xschem is not on PATH"):
        symbol_check.check(built("bigflip_sky130_n4", ".sym"), built("bigflip_sky130_n4", ".spice"), tmp_path,
                           environment)


def test_the_command_line_passes_an_instance_and_fails_a_missing_one(tmp_path):
    script = str(PROJECT / "benches" / "symbol_check.py")
    good = subprocess.run([sys.executable, script, "--instance", "bigflip_sky130_n4"],
                          capture_output=True, text=True, timeout=60)
    assert good.returncode == 0, good.stderr
    missing = subprocess.run([sys.executable, script, "--instance", "bigflip_sky130_n4",
                              "--symbol", str(tmp_path / "none.sym")], capture_output=True, text=True, timeout=60)
    assert missing.returncode == 2 and "missing" in missing.stderr


def test_xschem_saves_the_symbol_unchanged(tmp_path):
    symbol = tmp_path / "bigflip_sky130_n4.sym"
    shutil.copy(built("bigflip_sky130_n4", ".sym"), symbol)
    saved = tmp_path / "saved.sym"
    result = symbol_check.run_xschem(["--command", f"xschem saveas {saved} symbol", str(symbol)], tmp_path)
    assert result.returncode == 0 and saved.is_file(), result.stderr
    assert saved.read_text() == symbol.read_text()
