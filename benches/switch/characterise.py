#!/usr/bin/env python3
"""Characterise the bf_switch cell from ngspice runs on its extracted netlist.

Each run copies one deck from this folder into a run folder (build/switch_char/RUN/ for SKY130,
build/switch_char/sg13g2/RUN/ for SG13G2), puts the corner's model lines, the netlist and the
parameters under the deck's title, and runs ngspice there in batch mode with one thread. We read
the `name = value` lines, insist that every figure we expect is a finite number, work out the
hand estimates and print one table. A missing tool or file, an error from ngspice or a missing
or garbled figure ends the run with a non-zero exit.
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
from ngspice_run import MODEL_LIB, SG13G2_MODELS  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent
KIT_FILE = REPO / "kits" / "sky130.toml"
LIMITS_FILE = REPO / "signoff" / "bigflip_sky130_n4.limits.toml"
DEFAULT_OUT = REPO / "build" / "switch_char"
PORTS = ["A", "B", "PHI", "VDD_HV", "VDD_LV", "VSS"]
EPSILON_0 = 8.854e-12
EPSILON_SI = 11.7 * EPSILON_0
BOLTZMANN_OVER_Q = 8.617e-5
N_INTRINSIC = 1.0e16  # per m3 at 300 K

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
LONE_BAND = (0.75, 1.33)
SHIFT_BAND = (0.8, 1.55)
GATE_TOLERANCE = 0.01

# The level shifter's outputs must settle within a tenth of the 0.2 us non-overlap gap.
DELAY_LIMIT = 20e-9

# three times each deck's longest analysis at every corner of both kits' extracted bf_switch
ACCEPTED_POINTS = {"ron.sp": 213, "ron_sg13g2.sp": 171, "energy.sp": 82554, "leak.sp": 3, "leak_sg13g2.sp": 3,
                   "shift.sp": 33060, "shift_sg13g2.sp": 33060}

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
PSP_NMOS_CARD = ["vgs", "vds", "vsb", "vth", "vgt", "weff", "leff", "lp_tox", "lp_epsrox",
                 "lp_neff", "lp_mue", "lp_themu", "lp_feta", "lp_rs", "lp_rsg", "lp_cgov",
                 "lp_cgovd", "uo"]
PSP_PMOS_CARD = ["lp_tox", "lp_epsrox", "lp_cgov", "lp_cgovd"]
LONE_FIGURES = ["i_nmos_finger", "i_pmos_finger"]
SHIFT_DELAYS = ["delay_gn_rise", "delay_gp_fall", "delay_gn_fall", "delay_gp_rise"]
SHIFT_STAGES = ["delay_qb_fall", "delay_q_rise", "delay_q_fall", "delay_qb_rise", "i_shift_pmos"]
SHIFT_CONTEST = ["i_shift_nmos"]
SHIFT_LEVELS = ["gn_closed", "gp_closed", "q_closed", "qb_closed",
                "gn_open", "gp_open", "q_open", "qb_open"]


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    """What differs between the kits: files, models, decks and the leakage bias."""
    name: str
    kit_file: Path
    limits_file: Path
    out: Path
    ron_deck: str
    leak_deck: str
    device_letter: str
    drain_current: str
    nmos_mark: str
    pmos_mark: str
    leak_drop: str
    below: str
    ron_to_drop: str
    shift_deck: str
    cold_split: bool
    shift_contest: bool

    def models(self, pdk_root, corner):
        if self.name == "sky130":
            return [f".lib {pdk_root}/{MODEL_LIB} {corner.process}"]
        return ngspice_run.sg13g2_models(pdk_root, corner.process, corner.res, corner.cap)

    def spiceinit(self, pdk_root):
        if self.name == "sky130":
            return ngspice_run.SPICEINIT
        return ngspice_run.sg13g2_spiceinit(pdk_root)

    def model_file(self, pdk_root):
        if self.name == "sky130":
            return Path(pdk_root) / MODEL_LIB
        return Path(pdk_root) / SG13G2_MODELS / "cornerMOShv.lib"

    def device_path(self, name, model):
        letter = self.device_letter
        return f"{letter}.xdut.{name.lower()}.{letter}{model}"


# SKY130 keeps the bias of its note: the hot diode drop on A and 0.45 V under VSS on B, as in
# design-review finding R2. SG13G2 puts the cold drop on A, the worst plate voltage of the
# architecture, and its own hot drop under VSS.
KITS = {
    "sky130": Kit(name="sky130", kit_file=KIT_FILE, limits_file=LIMITS_FILE, out=DEFAULT_OUT,
                  ron_deck="ron.sp", leak_deck="leak.sp", device_letter="m",
                  drain_current="id", nmos_mark="nfet", pmos_mark="pfet",
                  leak_drop="diode_drop_hot_v", below="", ron_to_drop="", shift_deck="shift.sp",
                  cold_split=False, shift_contest=True),
    "sg13g2": Kit(name="sg13g2", kit_file=REPO / "kits" / "sg13g2.toml",
                  limits_file=REPO / "signoff" / "bigflip_sg13g2_n4.limits.toml",
                  out=DEFAULT_OUT / "sg13g2", ron_deck="ron_sg13g2.sp",
                  leak_deck="leak_sg13g2.sp", device_letter="n", drain_current="ids",
                  nmos_mark="nmos", pmos_mark="pmos", leak_drop="diode_drop_cold_v",
                  below="diode_drop_hot_v",
                  ron_to_drop="diode_drop_cold_v", shift_deck="shift_sg13g2.sp",
                  cold_split=True, shift_contest=False),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_hv: float
    vdd_lv: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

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

def load_setup(kit_file=KIT_FILE, limits_file=LIMITS_FILE, shift_deck="", ron_deck="ron.sp",
               leak_deck="leak.sp", cold_split=False):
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
                                        float(entry["params"]["vdd_lv"]), float(entry["temp"]),
                                        entry.get("res", "typ"), entry.get("cap", "typ"))
    leak_spec = [spec for spec in limits["spec"] if spec["name"] == "leak"]
    if len(leak_spec) != 1:
        raise CharacterisationError(f"{limits_file}: expected one [[spec]] named leak")
    leak_temp = float(leak_spec[0]["at"]["temp"][0])

    # The leakage runs hold every corner at the leak row's temperature, with the corner's own
    # supplies.
    tt, ss_hot, ff_cold, sf_cold = (corners[name] for name in ("tt", "ss_hot", "ff_cold", "sf_cold"))
    if ss_hot.temp != leak_temp:
        raise CharacterisationError(f"{limits_file}: ss_hot is not at the leak temperature")
    tt_hot = Corner("tt_hot", tt.process, tt.vdd_hv, tt.vdd_lv, leak_temp, tt.res, tt.cap)
    ff_hot = Corner("ff_hot", ff_cold.process, ff_cold.vdd_hv, ff_cold.vdd_lv, leak_temp,
                    ff_cold.res, ff_cold.cap)
    sf_hot = Corner("sf_hot", sf_cold.process, sf_cold.vdd_hv, sf_cold.vdd_lv, leak_temp,
                    sf_cold.res, sf_cold.cap)

    runs = [
        Run("ron_tt", ron_deck, tt),
        Run("ron_ss_hot", ron_deck, ss_hot),
        Run("ron_ff_cold", ron_deck, ff_cold),
        Run("ron_sf_cold", ron_deck, sf_cold),
        Run("energy_tt", "energy.sp", tt),
        Run("energy_ss_hot", "energy.sp", ss_hot),
        Run("energy_ff_cold", "energy.sp", ff_cold, split=cold_split),
        Run("energy_sf_cold", "energy.sp", sf_cold, split=cold_split),
        Run("leak_tt_hot", leak_deck, tt_hot),
        Run("leak_ss_hot", leak_deck, ss_hot),
        Run("leak_ff_hot", leak_deck, ff_hot),
        Run("leak_sf_hot", leak_deck, sf_hot),
    ]
    if shift_deck:
        runs += [Run(f"shift_{corner.name}", shift_deck, corner)
                 for corner in (tt, ss_hot, ff_cold, sf_cold)]
    return kit, runs


# netlist

def read_subckt(text, name="bf_switch", marks=("nfet", "pfet")):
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
            if any(mark in model for mark in marks) and len(nets) >= 5:
                devices.append((words[0], *nets[:4], model))
    if ports is None:
        raise CharacterisationError(f"no subcircuit {name} in the netlist")
    return ports, devices


def check_netlist(path, chip=KITS["sky130"]):
    if not path.is_file():
        raise CharacterisationError(f"netlist {path} is missing")
    ports, devices = read_subckt(path.read_text(), marks=(chip.nmos_mark, chip.pmos_mark))
    if [port.upper() for port in ports] != PORTS:
        raise CharacterisationError(
            f"{path}: bf_switch ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    if not devices:
        raise CharacterisationError(f"{path}: bf_switch holds no MOS devices")
    return ports, devices


def switched_nodes(ports, devices, chip=KITS["sky130"]):
    """Pull-up and pull-down devices of every internal node driven between VDD_HV and VSS."""
    port_names = {port.lower() for port in ports}
    pull_up, pull_down = {}, {}
    for name, drain, _gate, source, _bulk, model in devices:
        ends = {drain.lower(), source.lower()}
        if chip.pmos_mark in model and "vdd_hv" in ends:
            table, rail = pull_up, "vdd_hv"
        elif chip.nmos_mark in model and "vss" in ends:
            table, rail = pull_down, "vss"
        else:
            continue
        others = ends - {rail}
        if len(others) != 1 or others <= port_names:
            continue
        table.setdefault(others.pop(), []).append(chip.device_path(name, model))

    if not pull_up:
        raise CharacterisationError("no internal node has a pull-up to VDD_HV")
    nodes = {}
    for node in sorted(pull_up):
        if node not in pull_down:
            raise CharacterisationError(f"node {node} has a pull-up to VDD_HV but no pull-down")
        nodes[node] = (pull_up[node], pull_down[node])
    return nodes


# decks

def netlist_metres(kit):
    """Metres per plain size in a netlist of the kit: SKY130 writes micrometres, SG13G2 metres."""
    unit = kit["devices"]["netlist_length_unit"]
    if unit not in ("um", "m"):
        raise CharacterisationError(f"netlist_length_unit is {unit!r}, expected um or m")
    return 1e-6 if unit == "um" else 1.0


def ron_stop(limits, chip):
    """Last common-mode point of the R_on sweep: V_REC,max, or on SG13G2 V_REC,max + V_D."""
    return limits["vrec_max_v"] + (limits[chip.ron_to_drop] if chip.ron_to_drop else 0.0)


def leak_bias(limits, chip):
    """A at the top-plate voltage and B the distance under VSS, for the leakage runs."""
    below = limits[chip.below] if chip.below else V_BELOW
    return limits["vrec_max_v"] + limits[chip.leak_drop], below


def deck_text(run, netlist, pdk_root, kit, meters=(), cm_stop=None, chip=KITS["sky130"]):
    switch = kit["switch"]
    limits = kit["limits"]
    corner = run.corner
    params = {"vdd_hv": corner.vdd_hv, "vdd_lv": corner.vdd_lv}
    scale = 1e-6 / netlist_metres(kit)
    if run.deck == chip.ron_deck:
        if cm_stop is None:
            cm_stop = ron_stop(limits, chip)
        params.update(v_across=V_ACROSS, cm_stop=cm_stop, cm_step=CM_STEP,
                      pass_nmos_width=switch["pass_nmos_width_um"] * scale,
                      pass_pmos_width=switch["pass_pmos_width_um"] * scale,
                      pass_length=switch["length_um"] * scale)
    elif run.deck == "energy.sp":
        params.update(v_pass=limits["vrec_max_v"] / 2)
    elif run.deck == chip.shift_deck:
        params.update(v_pass=limits["vrec_max_v"] / 2,
                      shift_pmos_width=switch["shift_pmos_width_um"] * scale,
                      shift_pmos_length=switch["shift_pmos_length_um"] * scale,
                      shift_nmos_width=switch["shift_nmos_width_um"] * scale,
                      shift_nmos_length=switch["length_um"] * scale)
    else:
        v_high, v_below = leak_bias(limits, chip)
        params.update(v_high=v_high, v_below=v_below)
        if run.deck != "leak.sp":
            params.update(pass_nmos_width=switch["pass_nmos_width_um"] * scale,
                          pass_pmos_width=switch["pass_pmos_width_um"] * scale,
                          pass_length=switch["length_um"] * scale)

    template = (DECKS / run.deck).read_text()
    title, _, body = template.partition("\n")
    header = [
        title,
        f"* run {run.name}: corner {corner.name}, written by characterise.py",
        *chip.models(pdk_root, corner),
        f".include {netlist}",
        f".temp {corner.temp:g}",
        ".param " + " ".join(f"{key}={value:g}" for key, value in params.items()),
    ]
    if meters:
        header += [".control", f"set meter_devices = ( {' '.join(meters)} )",
                   f"set meter_current = {chip.drain_current}", ".endc"]
    return "\n".join(header) + "\n" + body


def write_run(run, netlist, out, pdk_root, kit, meters=(), cm_stop=None, chip=KITS["sky130"]):
    folder = out / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    ngspice_run.prepare(folder, chip.spiceinit(pdk_root))
    deck = folder / f"{run.name}.sp"
    deck.write_text(deck_text(run, netlist, pdk_root, kit, meters, cm_stop, chip))
    return deck


# ngspice

def run_ngspice(deck, points):
    """Runs one deck in its own folder, bounded to `points` per analysis; returns its log text,
    CPU seconds and warnings."""
    try:
        return ngspice_run.run(deck, points)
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


def ron_hand_psp(card, fingers, temp):
    """The same estimate for the PSP model of SG13G2: square law with the card's uo and oxide,
    then the model's own mobility reduction, 1 + (mue E_eff)^themu with E_eff in MV/cm, and its
    series resistance, rs on each side, reduced by 1 + rsg (Vgs - Vth)."""
    leff, weff, vth, overdrive = card["leff"], card["weff"], card["vth"], card["vgt"]
    if overdrive <= 0:
        raise CharacterisationError(f"NMOS overdrive {overdrive:.3f} V is not positive")
    cox = card["lp_epsrox"] * EPSILON_0 / card["lp_tox"]
    u0 = card["uo"]
    channel = leff / (u0 * cox * weff * overdrive)

    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    fermi = thermal * math.log(card["lp_neff"] / N_INTRINSIC)
    gamma = math.sqrt(2 * 1.602e-19 * EPSILON_SI * card["lp_neff"]) / cox
    depletion = gamma * math.sqrt(2 * fermi)
    field = 1e-8 * cox / EPSILON_SI * (depletion + 0.5 * card["lp_feta"] * overdrive)
    mobility = 1 + (card["lp_mue"] * field) ** card["lp_themu"]
    series = 2 * card["lp_rs"] / (1 + card["lp_rsg"] * overdrive)
    count = fingers["nmos"]
    return {"cox": cox, "u0": u0, "k_prime": u0 * cox, "vth": vth, "overdrive": overdrive,
            "leff": leff, "weff": weff, "square": channel / count, "mobility": mobility,
            "field": field, "depletion": depletion, "series": series / count,
            "hand": (channel * mobility + series) / count}


def gate_terms(card, chip, width):
    """Oxide capacitance per area and overlap capacitance per width of one device type.
    The PSP card gives the overlap of the lone finger of the R_on run, drawn width wide."""
    if chip.name == "sky130":
        return card["epsrox"] * EPSILON_0 / card["toxe"], card["cgso"] + card["cgdo"]
    return (card["lp_epsrox"] * EPSILON_0 / card["lp_tox"],
            (card["lp_cgov"] + card["lp_cgovd"]) / width)


def gate_capacitance(kit, nmos_card, pmos_card, chip=KITS["sky130"]):
    """Gates switched between VSS and VDD_HV once per cycle: pass devices, drivers and the
    level shifter's cross-coupled PMOS, each Cox W L with drawn sizes plus overlap."""
    switch = kit["switch"]
    length = switch["length_um"] * 1e-6
    terms = {"nmos": gate_terms(nmos_card, chip, switch["pass_nmos_width_um"] * 1e-6),
             "pmos": gate_terms(pmos_card, chip, switch["pass_pmos_width_um"] * 1e-6)}

    def gate(kind, width_um, length_m):
        width = width_um * 1e-6
        cox, overlap = terms[kind]
        return cox * width * length_m + overlap * width

    parts = {
        "pass NMOS": switch["pass_nmos_fingers"] * gate("nmos", switch["pass_nmos_width_um"], length),
        "pass PMOS": switch["pass_pmos_fingers"] * gate("pmos", switch["pass_pmos_width_um"], length),
        "driver NMOS": 2 * gate("nmos", switch["drive_nmos_width_um"], length),
        "driver PMOS": 2 * gate("pmos", switch["drive_pmos_width_um"], length),
        "shifter PMOS": 2 * gate("pmos", switch["shift_pmos_width_um"],
                                 switch["shift_pmos_length_um"] * 1e-6),
    }
    return parts


def spice_number(token):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?",
                         token.lower())
    if not match:
        raise CharacterisationError(f"{token} is not a SPICE number")
    scale = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}[match.group(2)]
    return float(match.group(1)) * scale


def node_capacitance(text, node, terms, chip, unit=1.0, name="bf_switch"):
    """Wiring capacitance on one node of the cell, and the drawn gate capacitance (Cox W L plus
    overlap) of every MOS device whose gate is that node. unit scales plain device sizes."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    wiring = gates = 0.0
    found = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = found = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] == "c" and len(words) >= 4:
            ends = {words[1].lower(), words[2].lower()}
            if node in ends and len(ends) == 2:
                wiring += spice_number(words[3])
        elif inside and keyword[0] in "xm":
            nets = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) < 5 or nets[1].lower() != node:
                continue
            model = nets[-1].lower()
            if chip.pmos_mark in model:
                kind = "pmos"
            elif chip.nmos_mark in model:
                kind = "nmos"
            else:
                continue
            if "w" not in sizes or "l" not in sizes:
                raise CharacterisationError(f"{words[0]} has no w or l")
            width, length = (spice_number(sizes[key]) * (1.0 if sizes[key][-1].isalpha() else unit)
                             for key in ("w", "l"))
            count = spice_number(sizes.get("m", "1"))
            cox, overlap = terms[kind]
            gates += count * (cox * width * length + overlap * width)
    if not found:
        raise CharacterisationError(f"no subcircuit {name} in the netlist")
    return wiring, gates


def stage_hand(capacitance, vdd_hv, current):
    """Time for a pull-up of fixed current to charge a node from VSS to half VDD_HV."""
    if not current > 0:
        raise CharacterisationError(f"the lone pull-up carries {current:.3g} A")
    return capacitance * vdd_hv / 2 / current


def lone_estimate(values, fingers, where):
    """Current into A of every pass finger alone, off and biased as in the open cell."""
    estimate = (fingers["nmos"] * values["i_nmos_finger"]
                + fingers["pmos"] * values["i_pmos_finger"])
    if not estimate > 0:
        raise CharacterisationError(f"{where}: the lone fingers draw {estimate:.3g} A into A, "
                                    "nothing to compare the cell with")
    return estimate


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

def characterise(netlist, out, only=None, jobs=4, cm_stop=None, report=print, chip="sky130"):
    chip = KITS[chip]
    netlist = netlist.resolve()
    ports, devices = check_netlist(netlist, chip)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacterisationError("PDK_ROOT is not set")
    if not chip.model_file(pdk_root).is_file():
        raise CharacterisationError(f"model library {chip.model_file(pdk_root)} is missing")
    if shutil.which("ngspice") is None:
        raise CharacterisationError("ngspice is not on PATH")
    try:
        chip.spiceinit(pdk_root)
    except ngspice_run.NgspiceError as error:
        raise CharacterisationError(str(error)) from None
    kit, runs = load_setup(chip.kit_file, chip.limits_file, chip.shift_deck, chip.ron_deck,
                           chip.leak_deck, chip.cold_split)
    nodes = switched_nodes(ports, devices, chip)
    meters = [device for up, down in nodes.values() for device in up + down]

    if only:
        unknown = set(only) - {run.name for run in runs}
        if unknown:
            raise CharacterisationError(f"unknown run {' '.join(sorted(unknown))}")
        wanted = set(only)
        if "energy_tt" in wanted or "shift_tt" in wanted:
            wanted.add("ron_tt")
        runs = [run for run in runs if run.name in wanted]

    decks = [write_run(run, netlist, out, pdk_root, kit,
                       meters if run.deck == "energy.sp" else (), cm_stop, chip) for run in runs]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outputs = list(pool.map(run_ngspice, decks, [ACCEPTED_POINTS[run.deck] for run in runs]))

    results = {}
    for run, deck, (text, cpu_s, warnings) in zip(runs, decks, outputs):
        figures, garbled = parse_figures(text)
        results[run.name] = Result(run, figures, garbled, parse_cards(text), cpu_s, warnings)
    return summarise(results, kit, nodes, report, chip, netlist.read_text())


def not_closed(point, vdd_hv, where):
    """A level shifter that fails to flip leaves the gates short of their rails."""
    if abs(point["switch_gn"] - vdd_hv) > GATE_TOLERANCE or abs(point["switch_gp"]) > GATE_TOLERANCE:
        return (f"{where}: the cell is not closed (GN {point['switch_gn']:.3f} V, "
                f"GP {point['switch_gp']:.3f} V)")
    return None


def shift_problems(values, vdd_hv, where):
    """Every output of the level shifter and drivers that misses its rail, and every delay from
    PHI that is not positive or exceeds DELAY_LIMIT."""
    rails = {"gn_closed": vdd_hv, "gp_closed": 0.0, "q_closed": vdd_hv, "qb_closed": 0.0,
             "gn_open": 0.0, "gp_open": vdd_hv, "q_open": 0.0, "qb_open": vdd_hv}
    problems = []
    for name, rail in rails.items():
        if abs(values[name] - rail) > GATE_TOLERANCE:
            problems.append(f"{where}: {name} is {values[name]:.3f} V, not at its rail "
                            f"{rail:g} V")
    for name in SHIFT_DELAYS:
        if not 0 < values[name] <= DELAY_LIMIT:
            problems.append(f"{where}: {name} is {values[name] * 1e9:.2f} ns, outside 0 to "
                            f"{DELAY_LIMIT * 1e9:g} ns")
    return problems


def summarise(results, kit, nodes, report, chip=KITS["sky130"], netlist_text=""):
    switch = kit["switch"]
    fingers = {"nmos": switch["pass_nmos_fingers"], "pmos": switch["pass_pmos_fingers"]}
    summary = {"runs": {}, "checks": []}
    failures = []

    for name, result in results.items():
        summary["runs"][name] = {"cpu_s": result.cpu_s, "warnings": result.warnings,
                                 "corner": result.run.corner}

    # on-resistance
    vrec_max = kit["limits"]["vrec_max_v"]
    for name, result in results.items():
        if result.run.deck != chip.ron_deck:
            continue
        figures, garbled = result.figures, result.garbled
        rows = ron_table(figures, garbled, fingers, name)
        worst_point, worst = largest({row[0]: row[1] for row in rows})
        summary["runs"][name].update(rows=rows, ron_max=worst, ron_max_cm=worst_point,
                                     ron_nmos_0=rows[0][2])
        report(f"\n{name}: R_on against common-mode voltage, corner {result.run.corner}")
        report(f"{'V_cm (V)':>9} {'switch (ohm)':>13} {'NMOS alone':>12} {'PMOS alone':>12}")
        for k, (cm, ron, nmos, pmos) in enumerate(rows):
            if on_grid(cm, TABLE_STEP) or k == len(rows) - 1:
                report(f"{cm:9.2f} {ron:13.1f} {nmos:12.4g} {pmos:12.4g}")
        report(f"ron_max = {worst:.1f} ohm at {worst_point:.2f} V; "
               f"NMOS alone at 0 V = {rows[0][2]:.1f} ohm")
        if rows[-1][0] > vrec_max + 1e-9:
            point_rec, worst_rec = largest({row[0]: row[1] for row in rows
                                            if row[0] <= vrec_max + 1e-9})
            summary["runs"][name].update(ron_max_rec=worst_rec, ron_max_rec_cm=point_rec)
            report(f"ron_max up to V_REC,max ({vrec_max:g} V) = {worst_rec:.1f} ohm at "
                   f"{point_rec:.2f} V")

        point = require(figures, garbled, ["switch_gn", "switch_gp"], name)
        problem = not_closed(point, result.run.corner.vdd_hv, name)
        if problem:
            failures.append(problem)

    if "ron_tt" in results:
        result = results["ron_tt"]
        figures, garbled = result.figures, result.garbled
        if chip.name == "sky130":
            point = require(figures, garbled, NMOS_POINT, "ron_tt")
            card = require_card(result.cards, "nmos", NMOS_CARD, "ron_tt")
            hand = ron_hand(point, card, fingers)
        else:
            card = require_card(result.cards, "nmos", PSP_NMOS_CARD, "ron_tt")
            hand = ron_hand_psp(card, fingers, result.run.corner.temp)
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
        if chip.name != "sky130":
            report(f"E_eff = {hand['field']:.3f} MV/cm with a depletion charge of "
                   f"{hand['depletion']:.3f} V")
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

        # On SKY130 the metered drain currents account for only 81 to 87 % of the VDD_HV charge
        # at the cold corners, so we give those runs' supply energy without the split.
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
        sky130 = chip.name == "sky130"
        nmos_card = require_card(ron.cards, "nmos", NMOS_CARD if sky130 else PSP_NMOS_CARD,
                                 "ron_tt")
        pmos_card = require_card(ron.cards, "pmos", PMOS_CARD if sky130 else PSP_PMOS_CARD,
                                 "ron_tt")
        parts = gate_capacitance(kit, nmos_card, pmos_card, chip)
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
    v_high, v_below = leak_bias(kit["limits"], chip)
    lone = {}
    for name, result in results.items():
        if result.run.deck != chip.leak_deck:
            continue
        figures, garbled = result.figures, result.garbled
        leak[name] = require(figures, garbled, LEAK_FIGURES, name)
        if chip.leak_deck != "leak.sp":
            try:
                lone[name] = lone_estimate(require(figures, garbled, LONE_FIGURES, name),
                                           fingers, name)
            except CharacterisationError as error:
                failures.append(str(error))
        summary["runs"][name]["leak"] = leak[name]
        if abs(leak[name]["gn_below"]) > 0.01 or abs(leak[name]["vb_below"] + v_below) > 1e-6:
            failures.append(f"{name}: the cell is not open with B at -{v_below:g} V")
    if leak:
        report(f"\nOff-state currents into A and B (A at V_REC,max + V_D = {v_high:g} V, "
               f"B at VSS, at -{v_below:g} V or at {v_high:g} V)")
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
    if lone:
        report("\nInto A with B at VSS, against the lone pass fingers (all fingers, same bias)")
        for name, estimate in lone.items():
            ratio = leak[name]["ia_ground"] / estimate
            summary["runs"][name]["lone"] = {"estimate": estimate, "ratio": ratio}
            report(f"{name:>12}: cell {leak[name]['ia_ground'] * 1e12:9.2f} pA, lone fingers "
                   f"{estimate * 1e12:9.2f} pA, ratio {ratio:.3f}")
            try:
                check_band(f"{name} leakage against the lone fingers", ratio, LONE_BAND)
            except CharacterisationError as error:
                failures.append(str(error))

    # level shifter
    shift = {}
    for name, result in results.items():
        if result.run.deck != chip.shift_deck:
            continue
        names = SHIFT_DELAYS + SHIFT_LEVELS + SHIFT_STAGES
        if chip.shift_contest:
            names = names + SHIFT_CONTEST
        values = require(result.figures, result.garbled, names, name)
        shift[name] = values
        summary["runs"][name]["shift"] = values
        failures += shift_problems(values, result.run.corner.vdd_hv, name)
    if shift:
        report("\nLevel shifter: delay from PHI at half VDD_LV to GN and GP at half VDD_HV, "
               "and the outputs 240 ns after each edge")
        report(f"{'run':>15} {'GN rise':>9} {'GP fall':>9} {'GN fall':>9} {'GP rise':>9} "
               f"{'worst off rail':>15}")
        for name, values in shift.items():
            vdd_hv = results[name].run.corner.vdd_hv
            off_rail = max(min(abs(values[level]), abs(values[level] - vdd_hv))
                           for level in SHIFT_LEVELS)
            report(f"{name:>15} " + " ".join(f"{values[delay] * 1e9:7.2f}ns"
                                              for delay in SHIFT_DELAYS)
                   + f" {off_rail * 1e3:12.3f} mV")
        worst_run, worst = largest({f"{name} {delay}": values[delay]
                                    for name, values in shift.items() for delay in SHIFT_DELAYS})
        summary["worst_shift_delay"] = (worst_run, worst)
        report(f"largest delay = {worst * 1e9:.2f} ns in {worst_run}, limit "
               f"{DELAY_LIMIT * 1e9:g} ns")

    # A pull-down must overpower the pull-up it fights before the latch can turn over, so the
    # ratio of their currents at half VDD_HV is the shifter's margin.
    if shift and chip.shift_contest:
        report("\nPull-down with its gate at VDD_LV against the pull-up fully on, each alone with "
               "its drain at half VDD_HV")
        for name, values in shift.items():
            ratio = values["i_shift_nmos"] / values["i_shift_pmos"]
            summary["runs"][name]["shift_margin"] = ratio
            report(f"{name:>15}: pull-down {values['i_shift_nmos'] * 1e6:.1f} uA, pull-up "
                   f"{values['i_shift_pmos'] * 1e6:.1f} uA, ratio {ratio:.2f}")

    # The estimate takes the pull-up as fully on from the start. Behind the small QB of the
    # SKY130 cell its turn-on is no longer negligible (docs/switch_sky130.md), so the comparison
    # is made on SG13G2 alone.
    if "shift_tt" in shift and "ron_tt" in results and chip.name == "sg13g2":
        ron = results["ron_tt"]
        terms = {"nmos": gate_terms(require_card(ron.cards, "nmos", PSP_NMOS_CARD, "ron_tt"), chip,
                                    switch["pass_nmos_width_um"] * 1e-6),
                 "pmos": gate_terms(require_card(ron.cards, "pmos", PSP_PMOS_CARD, "ron_tt"), chip,
                                    switch["pass_pmos_width_um"] * 1e-6)}
        wiring, gates = node_capacitance(netlist_text, "qb", terms, chip, netlist_metres(kit))
        values = shift["shift_tt"]
        vdd_hv = results["shift_tt"].run.corner.vdd_hv
        hand = stage_hand(wiring + gates, vdd_hv, values["i_shift_pmos"])
        simulated = values["delay_qb_rise"] - values["delay_q_fall"]
        ratio = simulated / hand
        summary["shift_hand"] = {"wiring": wiring, "gates": gates, "hand": hand, "ratio": ratio,
                                 "current": values["i_shift_pmos"], "simulated": simulated}
        report("\nSlowest stage at tt, Q falling to QB rising, against "
               "C_QB (VDD_HV / 2) / I_pull-up")
        report(f"C_QB = {wiring * 1e15:.2f} fF of wiring + {gates * 1e15:.2f} fF of gates; "
               f"pull-up alone {values['i_shift_pmos'] * 1e6:.1f} uA; hand {hand * 1e9:.3f} ns; "
               f"simulated {simulated * 1e9:.3f} ns; ratio {ratio:.3f}")
        try:
            check_band("level-shifter stage hand comparison", ratio, SHIFT_BAND)
        except CharacterisationError as error:
            failures.append(str(error))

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
    parser.add_argument("--kit", choices=sorted(KITS), default="sky130", help="process kit")
    parser.add_argument("--out", type=Path, help="folder of the run folders "
                        "(default build/switch_char, and its subfolder sg13g2 for SG13G2)")
    parser.add_argument("--only", nargs="+", metavar="RUN", help="run only these")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side")
    parser.add_argument("--cm-stop", type=float, help="last common-mode point of the R_on runs")
    arguments = parser.parse_args(argv)
    try:
        out = arguments.out or KITS[arguments.kit].out
        characterise(arguments.netlist, out.resolve(), arguments.only, arguments.jobs,
                     arguments.cm_stop, chip=arguments.kit)
    except CharacterisationError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
