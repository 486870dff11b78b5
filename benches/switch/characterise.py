#!/usr/bin/env python3
"""Characterise the bf_switch cell from ngspice runs on its extracted netlist.

Each run copies one deck from this folder into build/switch_char/RUN/, puts the corner's model
line, the netlist and the parameters under the deck's title, and runs ngspice there in batch
mode with one thread. We read the `name = value` lines, insist that every figure we expect is a
finite number, work out the hand estimates and print one table. A missing tool or file, an
error from ngspice or a missing or garbled figure ends the run with a non-zero exit.
"""

import argparse
import math
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ngspice_run  # noqa: E402
from ngspice_run import MODEL_LIB  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
KIT_FILE = REPO / "kits" / "sky130.toml"
LIMITS_FILE = REPO / "signoff" / "bigflip_sky130_n4.limits.toml"
DEFAULT_OUT = REPO / "build" / "switch_char"
PORTS = ["A", "B", "PHI", "VDD_HV", "VDD_LV", "VSS"]
EPSILON_0 = 8.854e-12

# stimulus
V_ACROSS = 0.01
CM_STEP = 0.05
TABLE_STEP = 0.25
V_BELOW = 0.45  # low terminal one diode drop under VSS, as in design-review finding R2

# Each band is narrower than a factor of 2, so a figure that is off by 2 in either direction
# cannot land inside it.
RON_BAND = (0.75, 1.33)
ENERGY_BAND = (0.8, 1.55)
METER_BAND = (0.85, 1.15)
GATE_TOLERANCE = 0.01

FIGURE_PATTERN = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

NMOS_CARD = ["binunit", "epsrox", "toxe", "u0", "lu0", "wu0", "pu0", "ua", "lua", "wua", "pua",
             "ub", "lub", "wub", "pub", "uc", "luc", "wuc", "puc", "rdsw", "lrdsw", "wrdsw",
             "prdsw", "prwg", "prwb", "wr", "rsh", "cgso", "cgdo"]
PMOS_CARD = ["binunit", "epsrox", "toxe", "cgso", "cgdo"]
NMOS_POINT = ["nmos_vgs", "nmos_vds", "nmos_vbs", "nmos_vth", "nmos_leff", "nmos_weff",
              "nmos_nrs", "nmos_nrd", "switch_gn", "switch_gp"]
ENERGY_FIGURES = ["e_hv_rise", "e_hv_fall", "e_lv_rise", "e_lv_fall", "q_hv_rise", "q_hv_fall",
                  "i_hv_low", "i_hv_high", "i_lv_low", "i_lv_high"]
LEAK_FIGURES = ["ia_ground", "ib_ground", "ia_below", "ib_below", "ia_high", "ib_high",
                "gn_below", "vb_below"]


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_hv: float
    vdd_lv: float
    temp: float

    def __str__(self):
        return (f"{self.name} ({self.process}, VDD_HV {self.vdd_hv:g} V, "
                f"VDD_LV {self.vdd_lv:g} V, {self.temp:g} C)")


@dataclass(frozen=True)
class Run:
    name: str
    deck: str
    corner: Corner
    split: bool = True


@dataclass
class Result:
    run: Run
    figures: dict
    garbled: dict
    cards: dict
    cpu_s: float
    warnings: list


# kit and corners

def load_setup(kit_file=KIT_FILE, limits_file=LIMITS_FILE):
    for path in (kit_file, limits_file):
        if not path.is_file():
            raise CharacterisationError(f"{path} is missing")
    with open(kit_file, "rb") as handle:
        kit = tomllib.load(handle)
    with open(limits_file, "rb") as handle:
        limits = tomllib.load(handle)

    corners = {}
    for entry in limits["corner"]:
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                        float(entry["params"]["vdd_lv"]), float(entry["temp"]))
    leak_spec = [spec for spec in limits["spec"] if spec["name"] == "leak"]
    if len(leak_spec) != 1:
        raise CharacterisationError(f"{limits_file}: expected one [[spec]] named leak")
    leak_temp = float(leak_spec[0]["at"]["temp"][0])

    # The leakage runs hold every corner at the leak row's temperature, with the corner's own
    # supplies.
    tt, ss_hot, ff_cold, sf_cold = (corners[name] for name in ("tt", "ss_hot", "ff_cold", "sf_cold"))
    if ss_hot.temp != leak_temp:
        raise CharacterisationError(f"{limits_file}: ss_hot is not at the leak temperature")
    tt_hot = Corner("tt_hot", tt.process, tt.vdd_hv, tt.vdd_lv, leak_temp)
    ff_hot = Corner("ff_hot", ff_cold.process, ff_cold.vdd_hv, ff_cold.vdd_lv, leak_temp)
    sf_hot = Corner("sf_hot", sf_cold.process, sf_cold.vdd_hv, sf_cold.vdd_lv, leak_temp)

    runs = [
        Run("ron_tt", "ron.sp", tt),
        Run("ron_ss_hot", "ron.sp", ss_hot),
        Run("ron_ff_cold", "ron.sp", ff_cold),
        Run("ron_sf_cold", "ron.sp", sf_cold),
        Run("energy_tt", "energy.sp", tt),
        Run("energy_ss_hot", "energy.sp", ss_hot),
        Run("energy_ff_cold", "energy.sp", ff_cold, split=False),
        Run("energy_sf_cold", "energy.sp", sf_cold, split=False),
        Run("leak_tt_hot", "leak.sp", tt_hot),
        Run("leak_ss_hot", "leak.sp", ss_hot),
        Run("leak_ff_hot", "leak.sp", ff_hot),
        Run("leak_sf_hot", "leak.sp", sf_hot),
    ]
    return kit, runs


# netlist

def read_subckt(text, name="bf_switch"):
    """Ports and MOS devices (name, drain, gate, source, bulk, model) of one subcircuit."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] in "xm":
            nets = [word for word in words[1:] if "=" not in word]
            model = nets[-1].lower()
            if ("nfet" in model or "pfet" in model) and len(nets) >= 5:
                devices.append((words[0], *nets[:4], model))
    if ports is None:
        raise CharacterisationError(f"no subcircuit {name} in the netlist")
    return ports, devices


def check_netlist(path):
    if not path.is_file():
        raise CharacterisationError(f"netlist {path} is missing")
    ports, devices = read_subckt(path.read_text())
    if [port.upper() for port in ports] != PORTS:
        raise CharacterisationError(
            f"{path}: bf_switch ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    if not devices:
        raise CharacterisationError(f"{path}: bf_switch holds no MOS devices")
    return ports, devices


def switched_nodes(ports, devices):
    """Pull-up and pull-down devices of every internal node driven between VDD_HV and VSS."""
    port_names = {port.lower() for port in ports}
    pull_up, pull_down = {}, {}
    for name, drain, _gate, source, _bulk, model in devices:
        ends = {drain.lower(), source.lower()}
        if "pfet" in model and "vdd_hv" in ends:
            table, rail = pull_up, "vdd_hv"
        elif "nfet" in model and "vss" in ends:
            table, rail = pull_down, "vss"
        else:
            continue
        others = ends - {rail}
        if len(others) != 1 or others <= port_names:
            continue
        table.setdefault(others.pop(), []).append(device_path(name, model))

    if not pull_up:
        raise CharacterisationError("no internal node has a pull-up to VDD_HV")
    nodes = {}
    for node in sorted(pull_up):
        if node not in pull_down:
            raise CharacterisationError(f"node {node} has a pull-up to VDD_HV but no pull-down")
        nodes[node] = (pull_up[node], pull_down[node])
    return nodes


def device_path(name, model):
    return f"m.xdut.{name.lower()}.m{model}"


# decks

def deck_text(run, netlist, pdk_root, kit, meters=(), cm_stop=None):
    switch = kit["switch"]
    limits = kit["limits"]
    corner = run.corner
    params = {"vdd_hv": corner.vdd_hv, "vdd_lv": corner.vdd_lv}
    if run.deck == "ron.sp":
        if cm_stop is None:
            cm_stop = limits["vrec_max_v"]
        params.update(v_across=V_ACROSS, cm_stop=cm_stop, cm_step=CM_STEP,
                      pass_nmos_width=switch["pass_nmos_width_um"],
                      pass_pmos_width=switch["pass_pmos_width_um"],
                      pass_length=switch["length_um"])
    elif run.deck == "energy.sp":
        params.update(v_pass=limits["vrec_max_v"] / 2)
    else:
        params.update(v_high=limits["vrec_max_v"] + limits["diode_drop_hot_v"], v_below=V_BELOW)

    template = (DECKS / run.deck).read_text()
    title, _, body = template.partition("\n")
    header = [
        title,
        f"* run {run.name}: corner {corner.name}, written by characterise.py",
        f".lib {pdk_root}/{MODEL_LIB} {corner.process}",
        f".include {netlist}",
        f".temp {corner.temp:g}",
        ".param " + " ".join(f"{key}={value:g}" for key, value in params.items()),
    ]
    if meters:
        header += [".control", f"set meter_devices = ( {' '.join(meters)} )", ".endc"]
    return "\n".join(header) + "\n" + body


def write_run(run, netlist, out, pdk_root, kit, meters=(), cm_stop=None):
    folder = out / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    ngspice_run.prepare(folder)
    deck = folder / f"{run.name}.sp"
    deck.write_text(deck_text(run, netlist, pdk_root, kit, meters, cm_stop))
    return deck


# ngspice

def run_ngspice(deck):
    """Runs one deck in its own folder; returns its log text, CPU seconds and warnings."""
    try:
        return ngspice_run.run(deck)
    except ngspice_run.NgspiceError as error:
        raise CharacterisationError(str(error)) from None


# figures

def parse_figures(text):
    """Every `name = value` line, as numbers, with the lines that did not read as numbers."""
    figures, garbled = {}, {}
    for line in text.splitlines():
        match = FIGURE_PATTERN.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            garbled[name] = token
            continue
        if not math.isfinite(value):
            garbled[name] = token
        elif name in figures and figures[name] != value:
            garbled[name] = f"{figures[name]!r} and {value!r}"
        else:
            figures[name] = value
    return figures, garbled


def parse_cards(text):
    """Parameter blocks that a deck prints between `begin card X` and `end card X`."""
    cards, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["begin", "card"] and len(words) == 3:
            current = cards.setdefault(words[2], {})
        elif words[:2] == ["end", "card"]:
            current = None
        elif current is not None and len(words) == 2 and words[0] != "model":
            current[words[0]] = words[1]
    return cards


def require(figures, garbled, names, where):
    values = {}
    for name in names:
        if name in garbled:
            raise CharacterisationError(f"{where}: figure {name} is not a number: {garbled[name]}")
        if name not in figures:
            raise CharacterisationError(f"{where}: figure {name} is missing")
        values[name] = figures[name]
    return values


def require_card(cards, card, names, where):
    if card not in cards:
        raise CharacterisationError(f"{where}: model card {card} is missing")
    values = {}
    for name in names:
        token = cards[card].get(name)
        if token is None:
            raise CharacterisationError(f"{where}: card {card} has no {name}")
        try:
            value = float(token)
        except ValueError:
            raise CharacterisationError(f"{where}: card {card}, {name} is not a number: {token}")
        if not math.isfinite(value):
            raise CharacterisationError(f"{where}: card {card}, {name} is not a number: {token}")
        values[name] = value
    return values


def largest(values):
    """Key and value of the entry with the largest magnitude."""
    if not values:
        raise CharacterisationError("nothing to pick the largest from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def check_band(name, ratio, band):
    low, high = band
    if not low <= ratio <= high:
        raise CharacterisationError(f"{name}: ratio {ratio:.3f} is outside {low} to {high}")


# results per deck

def ron_table(figures, garbled, fingers, where):
    """Points of the on-resistance sweep: common mode, switch, NMOS alone, PMOS alone."""
    count = require(figures, garbled, ["points"], where)["points"]
    if count < 1 or count != int(count):
        raise CharacterisationError(f"{where}: points = {count}")
    rows = []
    for k in range(int(count)):
        names = [f"cm_{k}", f"ron_switch_{k}", f"ron_nmos_finger_{k}", f"ron_pmos_finger_{k}"]
        cm, switch, nmos, pmos = require(figures, garbled, names, where).values()
        rows.append((cm, switch, nmos / fingers["nmos"], pmos / fingers["pmos"]))
    if rows[0][0] != 0:
        raise CharacterisationError(f"{where}: the sweep does not start at 0 V")
    return rows


def on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def binned(card, name, leff, weff):
    scale = 1e6 if card["binunit"] == 1 else 1.0
    length, width = leff * scale, weff * scale
    return (card[name] + card["l" + name] / length + card["w" + name] / width
            + card["p" + name] / (length * width))


def ron_hand(point, card, fingers):
    """Square-law channel of the NMOS at 0 V, then with the card's mobility reduction and
    series resistance, for the pass NMOS (all fingers)."""
    leff, weff = point["nmos_leff"], point["nmos_weff"]
    vth, vbs = point["nmos_vth"], point["nmos_vbs"]
    overdrive = point["nmos_vgs"] - vth
    if overdrive <= 0:
        raise CharacterisationError(f"NMOS overdrive {overdrive:.3f} V is not positive")
    cox = card["epsrox"] * EPSILON_0 / card["toxe"]
    u0 = binned(card, "u0", leff, weff)
    channel = leff / (u0 * cox * weff * overdrive)

    field = (overdrive + 2 * vth) / card["toxe"]
    ua, ub, uc = (binned(card, name, leff, weff) for name in ("ua", "ub", "uc"))
    mobility = 1 + (ua + uc * vbs) * field + ub * field ** 2
    rdsw = binned(card, "rdsw", leff, weff)
    series = (rdsw / (1 + card["prwg"] * overdrive) / (weff * 1e6) ** card["wr"]
              + (point["nmos_nrs"] + point["nmos_nrd"]) * card["rsh"])
    count = fingers["nmos"]
    return {"cox": cox, "u0": u0, "k_prime": u0 * cox, "vth": vth, "overdrive": overdrive,
            "leff": leff, "weff": weff, "square": channel / count, "mobility": mobility,
            "series": series / count, "hand": (channel * mobility + series) / count}


def gate_capacitance(kit, nmos_card, pmos_card):
    """Gates switched between VSS and VDD_HV once per cycle: pass devices, drivers and the
    level shifter's cross-coupled PMOS, each Cox W L with drawn sizes plus overlap."""
    switch = kit["switch"]
    length = switch["length_um"] * 1e-6

    def gate(card, width_um, length_m):
        width = width_um * 1e-6
        cox = card["epsrox"] * EPSILON_0 / card["toxe"]
        return cox * width * length_m + (card["cgso"] + card["cgdo"]) * width

    parts = {
        "pass NMOS": switch["pass_nmos_fingers"] * gate(nmos_card, switch["pass_nmos_width_um"], length),
        "pass PMOS": switch["pass_pmos_fingers"] * gate(pmos_card, switch["pass_pmos_width_um"], length),
        "driver NMOS": 2 * gate(nmos_card, switch["drive_nmos_width_um"], length),
        "driver PMOS": 2 * gate(pmos_card, switch["drive_pmos_width_um"], length),
        "shifter PMOS": 2 * gate(pmos_card, switch["shift_pmos_width_um"],
                                 switch["shift_pmos_length_um"] * 1e-6),
    }
    return parts


def energy_split(figures, garbled, nodes, vdd_hv, where):
    """Per cycle, the supply charge that charges the switched nodes and the charge that flows
    from VDD_HV to VSS through a pull-up and pull-down that are on together."""
    devices = [device for up, down in nodes.values() for device in up + down]
    index = {device: k for k, device in enumerate(devices)}
    capacitive = crowbar = metered = 0.0
    for edge in ("rise", "fall"):
        names = [f"q_device_{edge}_{k}" for k in range(len(devices))]
        charge = list(require(figures, garbled, names, where).values())
        for up, down in nodes.values():
            q_up = sum(abs(charge[index[device]]) for device in up)
            q_down = sum(abs(charge[index[device]]) for device in down)
            capacitive += max(q_up - q_down, 0.0)
            crowbar += min(q_up, q_down)
            metered += q_up
    supply = figures["q_hv_rise"] + figures["q_hv_fall"]
    return {"capacitive": capacitive * vdd_hv, "crowbar": crowbar * vdd_hv,
            "metered_over_supply": metered / supply}


# report

def characterise(netlist, out, only=None, jobs=4, cm_stop=None, report=print):
    netlist = netlist.resolve()
    ports, devices = check_netlist(netlist)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacterisationError("PDK_ROOT is not set")
    if not (Path(pdk_root) / MODEL_LIB).is_file():
        raise CharacterisationError(f"model library {Path(pdk_root) / MODEL_LIB} is missing")
    if shutil.which("ngspice") is None:
        raise CharacterisationError("ngspice is not on PATH")
    kit, runs = load_setup()
    nodes = switched_nodes(ports, devices)
    meters = [device for up, down in nodes.values() for device in up + down]

    if only:
        unknown = set(only) - {run.name for run in runs}
        if unknown:
            raise CharacterisationError(f"unknown run {' '.join(sorted(unknown))}")
        wanted = set(only)
        if "energy_tt" in wanted:
            wanted.add("ron_tt")
        runs = [run for run in runs if run.name in wanted]

    decks = [write_run(run, netlist, out, pdk_root, kit,
                       meters if run.deck == "energy.sp" else (), cm_stop) for run in runs]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outputs = list(pool.map(run_ngspice, decks))

    results = {}
    for run, deck, (text, cpu_s, warnings) in zip(runs, decks, outputs):
        figures, garbled = parse_figures(text)
        results[run.name] = Result(run, figures, garbled, parse_cards(text), cpu_s, warnings)
    return summarise(results, kit, nodes, report)


def not_closed(point, vdd_hv, where):
    """A level shifter that fails to flip leaves the gates short of their rails."""
    if abs(point["switch_gn"] - vdd_hv) > GATE_TOLERANCE or abs(point["switch_gp"]) > GATE_TOLERANCE:
        return (f"{where}: the cell is not closed (GN {point['switch_gn']:.3f} V, "
                f"GP {point['switch_gp']:.3f} V)")
    return None


def summarise(results, kit, nodes, report):
    switch = kit["switch"]
    fingers = {"nmos": switch["pass_nmos_fingers"], "pmos": switch["pass_pmos_fingers"]}
    summary = {"runs": {}, "checks": []}
    failures = []

    for name, result in results.items():
        summary["runs"][name] = {"cpu_s": result.cpu_s, "warnings": result.warnings,
                                 "corner": result.run.corner}

    # on-resistance
    for name, result in results.items():
        if result.run.deck != "ron.sp":
            continue
        figures, garbled = result.figures, result.garbled
        rows = ron_table(figures, garbled, fingers, name)
        worst_point, worst = largest({row[0]: row[1] for row in rows})
        summary["runs"][name].update(rows=rows, ron_max=worst, ron_max_cm=worst_point,
                                     ron_nmos_0=rows[0][2])
        report(f"\n{name}: R_on against common-mode voltage, corner {result.run.corner}")
        report(f"{'V_cm (V)':>9} {'switch (ohm)':>13} {'NMOS alone':>12} {'PMOS alone':>12}")
        for cm, ron, nmos, pmos in rows:
            if on_grid(cm, TABLE_STEP):
                report(f"{cm:9.2f} {ron:13.1f} {nmos:12.4g} {pmos:12.4g}")
        report(f"ron_max = {worst:.1f} ohm at {worst_point:.2f} V; "
               f"NMOS alone at 0 V = {rows[0][2]:.1f} ohm")

        point = require(figures, garbled, ["switch_gn", "switch_gp"], name)
        problem = not_closed(point, result.run.corner.vdd_hv, name)
        if problem:
            failures.append(problem)

    if "ron_tt" in results:
        result = results["ron_tt"]
        figures, garbled = result.figures, result.garbled
        point = require(figures, garbled, NMOS_POINT, "ron_tt")
        card = require_card(result.cards, "nmos", NMOS_CARD, "ron_tt")
        hand = ron_hand(point, card, fingers)
        simulated = summary["runs"]["ron_tt"]["rows"][0][1]
        ratio = simulated / hand["hand"]
        summary["ron_hand"] = dict(hand, simulated=simulated, ratio=ratio,
                                   ratio_square=simulated / hand["square"])
        report("\nR_on at 0 V, tt, against the hand estimate (pass NMOS, all fingers)")
        report(f"Vth = {hand['vth']:.4f} V (op of the lone finger), Vgs - Vth = "
               f"{hand['overdrive']:.3f} V, Leff = {hand['leff'] * 1e6:.4f} um, "
               f"Weff = {hand['weff'] * 1e6:.4f} um")
        report(f"Cox = {hand['cox'] * 1e3:.4f} fF/um2, u0 = {hand['u0'] * 1e4:.1f} cm2/Vs, "
               f"k' = {hand['k_prime'] * 1e6:.1f} uA/V2")
        report(f"square law {hand['square']:.1f} ohm (simulated / hand "
               f"{simulated / hand['square']:.3f}); mobility reduction x{hand['mobility']:.3f}; "
               f"series {hand['series']:.1f} ohm; hand {hand['hand']:.1f} ohm; "
               f"simulated {simulated:.1f} ohm; ratio {ratio:.3f}")
        try:
            check_band("R_on hand comparison", ratio, RON_BAND)
        except CharacterisationError as error:
            failures.append(str(error))

    # gate-drive energy
    for name, result in results.items():
        if result.run.deck != "energy.sp":
            continue
        figures, garbled = result.figures, result.garbled
        energy = require(figures, garbled, ENERGY_FIGURES, name)
        summary["runs"][name].update(energy=energy)
        report(f"\n{name}: supply energy per PHI edge, corner {result.run.corner}")
        report(f"{'edge':>6} {'VDD_HV (pJ)':>12} {'VDD_LV (fJ)':>12}")
        for edge in ("rise", "fall"):
            report(f"{edge:>6} {energy[f'e_hv_{edge}'] * 1e12:12.3f} "
                   f"{energy[f'e_lv_{edge}'] * 1e15:12.2f}")
        report(f"quiescent: VDD_HV {energy['i_hv_low'] * 1e12:.1f} pA with PHI low, "
               f"{energy['i_hv_high'] * 1e12:.1f} pA high; VDD_LV "
               f"{energy['i_lv_low'] * 1e12:.2f} pA low, {energy['i_lv_high'] * 1e12:.2f} pA high")

        # At the cold corners the metered drain currents account for only 81 to 87 % of the
        # VDD_HV charge, so we give those runs' supply energy without the split.
        if not result.run.split:
            continue
        split = energy_split(figures, garbled, nodes, result.run.corner.vdd_hv, name)
        summary["runs"][name].update(split=split)
        report(f"per cycle from VDD_HV: node charging {split['capacitive'] * 1e12:.3f} pJ, "
               f"crowbar {split['crowbar'] * 1e12:.3f} pJ; metered / supply charge "
               f"{split['metered_over_supply']:.3f}")
        try:
            check_band(f"{name} charge metering", split["metered_over_supply"], METER_BAND)
        except CharacterisationError as error:
            failures.append(str(error))

    if "energy_tt" in results and "ron_tt" in results:
        ron = results["ron_tt"]
        nmos_card = require_card(ron.cards, "nmos", NMOS_CARD, "ron_tt")
        pmos_card = require_card(ron.cards, "pmos", PMOS_CARD, "ron_tt")
        parts = gate_capacitance(kit, nmos_card, pmos_card)
        total = sum(parts.values())
        vdd_hv = results["energy_tt"].run.corner.vdd_hv
        hand = total * vdd_hv ** 2
        run = summary["runs"]["energy_tt"]
        simulated = run["energy"]["e_hv_rise"] + run["energy"]["e_hv_fall"]
        capacitive = run["split"]["capacitive"]
        summary["energy_hand"] = {"parts": parts, "c_gate": total, "hand": hand,
                                  "simulated": simulated, "capacitive": capacitive,
                                  "ratio_total": simulated / hand,
                                  "ratio_capacitive": capacitive / hand}
        report("\nEnergy per cycle from VDD_HV, tt, against C_gate VDD_HV^2")
        report(", ".join(f"{part} {value * 1e15:.2f} fF" for part, value in parts.items()))
        report(f"C_gate = {total * 1e15:.2f} fF, hand {hand * 1e12:.3f} pJ; simulated "
               f"{simulated * 1e12:.3f} pJ (ratio {simulated / hand:.3f}), of which node "
               f"charging {capacitive * 1e12:.3f} pJ (ratio {capacitive / hand:.3f})")
        try:
            check_band("energy hand comparison", capacitive / hand, ENERGY_BAND)
        except CharacterisationError as error:
            failures.append(str(error))

    # off-leakage
    leak = {}
    for name, result in results.items():
        if result.run.deck != "leak.sp":
            continue
        figures, garbled = result.figures, result.garbled
        leak[name] = require(figures, garbled, LEAK_FIGURES, name)
        summary["runs"][name]["leak"] = leak[name]
        if abs(leak[name]["gn_below"]) > 0.01 or abs(leak[name]["vb_below"] + V_BELOW) > 1e-6:
            failures.append(f"{name}: the cell is not open with B at -{V_BELOW} V")
    if leak:
        report("\nOff-state currents into A and B (A at V_REC,max + V_D)")
        report(f"{'run':>12} {'B at VSS: A':>12} {'B':>10} {'B below: A':>12} {'B':>10} "
               f"{'B high: A':>11} {'B':>10}")
        for name, values in leak.items():
            report(f"{name:>12} {values['ia_ground'] * 1e9:10.3f}nA "
                   f"{values['ib_ground'] * 1e9:8.3f}nA {values['ia_below'] * 1e6:10.3f}uA "
                   f"{values['ib_below'] * 1e6:8.3f}uA {values['ia_high'] * 1e12:9.2f}pA "
                   f"{values['ib_high'] * 1e12:8.2f}pA")
        for figure in ("ia_ground", "ia_below"):
            worst_run, worst = largest({name: values[figure] for name, values in leak.items()})
            summary[f"worst_{figure}"] = (worst_run, worst)
            report(f"largest {figure} = {worst:.4g} A in {worst_run}")

    report("\nmetered nodes: " + ", ".join(
        f"{node} (up {len(up)}, down {len(down)})" for node, (up, down) in nodes.items()))
    report("\nngspice runs")
    for name, run in summary["runs"].items():
        report(f"{name:>14}: {run['cpu_s']:.1f} s CPU, {len(run['warnings'])} warning lines")
        for warning in run["warnings"]:
            report(f"{'':>16}{warning}")

    if failures:
        raise CharacterisationError("; ".join(failures))
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise bf_switch with ngspice.")
    parser.add_argument("netlist", type=Path, help="extracted netlist of bf_switch")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="folder of the run folders")
    parser.add_argument("--only", nargs="+", metavar="RUN", help="run only these")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side")
    parser.add_argument("--cm-stop", type=float, help="last common-mode point of the R_on runs")
    arguments = parser.parse_args(argv)
    try:
        characterise(arguments.netlist, arguments.out.resolve(), arguments.only, arguments.jobs,
                     arguments.cm_stop)
    except CharacterisationError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
