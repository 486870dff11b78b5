"""SG13G2 rectifier study: which of the kit's devices can be the bridge's upper diode.

Each candidate is simulated with the kit's typical diode models: its forward drop at 100 nA and
1 uA at -40, 27 and 85 C with its cathode at V_REC,max, and its reverse current at 85 C with
V_REC,max plus the hot drop across it. The drops are checked against the diode equation fed from
the same model cards. The test cell bf_isolation_test then goes through signoff's Magic
extraction three times, to show what Magic makes of the isolated p-well.

Run from the project root after `make build/cells/sg13g2/bf_isolation_test.gds`:
build/venv/bin/python docs/studies/sg13g2_rectifier.py (needs the klayout module, ngspice,
signoff and PDK_ROOT). Figures are printed as "name = value" lines.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))
import ngspice_run  # noqa: E402

try:
    import klayout.db as db
except ImportError:
    sys.exit("sg13g2_rectifier.py: needs the klayout module (build/venv/bin/python)")

MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
KIT_FILE = REPO / "kits" / "sg13g2.toml"
CASE_FILE = REPO / "tests" / "cases" / "piezo_180p.toml"
LIMITS_FILE = "signoff/bigflip_sg13g2_n4.limits.toml"
TEST_CELL = "bf_isolation_test"
TEST_GDS = REPO / "build" / "cells" / "sg13g2" / f"{TEST_CELL}.gds"
TEST_SCHEMATIC = REPO / "cells" / "sg13g2" / f"{TEST_CELL}.spice"

CURRENTS = {"100n": 100e-9, "1u": 1e-6}
TEMPERATURES = (-40, 27, 85)
STAGES = 4
SWEEP_STEP_V = 0.0005
KOVERQ = 8.6173303e-5
KELVIN = 273.15

# The smallest Schottky: its contact bar is fixed at 0.3 by 1.0 um (Sdiod.d, Sdiod.e).
SCHOTTKY_L_UM, SCHOTTKY_W_UM = 1.0, 0.3
# The kit's isolbox wraps its p-well in an NWell ring of 1.05 um, so its sides are the p-well's plus 2.1 um.
ISOLBOX_RING_UM = 1.05

# the terms of the diode equation that the hand estimate takes from each card
CARD_TERMS = {"is", "jsw", "n", "xti", "eg", "tnom"}

LAYERS = {"activ": (1, 0), "nwell": (31, 0), "nbulay": (32, 0), "diode": (99, 31)}


class StudyError(Exception):
    pass


def figure(name, value, digits=4):
    print(f"{name} = {round(value, digits):g}")


def tag(temperature):
    return f"m{-temperature}" if temperature < 0 else str(temperature)


# Inputs

def read_toml(path):
    if not path.is_file():
        raise StudyError(f"no file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} is not valid TOML: {error}") from None


def number(table, key, where):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise StudyError(f"{where} has no number {key}")
    return float(value)


def inputs(kit_file, case_file):
    kit, case = read_toml(kit_file), read_toml(case_file)
    tables = {name: (kit.get(name, {}), f"{kit_file} [{name}]") for name in ("limits", "supply", "rectifier")}
    tables["case"] = (case, str(case_file))
    tables["bank"] = (case.get("bank", {}), f"{case_file} [bank]")
    wanted = {
        "vrec_max": ("limits", "vrec_max_v"), "drop_cold": ("limits", "diode_drop_cold_v"),
        "drop_typ": ("limits", "diode_drop_typ_v"), "drop_hot": ("limits", "diode_drop_hot_v"),
        "margin": ("limits", "vrec_margin_v"), "vdd_hv_min": ("supply", "vdd_hv_min"),
        "side": ("rectifier", "upper_diode_side_um"), "cp_pf": ("case", "capacitance_pf"),
        "f_hz": ("case", "frequency_hz"), "voc": ("case", "voc_v"), "ck_pf": ("bank", "flying_capacitance_pf"),
    }
    return {name: number(*tables[table][:1], key, tables[table][1]) for name, (table, key) in wanted.items()}


def layer_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def drawn_isolation(gds):
    """The upper diode, the p-well that its NWell ring encloses, and the nBuLay under both (um)."""
    if not gds.is_file():
        raise StudyError(f"no layout {gds}: run make build/cells/sg13g2/{TEST_CELL}.gds")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise StudyError(f"cannot read {gds}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(TEST_CELL)
    if cell is None:
        raise StudyError(f"{gds} has no cell {TEST_CELL}")
    nwell, nbulay = layer_region(layout, cell, "nwell"), layer_region(layout, cell, "nbulay")
    wells = (nwell.holes() & nbulay).merged()
    diodes = (layer_region(layout, cell, "activ") & layer_region(layout, cell, "diode")) - nwell
    upper = diodes & wells
    if wells.count() != 1 or nbulay.count() != 1 or upper.count() != 1:
        raise StudyError(f"{gds} should hold one isolated p-well over one nBuLay with one diode in it")
    unit = layout.dbu
    box = upper.bbox()
    return {
        "upper_w": box.width() * unit, "upper_l": box.height() * unit,
        "well_area": wells.area() * unit * unit,
        "nbulay_w": nbulay.bbox().width() * unit, "nbulay_l": nbulay.bbox().height() * unit,
    }


# Model cards

def card_text(path):
    if not path.is_file():
        raise StudyError(f"no model file {path}")
    return re.sub(r"\n\+", " ", path.read_text())


def evaluate(text, parameters):
    """A card value: a number, or a product of numbers and named parameters."""
    value = 1.0
    for factor in text.strip("'\"").split("*"):
        factor = factor.strip()
        if factor.lower() in parameters:
            value *= parameters[factor.lower()]
            continue
        try:
            value *= float(factor)
        except ValueError:
            raise StudyError(f"cannot read the card value {text!r}") from None
    return value


def diode_cards(parameters):
    """{model name: {parameter: value}} of every diode card in the kit's diode and Schottky files."""
    cards = {}
    for name in ("diodes.lib", "sg13g2_dschottky_nbl1_mod.lib"):
        text = card_text(MODELS / name)
        for model, body in re.findall(r"^\s*\.model\s+(\w+)\s+d\s*\(?(.*?)\)?\s*$", text, re.I | re.M):
            pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", body)
            cards[model.lower()] = {key.lower(): evaluate(value, parameters) for key, value in pairs
                                    if key.lower() in CARD_TERMS}
    return cards


def corner_parameter(name):
    text = card_text(MODELS / "cornerDIO.lib")
    section = re.search(r"\.LIB\s+dio_tt\b(.*?)\.ENDL", text, re.S | re.I)
    found = section and re.search(rf"\.param\s+{name}\s*=\s*(\S+)", section.group(1), re.I)
    if not found:
        raise StudyError(f"cornerDIO.lib has no {name} in its dio_tt section")
    return float(found.group(1))


def saturation(card, temperature):
    """The factor by which the card's saturation current moves from TNOM, by its XTI and EG."""
    ratio = (temperature + KELVIN) / (card.get("tnom", 27.0) + KELVIN)
    n = card.get("n", 1.0)
    vt = KOVERQ * (temperature + KELVIN)
    return math.exp((ratio - 1) * card.get("eg", 1.11) / (n * vt)) * ratio ** (card.get("xti", 3.0) / n)


def hand_drop(junctions, current, temperature):
    """V at which the sum of IS (exp(V / N Vt) - 1) over the junctions reaches the current."""
    vt = KOVERQ * (temperature + KELVIN)

    def total(volts):
        return sum(scale * saturation(card, temperature) * math.expm1(volts / (card.get("n", 1.0) * vt))
                   for card, scale in junctions)

    low, high = 0.0, 1.5
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if total(middle) < current else (low, middle)
    return (low + high) / 2


def junctions(cards, side, schottky_scale):
    """Each candidate's forward junctions as (card, its IS and JSW times the junction's area, perimeter or corners)."""
    area, perimeter = side * side, 4 * side

    def both(name, count):
        card = cards[name]
        return card, card["is"] * count + card.get("jsw", 0.0) * count

    return {
        "isolated": [both("darea", area), both("dperim", perimeter), both("dcorner", 4)],
        "isolbox": [both("dinner_mod", area), both("dinneredge_mod", perimeter)],
        "dpantenna": [both("dparea", area), both("dpperim", perimeter), both("dpcorner", 4)],
        "schottky": [both("dmain_mod", schottky_scale)],
    }


# Simulation

def netlist(side, isolation, vrec):
    box = side + 2 * ISOLBOX_RING_UM
    return [
        f"X_isolated a_isolated c_isolated dantenna w={side:g}u l={side:g}u",
        f"X_isolation a_isolated a_isolated 0 isolbox l={isolation[1]:g}u w={isolation[0]:g}u",
        f"X_isolbox a_isolbox c_isolbox 0 isolbox l={box:g}u w={box:g}u",
        f"X_dpantenna a_dpantenna c_dpantenna dpantenna w={side:g}u l={side:g}u",
        f"X_schottky a_schottky c_schottky s_schottky schottky_nbl1 l={SCHOTTKY_L_UM:g}u w={SCHOTTKY_W_UM:g}u",
        "Vs_schottky s_schottky 0 0",
    ] + [line for name in ("isolated", "isolbox", "dpantenna", "schottky")
         for line in (f"Va_{name} a_{name} 0 0", f"Vc_{name} c_{name} 0 {vrec:g}")]


def control(vrec, reverse):
    names = ("isolated", "isolbox", "dpantenna", "schottky")
    lines = []
    for temperature in TEMPERATURES:
        lines += [f"set temp = {temperature}", f"option temp = {temperature}"]
        for name in names:
            lines.append(f"dc Va_{name} {vrec + 0.05:g} {vrec + 1.0:g} {SWEEP_STEP_V:g}")
            lines.append(f"let current = -i(Va_{name})")
            for label, amps in CURRENTS.items():
                measure = f"v_{name}_{tag(temperature)}_{label}"
                lines.append(f"meas dc {measure} find v(a_{name}) when current={amps:g}")
                lines.append(f'echo "figure {measure} $&{measure}"')
    lines += [f"alter Vc_{name} dc = {reverse:g}" for name in names]
    lines += ["op"]
    lines += [f'echo "figure reverse_{name} $&i(Vc_{name})"' for name in names]
    lines += ['echo "figure reverse_schottky_substrate $&i(Vs_schottky)"']
    lines += [f"alter Va_isolated dc = {reverse:g}", "op", 'echo "figure isolation_leak $&i(Va_isolated)"']
    return lines


def simulate(side, isolation, vrec, reverse):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    models = [f".lib {MODELS / 'cornerDIO.lib'} dio_tt"]
    body = "\n".join(["* SG13G2 rectifier candidates", *models, *netlist(side, isolation, vrec),
                      ".control", *control(vrec, reverse), ".endc", ".end", ""])
    with tempfile.TemporaryDirectory(prefix="sg13g2_rectifier_") as folder:
        deck = Path(folder) / "candidates.sp"
        try:
            ngspice_run.prepare(deck.parent, ngspice_run.sg13g2_spiceinit(root))
            deck.write_text(body)
            text, _, warnings = ngspice_run.run(deck)
        except ngspice_run.NgspiceError as error:
            raise StudyError(str(error)) from None
    if warnings:
        raise StudyError(f"ngspice warned: {warnings[0]}")
    found = {}
    for name, value in re.findall(r"^figure (\S+) (\S+)\s*$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise StudyError(f"ngspice printed {value!r} for {name}") from None
    return found


# Extraction

def signoff_extract(folder, gds, schematic):
    """signoff extract of the test cell on a configuration of its own; the verdict line and the netlist."""
    folder.mkdir(parents=True)
    config = folder / "scratch.toml"
    config.write_text(f'include = "{LIMITS_FILE}"\n\n[library]\ncells = ["{TEST_CELL}"]\n'
                      f'layout = "{gds}"\nschematic = "{schematic}"\n')
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on PATH")
    run = subprocess.run(["signoff", "extract", str(config), TEST_CELL, "--to", str(folder / "extracted"),
                          "--out", str(folder / "work")], cwd=REPO, capture_output=True, text=True, timeout=300)
    lines = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    if not lines:
        raise StudyError("signoff extract printed nothing")
    extracted = folder / "extracted" / f"{TEST_CELL}.spice"
    return lines[-1], extracted.read_text() if run.returncode == 0 and extracted.is_file() else None


def extraction(drawn, gds):
    with tempfile.TemporaryDirectory(prefix="sg13g2_rectifier_") as folder:
        folder = Path(folder)

        # as drawn and as the schematic says
        verdict, _ = signoff_extract(folder / "drawn", gds, TEST_SCHEMATIC)
        sizes = re.search(r"XD2 is dantenna area=([0-9.]+) in the schematic and area=([0-9.]+) in the layout", verdict)
        if not sizes:
            raise StudyError(f"signoff extract did not report the upper diode's size: {verdict}")

        # with the upper diode at the square root of its p-well's area
        side = math.sqrt(drawn["well_area"])
        text = TEST_SCHEMATIC.read_text()
        resized = re.sub(r"^(XD2 .*dantenna) w=\S+ l=\S+", rf"\1 w={side:.4g}u l={side:.4g}u", text, flags=re.M)
        if resized == text:
            raise StudyError(f"{TEST_SCHEMATIC.name} has no XD2 dantenna to resize")
        (folder / "resized.spice").write_text(resized)
        _, netlist_text = signoff_extract(folder / "resized", gds, folder / "resized.spice")
        upper = netlist_text and re.search(r"^X\S* A C dantenna l=([0-9.]+)u w=([0-9.]+)u", netlist_text, re.M)

        # without nBuLay
        layout = db.Layout()
        layout.read(str(gds))
        layout.clear_layer(layout.find_layer(*LAYERS["nbulay"]))
        open_gds = folder / f"{TEST_CELL}.gds"
        layout.write(str(open_gds))
        opened, _ = signoff_extract(folder / "open", open_gds, TEST_SCHEMATIC)

    return {
        "schematic_area": float(sizes.group(1)),
        "magic_area": float(sizes.group(2)),
        "resized_matches": 1.0 if upper else 0.0,
        "magic_side": float(upper.group(1)) if upper else float("nan"),
        "open_shorts_anode": 1.0 if re.search(r"ports A and VSS are shorted", opened) else 0.0,
    }


# Report

def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun the SG13G2 rectifier study.")
    parser.add_argument("--kit", type=Path, default=KIT_FILE, help="kit file (default kits/sg13g2.toml)")
    parser.add_argument("--case", type=Path, default=CASE_FILE, help="transducer case (default piezo_180p)")
    parser.add_argument("--gds", type=Path, default=TEST_GDS, help="layout of the test cell")
    arguments = parser.parse_args(argv)

    given = inputs(arguments.kit, arguments.case)
    drawn = drawn_isolation(arguments.gds)
    reverse = given["vrec_max"] + given["drop_hot"]
    isolation = (drawn["nbulay_w"], drawn["nbulay_l"])
    simulated = simulate(given["side"], isolation, given["vrec_max"], reverse)
    cards = diode_cards({"schottky_nbl1_is": corner_parameter("schottky_nbl1_is")})
    for name in ("darea", "dperim", "dcorner", "dparea", "dpperim", "dpcorner", "dinner_mod", "dinneredge_mod", "dmain_mod"):
        if name not in cards or "is" not in cards[name]:
            raise StudyError(f"the kit's diode files have no card {name} with an is")
    candidates = junctions(cards, given["side"], SCHOTTKY_L_UM * SCHOTTKY_W_UM)

    # delivery into VREC at the bias-flip maximum, bound at V_REC,max
    eta = STAGES * given["ck_pf"] / (given["cp_pf"] + (STAGES + 1) * given["ck_pf"])
    delivered = 2 * given["f_hz"] * given["cp_pf"] * 1e-12 * (
        2 * given["voc"] - (given["vrec_max"] + given["drop_typ"]) * (1 - eta))
    figure("eta_f_ideal", eta)
    figure("delivered_na", delivered * 1e9, 1)
    figure("reverse_bias_v", reverse, 3)

    figure("drawn_upper_side_um", drawn["upper_w"], 3)
    figure("drawn_isolated_well_um2", drawn["well_area"], 2)
    figure("drawn_isolated_well_side_um", math.sqrt(drawn["well_area"]), 3)
    figure("drawn_nbulay_side_um", drawn["nbulay_w"], 3)

    # forward drop, simulated and by hand
    for name, junction_list in candidates.items():
        for temperature in TEMPERATURES:
            for label, amps in CURRENTS.items():
                key = f"v_{name}_{tag(temperature)}_{label}"
                if key not in simulated:
                    raise StudyError(f"ngspice printed no {key}")
                drop = simulated[key] - given["vrec_max"]
                hand = hand_drop(junction_list, amps, temperature)
                figure(f"drop_{name}_{tag(temperature)}_{label}", drop)
                figure(f"hand_{name}_{tag(temperature)}_{label}", hand)
                figure(f"hand_error_mv_{name}_{tag(temperature)}_{label}", (drop - hand) * 1e3, 1)

    # reverse current at 85 C
    for name in candidates:
        key = f"reverse_{name}"
        if key not in simulated:
            raise StudyError(f"ngspice printed no {key}")
        leak = -simulated[key]
        figure(f"leak_{name}_na", leak * 1e9, 4)
        figure(f"leak_{name}_pct_of_delivered", 100 * leak / delivered, 3)
    figure("leak_schottky_substrate_na", simulated["reverse_schottky_substrate"] * 1e9, 4)
    figure("isolation_leak_na", -simulated["isolation_leak"] * 1e9, 4)

    # V_REC,max from each candidate's cold drop at 1 uA
    for name in ("isolated", "schottky"):
        cold = simulated[f"v_{name}_m40_1u"] - given["vrec_max"]
        bound = math.floor((given["vdd_hv_min"] - cold - given["margin"]) * 10 + 1e-9) / 10
        figure(f"vrec_max_{name}_v", bound, 1)
    figure("kit_drop_cold_covers_isolated", 1.0 if simulated["v_isolated_m40_1u"] - given["vrec_max"] <= given["drop_cold"] else 0.0, 0)

    # what signoff's Magic extraction makes of the test cell
    found = extraction(drawn, arguments.gds)
    figure("lvs_schematic_upper_area_um2", found["schematic_area"], 2)
    figure("lvs_magic_upper_area_um2", found["magic_area"], 2)
    figure("lvs_matches_at_well_side", found["resized_matches"], 0)
    figure("lvs_magic_upper_side_um", found["magic_side"], 3)
    figure("lvs_without_nbulay_shorts_anode", found["open_shorts_anode"], 0)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as problem:
        print(f"sg13g2_rectifier.py: {problem}", file=sys.stderr)
        sys.exit(1)
