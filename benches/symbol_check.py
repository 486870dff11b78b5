#!/usr/bin/env python3
"""Holds an instance's xschem symbol to the .subckt line of its netlist, pin by pin.

We draw a testbench that places the symbol with a net label of its own on every pin, let xschem
netlist it in batch mode, and read the instance line back. The net at each position of that line
must be the label drawn on the pin named like the .subckt port at the same position, so a symbol
whose pin order differs from the subcircuit's fails even where every pin is drawn in its place.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
RCFILE = REPO / "tests" / "cases" / "symbol" / "xschemrc"
INSTANCE = "x1"
TIMEOUT_S = 60

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$")
PLACED = re.compile(r"^C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$")


class CheckError(Exception):
    """The check could not run, which counts as a failure."""


def attribute(properties, key):
    found = re.search(rf"(?:^|\s){key}=(\S+)", properties)
    return found.group(1) if found else None


def coordinate(text, where):
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"{where}: {text} is not a coordinate") from None


def read_pins(symbol):
    """The symbol's pins in file order, which is xschem's @pinlist order: (name, dir, centre)."""
    symbol = Path(symbol)
    if not symbol.is_file():
        raise CheckError(f"symbol {symbol} is missing")
    pins = []
    for number, line in enumerate(symbol.read_text().splitlines(), 1):
        match = PIN.match(line)
        if not match:
            continue
        where = f"{symbol} line {number}"
        x1, y1, x2, y2 = (coordinate(value, where) for value in match.groups()[:4])
        name = attribute(match.group(5), "name")
        if name is None:
            raise CheckError(f"{where}: a pin without a name")
        pins.append((name, attribute(match.group(5), "dir"), ((x1 + x2) / 2, (y1 + y2) / 2)))
    if not pins:
        raise CheckError(f"symbol {symbol} has no pins")
    return pins


def subckt_ports(spice):
    """The subcircuit's name and ports, from the .subckt line of the netlist."""
    spice = Path(spice)
    if not spice.is_file():
        raise CheckError(f"netlist {spice} is missing")
    for line in spice.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 2:
            return fields[1], fields[2:]
    raise CheckError(f"netlist {spice} has no .subckt line")


def write_testbench(symbol, folder):
    """A testbench placing the symbol as x1, with a label named tb_<pin> on every pin.

    The phase inputs get input pins rather than plain labels, since xschem fails a netlist with
    a net that nothing drives.
    """
    symbol = Path(symbol).resolve()
    pins = read_pins(symbol)
    if len({name.lower() for name, _, _ in pins}) != len(pins):
        raise CheckError(f"symbol {symbol} has two pins of one name")
    lines = [HEADER.rstrip("\n"), f"C {{{symbol}}} 0 0 0 0 {{name={INSTANCE}}}"]
    for number, (name, direction, (x, y)) in enumerate(pins, 1):
        device = "ipin.sym" if direction == "in" else "lab_pin.sym"
        flip = 0 if x < 0 else 1
        lines.append(f"C {{{device}}} {x:.10g} {y:.10g} 0 {flip} {{name=l{number} lab=tb_{name.lower()}}}")
    testbench = Path(folder) / "tb.sch"
    testbench.parent.mkdir(parents=True, exist_ok=True)
    testbench.write_text("\n".join(lines) + "\n")
    return testbench


def wiring(testbench, symbol):
    """{pin name: label} as drawn: the label whose origin lies on the pin of the placed symbol."""
    testbench, symbol = Path(testbench), Path(symbol)
    if not testbench.is_file():
        raise CheckError(f"testbench {testbench} is missing")
    placements, labels = [], {}
    for number, line in enumerate(testbench.read_text().splitlines(), 1):
        match = PLACED.match(line)
        if not match:
            continue
        where = f"{testbench} line {number}"
        reference, x, y, rotation, flip, properties = match.groups()
        at = (coordinate(x, where), coordinate(y, where))
        if Path(reference).name == symbol.name:
            if (rotation, flip) != ("0", "0"):
                raise CheckError(f"{where}: the symbol is rotated or flipped; the check reads plain placements")
            placements.append((attribute(properties, "name"), at))
        elif attribute(properties, "lab") is not None:
            labels.setdefault(at, []).append(attribute(properties, "lab"))
    if [name for name, _ in placements] != [INSTANCE]:
        raise CheckError(f"{testbench} does not place {symbol.name} once, as {INSTANCE}")
    origin = placements[0][1]

    wired = {}
    for name, _, (x, y) in read_pins(symbol):
        found = labels.get((origin[0] + x, origin[1] + y), [])
        if len(found) != 1:
            raise CheckError(f"{testbench}: pin {name} has {len(found)} labels, expected one")
        wired[name] = found[0]
    if len(set(wired.values())) != len(wired):
        raise CheckError(f"{testbench}: two pins share a label")
    return wired


def xschem_environment(folder, environment=None):
    """Our environment with HOME moved into the scratch folder.

    xschem makes ~/.xschem on every start, and with HOME empty, as in CI, it writes /.xschem.
    """
    environment = dict(os.environ if environment is None else environment)
    home = Path(folder) / "home"
    home.mkdir(parents=True, exist_ok=True)
    environment["HOME"] = str(home)
    if shutil.which("xschem", path=environment.get("PATH", "")) is None:
        raise CheckError("xschem is not on PATH")
    return environment


def run_xschem(arguments, folder, environment=None):
    """xschem without X, our rc file and no interactive shell; returns the finished run."""
    if not RCFILE.is_file():
        raise CheckError(f"rc file {RCFILE} is missing")
    environment = xschem_environment(folder, environment)
    command = ["xschem", "-q", "-x", "--no_x", "-r", "--rcfile", str(RCFILE), *arguments]
    try:
        return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"xschem did not run ({error})") from None


def netlist(testbench, folder, environment=None):
    """The SPICE netlist that xschem writes of the testbench."""
    folder = Path(folder)
    out = folder / "netlist"
    out.mkdir(parents=True, exist_ok=True)
    written = out / "tb.spice"
    written.unlink(missing_ok=True)
    result = run_xschem(["-n", "-s", "-o", str(out), "-N", written.name, str(testbench)], folder, environment)
    if result.returncode != 0 or not written.is_file():
        said = " / ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise CheckError(f"xschem failed to netlist {testbench} (exit {result.returncode}): {said}")
    return written


def instance_line(spice, name=INSTANCE):
    """The fields of the instance's line in a netlist, continuation lines joined."""
    spice = Path(spice)
    if not spice.is_file():
        raise CheckError(f"netlist {spice} is missing")
    lines = spice.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                fields += following[1:].split()
            return fields
    raise CheckError(f"netlist {spice} has no line of instance {name}")


def hold(produced, spice, wired):
    """Mismatches between the instance line of the produced netlist and the .subckt line."""
    subckt, ports = subckt_ports(spice)
    fields = instance_line(produced)
    nets, symname = fields[1:-1], fields[-1]
    problems = []
    if symname != subckt:
        problems.append(f"the instance names {symname}, the netlist defines {subckt}")
    if len(nets) != len(ports):
        problems.append(f"the instance has {len(nets)} nets, .subckt {subckt} has {len(ports)} ports")
    for position, (port, net) in enumerate(zip(ports, nets), 1):
        if port not in wired:
            problems.append(f"position {position}: the symbol has no pin {port}")
        elif net != wired[port]:
            drawn = [pin for pin, label in wired.items() if label == net]
            on = f" (drawn on pin {drawn[0]})" if drawn else ""
            problems.append(f"position {position}: .subckt port {port} gets {net}{on}, not {wired[port]}")
    return problems


def check(symbol, spice, folder, environment=None):
    """Mismatches of the symbol against the netlist's .subckt line; empty when they agree."""
    subckt_ports(spice)
    testbench = write_testbench(symbol, folder)
    produced = netlist(testbench, folder, environment)
    return hold(produced, spice, wiring(testbench, symbol))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--instance", required=True, help="for example bigflip_sky130_n4")
    parser.add_argument("--symbol", help="default build/INST/INST.sym")
    parser.add_argument("--spice", help="default build/INST/INST.spice")
    args = parser.parse_args()
    built = REPO / "build" / args.instance
    symbol = Path(args.symbol) if args.symbol else built / f"{args.instance}.sym"
    spice = Path(args.spice) if args.spice else built / f"{args.instance}.spice"

    try:
        with tempfile.TemporaryDirectory(prefix="symbol_check-") as folder:
            problems = check(symbol, spice, folder)
    except CheckError as error:
        print(f"symbol_check: {args.instance}: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"symbol_check: {args.instance}: {problem}")
    if problems:
        return 1
    print(f"symbol_check: {args.instance}: the symbol's pins follow .subckt {args.instance}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
