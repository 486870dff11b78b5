#!/usr/bin/env python3
"""Forward drop of the bf_fbr diodes at 100 to 500 nA, and the kit's V_REC,max checked against it.

We run benches/fbr/diode_drop.sp on the extracted cell once per process corner, read the drop
of each of the four diodes at each temperature and current, and take the largest drop at the
coldest temperature. V_REC,max must not exceed VDD_HV,min minus that drop minus the kit's
margin, rounded down to 0.1 V.
"""

import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ngspice_run  # noqa: E402
from ngspice_run import ERROR_PATTERN, MODEL_LIB  # noqa: E402

DECK = Path(__file__).resolve().parent / "diode_drop.sp"
DIODE_CARDS = "sky130A/libs.tech/combined/continuous/models_diodes.spice"

PROCESSES = ("tt", "ss", "ff", "sf")
TEMPERATURES = (-40, 27, 85)
CURRENTS = ("100n", "200n", "300n", "400n", "500n")
# three times the 701 points of each sweep in a clean run at tt
ACCEPTED_POINTS = 2103
DIODES = {
    "upper_p": ("VP", "VREC"),
    "upper_n": ("VN", "VREC"),
    "lower_p": ("VSS", "VP"),
    "lower_n": ("VSS", "VN"),
}
MARKERS = {"upper_p": "UPPER_P", "upper_n": "UPPER_N", "lower_p": "LOWER_P", "lower_n": "LOWER_N"}

# A factor of two in current moves the drop by n Vt ln 2, 23 mV at 27 C.
HAND_POINT = (27, "500n")
HAND_BAND_V = 0.010

FIGURE = re.compile(r"^\s*(drop_\w+?_-?\d+_\d+n)\s*=\s*(\S+)\s*$")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class DropError(Exception):
    pass


def figure_name(diode, temperature, current):
    return f"drop_{diode}_{temperature}_{current}"


def expected_figures():
    return [figure_name(d, t, c) for t in TEMPERATURES for d in DIODES for c in CURRENTS]


# extracted cell

def diode_vectors(text):
    """Junction-current vectors of the four diodes, keyed like DIODES."""
    found = {}
    inside = False
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == "bf_fbr":
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        nets = [w for w in words[1:] if "=" not in w]
        if len(nets) < 3 or "diode" not in nets[-1]:
            continue
        anode, cathode, model = nets[0], nets[1], nets[-1]
        role = [name for name, pair in DIODES.items() if pair == (anode, cathode)]
        if len(role) != 1:
            raise DropError(f"diode {words[0]} from {anode} to {cathode} is not one of the bridge's four")
        if role[0] in found:
            raise DropError(f"two diodes from {anode} to {cathode}")
        found[role[0]] = f"@d.x1.{keyword}.d{model.lower()}[id]"
    missing = [name for name in DIODES if name not in found]
    if missing:
        raise DropError(f"no diode for {', '.join(missing)} in the bf_fbr subcircuit")
    return found


def write_deck(folder, process, netlist, vectors, pdk_root):
    lines = DECK.read_text().splitlines()
    header = [
        lines[0],
        f".lib {pdk_root}/{MODEL_LIB} {process}",
        f".include {netlist}",
    ]
    text = "\n".join(header + lines[1:]) + "\n"
    for name, marker in MARKERS.items():
        text = text.replace(marker, vectors[name])
    ngspice_run.prepare(folder)
    (folder / "diode_drop.sp").write_text(text)


# ngspice output

def read_figures(log):
    """The drop figures of one run; an error line, a garbled value or a missing figure fails."""
    figures = {}
    for line in log.splitlines():
        if ERROR_PATTERN.search(line):
            raise DropError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise DropError(f"{name}: {value!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise DropError(f"{name}: {value} is not a forward drop")
        figures[name] = number
    missing = [name for name in expected_figures() if name not in figures]
    if missing:
        raise DropError(f"{len(missing)} figures missing, first {missing[0]}")
    return figures


def run(folder):
    try:
        text, _, _ = ngspice_run.run(folder / "diode_drop.sp", ACCEPTED_POINTS)
    except ngspice_run.NgspiceError as error:
        raise DropError(str(error)) from None
    return read_figures(text)


# checks

def worst(figures_by_process, temperature):
    """The largest drop at one temperature, with the figure and process that gave it."""
    best = None
    for process in sorted(figures_by_process):
        for diode in DIODES:
            for current in CURRENTS:
                name = figure_name(diode, temperature, current)
                value = figures_by_process[process][name]
                if best is None or value > best[0]:
                    best = (value, name, process)
    if best is None:
        raise DropError("no figures to judge")
    return best


def least(figures_by_process, temperature):
    low = None
    for process in sorted(figures_by_process):
        for diode in DIODES:
            for current in CURRENTS:
                value = figures_by_process[process][figure_name(diode, temperature, current)]
                if low is None or value < low:
                    low = value
    if low is None:
        raise DropError("no figures to judge")
    return low


def derived_vrec_max(vdd_hv_min, drop_cold, margin):
    # A tenth of a millivolt of slack keeps 4.5 - 0.8 - 0.2 from rounding down to 3.4.
    return math.floor((vdd_hv_min - drop_cold - margin) * 10 + 1e-4) / 10


def judge(kit, figures_by_process):
    """Lines of the verdict and whether every check holds."""
    supply, limits = kit["supply"], kit["limits"]
    cold, room, hot = TEMPERATURES
    drop_cold, name_cold, process_cold = worst(figures_by_process, cold)
    drop_room_high = worst(figures_by_process, room)[0]
    drop_room_low = least(figures_by_process, room)
    drop_hot_high = worst(figures_by_process, hot)[0]
    drop_hot_low = least(figures_by_process, hot)
    derived = derived_vrec_max(supply["vdd_hv_min"], drop_cold, limits["vrec_margin_v"])

    checks = [
        (limits["vrec_max_v"] <= derived + 1e-9,
         f"V_REC,max {limits['vrec_max_v']} V against {supply['vdd_hv_min']} - {drop_cold:.4f} "
         f"- {limits['vrec_margin_v']} = {derived:.1f} V rounded down "
         f"({name_cold} at {process_cold})"),
        (limits["diode_drop_cold_v"] >= drop_cold,
         f"kit's cold drop {limits['diode_drop_cold_v']} V against the largest {cold} C drop "
         f"{drop_cold:.4f} V"),
        (drop_hot_low <= limits["diode_drop_hot_v"] <= drop_hot_high,
         f"kit's hot drop {limits['diode_drop_hot_v']} V inside the {hot} C range "
         f"{drop_hot_low:.4f} to {drop_hot_high:.4f} V"),
        (drop_room_low <= limits["diode_drop_typ_v"] <= drop_room_high,
         f"kit's typical drop {limits['diode_drop_typ_v']} V inside the {room} C range "
         f"{drop_room_low:.4f} to {drop_room_high:.4f} V"),
    ]
    return checks


# hand estimate

def read_card(pdk_root):
    """js, jsw, n, xti, eg and tref of the ndiode card behind diode_pw2nd_05v5."""
    path = Path(pdk_root) / DIODE_CARDS
    if not path.is_file():
        raise DropError(f"{path} is missing")
    text = path.read_text()
    start = text.find(".subckt  sky130_fd_pr__diode_pw2nd_05v5 ")
    if start < 0:
        start = text.find(".subckt sky130_fd_pr__diode_pw2nd_05v5 ")
    if start < 0:
        raise DropError(f"{path}: no sky130_fd_pr__diode_pw2nd_05v5 subcircuit")
    block = text[start:text.find(".ends", start)]
    card = {}
    for key in ("js", "jsw", "n", "xti", "eg", "tref"):
        match = re.search(rf"^\+\s*{key}\s*=\s*([-+0-9.eE]+)\s*$", block, re.MULTILINE)
        if not match:
            raise DropError(f"{path}: the diode card has no {key}")
        card[key] = float(match.group(1))
    return card


def hand_drop(card, area_um2, perimeter_um, temperature_c, current_a):
    """Shockley drop with the card's saturation current moved from tref to the temperature."""
    t = temperature_c + 273.15
    t0 = card["tref"] + 273.15
    vt = BOLTZMANN * t / CHARGE
    saturation = (card["js"] * area_um2 + card["jsw"] * perimeter_um) \
        * (t / t0) ** (card["xti"] / card["n"]) \
        * math.exp(card["eg"] / (card["n"] * vt) * (t / t0 - 1))
    return card["n"] * vt * math.log(current_a / saturation + 1)


def amps(current):
    return float(current[:-1]) * 1e-9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default="build/extracted/bf_fbr.spice")
    parser.add_argument("--kit", default="kits/sky130.toml")
    parser.add_argument("--out", default="build/diode_drop")
    parser.add_argument("--processes", nargs="+", default=list(PROCESSES))
    args = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise DropError("PDK_ROOT is not set")
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise DropError(f"{args.netlist} is missing")
        kit_path = Path(args.kit)
        if not kit_path.is_file():
            raise DropError(f"{args.kit} is missing")
        try:
            kit = tomllib.loads(kit_path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DropError(f"{args.kit}: {error}") from None
        vectors = diode_vectors(netlist.read_text())

        out = Path(args.out)
        folders = {}
        for process in args.processes:
            folders[process] = out / process
            write_deck(folders[process], process, netlist, vectors, pdk_root)
        with ThreadPoolExecutor(max_workers=len(folders)) as pool:
            results = dict(zip(folders, pool.map(run, folders.values())))

        side = kit["rectifier"]["upper_diode_side_um"]
        if kit["rectifier"]["lower_diode_side_um"] != side:
            raise DropError("the hand estimate assumes upper and lower diodes of one size")
        temperature, current = HAND_POINT
        hand = hand_drop(read_card(pdk_root), side * side, 4 * side, temperature, amps(current))
        simulated = results["tt" if "tt" in results else sorted(results)[0]][
            figure_name("upper_p", temperature, current)]
        checks = judge(kit, results)
    except DropError as error:
        print(f"diode_drop: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"diode_drop: {args.kit}: no key {error}", file=sys.stderr)
        return 1

    print(f"{'process':8} {'diode':8} {'temp':>5}  " + "  ".join(f"{c:>7}" for c in CURRENTS))
    for process in sorted(results):
        for temperature_c in TEMPERATURES:
            for diode in DIODES:
                row = [results[process][figure_name(diode, temperature_c, c)] for c in CURRENTS]
                print(f"{process:8} {diode:8} {temperature_c:5d}  "
                      + "  ".join(f"{v:7.4f}" for v in row))
    checks.append((abs(simulated - hand) <= HAND_BAND_V,
                   f"hand estimate at {temperature} C and {current}A: {hand:.4f} V against "
                   f"{simulated:.4f} V simulated (band {HAND_BAND_V * 1000:.0f} mV)"))
    failed = 0
    for holds, text in checks:
        print(("pass  " if holds else "FAIL  ") + text)
        failed += not holds
    print(f"diode drop: {len(checks)} checks, {failed} failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
