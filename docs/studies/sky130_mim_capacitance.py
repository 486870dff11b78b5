#!/usr/bin/env python3
"""SKY130 bf_mim_unit: the MiM device's capacitance and Magic's met4-over-met3 term.

We read signoff's extraction of one unit, the kit's two model cards of sky130_fd_pr__cap_mim_m3_1
and the coefficients of the kit's Magic technology file. The device is worked out by hand at the
low, typical and high capacitor corners and run in ngspice at each. Magic then extracts scratch
copies of the unit in a temporary folder, with the met4 over the MiM cut to smaller squares and
with the MiM layers taken out, to show what the term follows.

Run with build/venv/bin/python docs/studies/sky130_mim_capacitance.py after
make build/extracted/bf_mim_unit.spice. Every figure of sky130_mim_capacitance.md is printed as a
"name = value" line.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))
import ngspice_run  # noqa: E402

NETLIST = REPO / "build" / "extracted" / "bf_mim_unit.spice"
PARAMS_TCL = REPO / "build" / "params" / "sky130.tcl"
DRAWING = REPO / "cells" / "sky130" / "mim.tcl"
KIT = REPO / "kits" / "sky130.toml"
HOW_TO_EXTRACT = ("make build/extracted/bf_mim_unit.spice "
                  "(or signoff extract signoff/bigflip_sky130_n4.toml bf_mim_unit)")

CELL = "bf_mim_unit"
DEVICE = "sky130_fd_pr__cap_mim_m3_1"
COMBINED = Path("sky130A/libs.tech/combined")
LEGACY_CARD = Path("sky130A/libs.ref/sky130_fd_pr/spice") / f"{DEVICE}.model.spice"
MAGIC_TECH = Path("sky130A/libs.tech/magic/sky130A.tech")
MAGICRC = Path("sky130A/libs.tech/magic/sky130A.magicrc")

# capacitor corner: continuous parameter file, rescap file name
CORNERS = {"low": ("low", "low"), "typ": ("nom", "typical"), "high": ("high", "high")}

# met4 squares over the MiM, besides the full side. The fit takes only those whose edge lies at
# least 11 um from the pickup strip of the 50 um unit, beyond Magic's 8 um side halo, so that no
# sidewall term enters it.
M4_SIDES_UM = (12, 16, 20, 25, 30, 40)
FIT_SIDES_UM = (12, 16, 20, 25, 30)
BARE_SIDE_UM = 30

EPS0 = 8.8541878128e-12
OXIDE_ER = 3.9
FREQUENCY_HZ = 1e6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class Missing(Exception):
    pass


def show(path):
    path = Path(path)
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def read(path, what):
    if not Path(path).is_file():
        raise Missing(f"{what} {show(path)} is missing")
    return Path(path).read_text(errors="replace")


def spice_number(text, what):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", str(text).strip())
    if not match:
        raise Missing(f"{what} is garbled: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix:
        if suffix[0] not in SUFFIXES:
            raise Missing(f"{what} is garbled: {text!r}")
        value *= SUFFIXES[suffix[0]]
    if not math.isfinite(value):
        raise Missing(f"{what} is garbled: {text!r}")
    return value


def card_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, name, where):
    body, inside = [], False
    for line in card_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            body.append(line)
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise Missing(f"{where} holds no complete .subckt {name}")


def require(body, needed, where):
    squeezed = "".join("".join(body).split())
    for piece in needed:
        if "".join(piece.split()) not in squeezed:
            raise Missing(f"{where} is garbled: it lacks {piece}")


# signoff's extraction

def extraction(path):
    if not path.is_file():
        raise Missing(f"{show(path)} is missing: run {HOW_TO_EXTRACT}")
    body = subcircuit(path.read_text(errors="replace"), CELL, show(path))
    ports = body[0].split()[2:]
    devices = [line.split() for line in body[1:] if line[0] in "xX" and DEVICE in line.split()]
    if len(devices) != 1:
        raise Missing(f"{show(path)} holds {len(devices)} {DEVICE} in {CELL}, not one")
    device = devices[0]
    values = dict(word.split("=", 1) for word in device if "=" in word)
    for key in ("w", "l"):
        if key not in values:
            raise Missing(f"{show(path)}: the device has no {key}")
    top, bottom = device[1], device[2]
    capacitors = []
    for line in body[1:]:
        words = line.split()
        if words[0][0] in "cC":
            if len(words) < 4:
                raise Missing(f"{show(path)}: capacitor line {line!r} is garbled")
            capacitors.append((words[0], words[1], words[2], spice_number(words[3], f"{show(path)} {words[0]}")))
    pair = [c for c in capacitors if {c[1], c[2]} == {top, bottom}]
    if len(pair) != 1:
        raise Missing(f"{show(path)} holds {len(pair)} capacitors between {top} and {bottom}, not one")
    others = {node: sum(c[3] for c in capacitors if node in c[1:3] and {c[1], c[2]} != {top, bottom})
              for node in (top, bottom)}
    return {"ports": ports, "device": device, "top": top, "bottom": bottom,
            "w": spice_number(values["w"], f"{show(path)}: the device's w"),
            "l": spice_number(values["l"], f"{show(path)}: the device's l"),
            "capacitors": capacitors, "top_bottom": pair[0][3],
            "top_substrate": others[top], "bottom_substrate": others[bottom]}


# the kit's model cards

def parameter(text, name, where):
    """A continuous-model parameter at its corner: base + corner_factor * delta, statistics off."""
    pattern = (rf"^\.param\s+{name}\s*=\s*\{{\s*([^{{}}]+?)\s*\+\s*corner_factor\s*\*\s*([^{{}}]+?)\s*\}}"
               r"\s*\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*")
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise Missing(f"{where} has no readable {name}")
    base, delta = found[0]
    return spice_number(base, f"{where} {name}") + spice_number(delta, f"{where} {name}")


def plus_parameter(text, name, where):
    found = re.findall(rf"^\+\s*{name}\s*=\s*([^\s;]+)", text, re.MULTILINE)
    if len(found) != 1:
        raise Missing(f"{where} has no readable {name}")
    return spice_number(found[0], f"{where} {name}")


def model_cards(root):
    continuous = root / COMBINED / "continuous"
    path = continuous / "models_capacitors.spice"
    body = subcircuit(read(path, "the kit's model card"), DEVICE, show(path))
    require(body, ["wc = {w+sw_cap_mim_dw*1e6}", "lc = {l+sw_cap_mim_dw*1e6}",
                   "carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*",
                   "c1 c0 c1 c = {carea}"], show(path))
    if any(word in "".join(body) for word in ("cpmimc", "cperim")):
        raise Missing(f"{show(path)} has a perimeter term this study does not expect")

    legacy_path = root / LEGACY_CARD
    legacy = subcircuit(read(legacy_path, "the kit's legacy model card"), DEVICE, show(legacy_path))
    require(legacy, ["wc = 'w+m3_dw*1e6+tol_m3*1e6'", "lc = 'l+m3_dw*1e6+tol_m3*1e6'",
                     "carea = 'camimc*(wc)*(lc)'", "cperim = 'cpmimc*((wc)+(lc))*2'",
                     "czero = 'carea + cperim+MC_MM_SWITCH*"], show(legacy_path))
    resistors = continuous / "models_resistors.spice"
    m3_dw = plus_parameter(read(resistors, "the kit's resistor card"), "m3_dw", show(resistors))

    cards = {"m3_dw": m3_dw}
    for corner, (parameters, rescap) in CORNERS.items():
        path = continuous / f"parameters_cap_{parameters}.spice"
        text = read(path, "the kit's capacitor parameters")
        lin = root / COMBINED / "rescap" / f"res_{rescap}__cap_{rescap}__lin.spice"
        lin_text = read(lin, "the kit's rescap parameters")
        tolerances = root / COMBINED / "rescap" / f"res_{rescap}__cap_{rescap}.spice"
        cards[corner] = {
            "ca": parameter(text, "sw_cap_mim_ca", show(path)),
            "dw": parameter(text, "sw_cap_mim_dw", show(path)),
            "camimc": plus_parameter(lin_text, "camimc", show(lin)),
            "cpmimc": plus_parameter(lin_text, "cpmimc", show(lin)),
            "tol_m3": plus_parameter(read(tolerances, "the kit's rescap tolerances"), "tol_m3", show(tolerances)),
        }
    return cards


def continuous_pf(card, w, l):
    return card["ca"] * (w + card["dw"] * 1e6) * (l + card["dw"] * 1e6) * 1e12


def legacy_pf(card, m3_dw, w, l):
    bias = (m3_dw + card["tol_m3"]) * 1e6
    wc, lc = w + bias, l + bias
    return (card["camimc"] * wc * lc + card["cpmimc"] * 2 * (wc + lc)) * 1e12


# the kit's Magic technology file

def magic_coefficients(root):
    path = root / MAGIC_TECH
    text = read(path, "the kit's Magic technology file")
    where = show(path)
    start = text.find("# Nominal capacitances")
    end = text.find("\nvariants", start)
    if start < 0 or end < 0:
        raise Missing(f"{where} has no nominal capacitance section")
    nominal = text[start:end]

    def one(pattern, section, what):
        found = re.findall(pattern, section, re.MULTILINE)
        if len(found) != 1:
            raise Missing(f"{where} has no readable {what}")
        return found[0]

    found = {
        "overlap": one(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)", nominal,
                       "met4 over met3 overlap"),
        "fringe": one(r"^\s*defaultsideoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)", nominal,
                      "met4 fringe onto met3"),
        "sidewall": one(r"^\s*defaultsidewall\s+allm4\s+metal4\s+(\S+)", nominal, "met4 sidewall"),
        "m3_z": one(r"^\s*height\s+allm3\s+(\S+)", text, "met3 height"),
        "m3_t": one(r"^\s*height\s+allm3\s+\S+\s+(\S+)", text, "met3 thickness"),
        "m4_z": one(r"^\s*height\s+allm4\s+(\S+)", text, "met4 height"),
        "metal3_order": one(r"^\s*planeorder\s+metal3\s+(\S+)", text, "metal3 plane order"),
        "metal4_order": one(r"^\s*planeorder\s+metal4\s+(\S+)", text, "metal4 plane order"),
        "cap1_order": one(r"^\s*planeorder\s+cap1\s+(\S+)", text, "cap1 plane order"),
        "side_halo": one(r"^\s*sidehalo\s+(\S+)", text, "side halo"),
        "capm_enclosure_nm": one(r"^\s*surround\s+\*mimcap\s+\*metal3/m3\s+(\d+)", text, "capm.3 enclosure"),
    }
    if not re.search(r"^\s*cap1\s+mimcap,", text, re.MULTILINE):
        raise Missing(f"{where} does not put mimcap on the cap1 plane")
    return {key: spice_number(value, f"{where} {key}") for key, value in found.items()}


def drawing_constants():
    text = read(DRAWING, "the unit's drawing")
    found = {}
    for name in ("mim_strip_gap", "mim_strip_width"):
        values = re.findall(rf"^set\s+{name}\s+(\S+)", text, re.MULTILINE)
        if len(values) != 1:
            raise Missing(f"{show(DRAWING)} has no readable {name}")
        found[name] = spice_number(values[0], f"{show(DRAWING)} {name}")
    return found


def sizer_pf(kit, side_um):
    """The unit as the sizer takes it: the kit file's density on the side plus its edge bias."""
    capacitor, found = kit.get("capacitor", {}), {}
    for corner in CORNERS:
        bias = capacitor.get(f"edge_bias_{corner}_um", capacitor.get("edge_bias_um"))
        density = capacitor.get(f"density_{corner}_ff_um2")
        if not isinstance(bias, (int, float)) or not isinstance(density, (int, float)):
            raise Missing(f"{show(KIT)} has no edge bias or density for the {corner} corner")
        found[corner] = density * (side_um + bias) ** 2 * 1e-3
    return found


# Magic on scratch copies of the unit

DRAW = """drc off
source {params}
source {drawing}
proc unit_variant {{name m4side with_mim with_strip}} {{
    global unit_mim_side_um unit_contact_side_um
    cellname create $name
    load $name
    lassign [draw_mim_unit 0] strip_x plate_right
    set side $unit_mim_side_um
    set a [expr {{($side - $m4side) / 2.0}}]
    mim_box 0 0 $side $side
    erase m4
    if {{!$with_mim}} {{ erase mimcap; erase mimcapc }}
    mim_box $a $a [expr {{$a + $m4side}}] [expr {{$a + $m4side}}]
    paint m4
    if {{$with_mim}} {{
        set c0 [expr {{($side - $unit_contact_side_um) / 2.0}}]
        mim_box $c0 $c0 [expr {{$c0 + $unit_contact_side_um}}] [expr {{$c0 + $unit_contact_side_um}}]
        paint mimcapc
    }}
    set middle [expr {{$side / 2.0}}]
    mim_pin TOP $middle $middle 1
    if {{$with_strip}} {{
        mim_pin BOT $strip_x $middle 2
    }} else {{
        mim_box [expr {{$strip_x - 0.5}}] 0 [expr {{$strip_x + 0.5}}] $side
        erase m4
        erase via3
        mim_box $strip_x $middle $strip_x $middle
        label BOT c metal3
        port BOT make 2
    }}
    gds write $name.gds
}}
{calls}
puts "DRAWN"
quit -noprompt
"""

# the settings of signoff's own extraction
EXTRACT = """drc off
gds read {name}.gds
load {name}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {name}.spice
"""


def variants(full):
    found = {f"m4_{side:g}": (side, 1, 1) for side in (*M4_SIDES_UM, full)}
    found |= {f"bare_{side:g}": (side, 0, 1) for side in (BARE_SIDE_UM, full)}
    found[f"nostrip_{full:g}"] = (full, 1, 0)
    return found


def magic(root, folder, script, name, done):
    path = folder / f"{name}.tcl"
    path.write_text(script)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(root / MAGICRC), path.name]
    environment = dict(os.environ, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300,
                             env=environment, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise Missing("magic is not on PATH") from None
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if done not in run.stdout:
        lines = [line for line in (run.stdout + run.stderr).splitlines() if "rror" in line]
        raise Missing(f"magic stopped in the {name} step: {lines[0] if lines else 'no reason given'}")


def ext_capacitance(path):
    """TOP to BOT capacitance in fF, and the device count, from Magic's .ext file."""
    if not path.is_file():
        raise Missing(f"magic wrote no {path.name}")
    text = path.read_text()
    scale = re.search(r"^scale\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not scale:
        raise Missing(f"{path.name} has no scale line")
    total = 0.0
    for a, b, value in re.findall(r'^cap\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)', text, re.MULTILINE):
        if {a, b} == {"TOP", "BOT"}:
            total += float(value) * float(scale.group(2))
    devices = len(re.findall(rf"^device\s+\S+\s+{DEVICE}\s", text, re.MULTILINE))
    return total * 1e-3, devices


def scratch_extractions(root, folder, full):
    for needed in (PARAMS_TCL, DRAWING):
        if not needed.is_file():
            raise Missing(f"{show(needed)} is missing: run make leaves-sky130")
    cases = variants(full)
    calls = "\n".join(f"unit_variant {name} {side} {mim} {strip}" for name, (side, mim, strip) in cases.items())
    magic(root, folder, DRAW.format(params=PARAMS_TCL, drawing=DRAWING, calls=calls), "draw", "DRAWN")
    extract = "".join(EXTRACT.format(name=name) for name in cases) + 'puts "EXTRACTED"\nquit -noprompt\n'
    magic(root, folder, extract, "extract", "EXTRACTED")
    found = {}
    for name, (side, mim, _) in cases.items():
        femtofarads, devices = ext_capacitance(folder / f"{name}.ext")
        if devices != mim:
            raise Missing(f"magic found {devices} MiM devices in the scratch cell {name}, expected {mim}")
        found[name] = femtofarads
    return found


# ngspice on the extracted device and cell

def ngspice_deck(header, extracted, netlist):
    device = extracted["device"]
    nodes = {device[1]: "device", device[2]: "0"}
    line = " ".join(["Xdevice"] + [nodes[word] if word in nodes else word for word in device[1:3]] + device[3:])
    cell = " ".join(["Xcell"] + ["cell" if port == extracted["top"] else "0" for port in extracted["ports"]] + [CELL])
    return f"""{header}
.include {netlist}
{line}
{cell}
Rdevice device 0 1e15
Rcell cell 0 1e15
Idevice 0 device dc 0 ac 1
Icell 0 cell dc 0 ac 1
.control
set numdgt=10
ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}
let device_farads = imag(1/v(device))/(2*pi*{FREQUENCY_HZ:g})
let cell_farads = imag(1/v(cell))/(2*pi*{FREQUENCY_HZ:g})
print device_farads cell_farads
.endc
.end
"""


def ngspice_runs(root, folder, extracted, netlist):
    ngspice_run.prepare(folder)
    found = {}
    for corner in CORNERS:
        # The kit has no res_typical__cap_high file, so each run pairs the resistor corner with the
        # capacitor corner, as the project's limits file does. The MiM card reads no resistor parameter.
        header = ngspice_run.corner_header({"name": f"mim_{corner}", "process": "tt", "vdd": 5.0, "temp": 27,
                                            "cap": corner, "res": corner}, root)
        deck = folder / f"mim_{corner}.sp"
        deck.write_text(ngspice_deck(header, extracted, netlist))
        try:
            text, _, _ = ngspice_run.run(deck)
        except ngspice_run.NgspiceError as error:
            raise Missing(f"ngspice failed at the {corner} corner: {error}") from None
        values = dict(re.findall(r"^(device_farads|cell_farads)\s*=\s*(\S+)", text, re.MULTILINE))
        if set(values) != {"device_farads", "cell_farads"}:
            raise Missing(f"ngspice printed no capacitance at the {corner} corner")
        found[corner] = {key: spice_number(value, f"ngspice {key}") * 1e12 for key, value in values.items()}
    return found


# the edge and area fit

def fit_area_and_edge(points):
    """Least squares of C = area coefficient * side^2 + edge coefficient * 4 side, through zero."""
    a11 = sum(side ** 4 for side, _ in points)
    a12 = sum(side ** 2 * 4 * side for side, _ in points)
    a22 = sum((4 * side) ** 2 for side, _ in points)
    b1 = sum(side ** 2 * value for side, value in points)
    b2 = sum(4 * side * value for side, value in points)
    determinant = a11 * a22 - a12 * a12
    return (b1 * a22 - b2 * a12) / determinant, (a11 * b2 - a12 * b1) / determinant


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def share(name, value):
    print(f"{name} = {round(value, 3) + 0.0:g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="signoff's extraction of bf_mim_unit")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"))
    arguments = parser.parse_args()
    if not arguments.pdk_root:
        raise Missing("PDK_ROOT is not set")
    root = arguments.pdk_root.resolve()
    netlist = arguments.netlist.resolve()

    # kit files and extraction
    cards = model_cards(root)
    coefficients = magic_coefficients(root)
    try:
        kit = tomllib.loads(read(KIT, "the kit file"))
    except tomllib.TOMLDecodeError as error:
        raise Missing(f"{show(KIT)} is garbled: {error}") from None
    unit = kit.get("unit", {})
    for key in ("mim_side_um", "plate_enclosure_um", "contact_side_um"):
        if not isinstance(unit.get(key), (int, float)):
            raise Missing(f"{show(KIT)} has no number {key} in [unit]")
    side = unit["mim_side_um"]
    strip = drawing_constants()
    extracted = extraction(netlist)
    if (extracted["w"], extracted["l"]) != (side, side):
        raise Missing(f"{show(netlist)} has a {extracted['w']:g} x {extracted['l']:g} um device, "
                      f"the kit file a {side:g} um square: run {HOW_TO_EXTRACT}")

    with tempfile.TemporaryDirectory(prefix="mim_study_") as scratch:
        scratch = Path(scratch)
        (scratch / "magic").mkdir()
        (scratch / "ngspice").mkdir()
        scratch_ff = scratch_extractions(root, scratch / "magic", side)
        simulated = ngspice_runs(root, scratch / "ngspice", extracted, netlist)

    extracted_term_ff = extracted["top_bottom"] * 1e15
    if abs(scratch_ff[f"m4_{side:g}"] - extracted_term_ff) > 0.05:
        raise Missing(f"{show(netlist)} holds {extracted_term_ff:.4g} fF from TOP to BOT but the current drawing "
                      f"extracts to {scratch_ff[f'm4_{side:g}']:.4g} fF: run {HOW_TO_EXTRACT}")

    # the unit as drawn
    enclosure = unit["plate_enclosure_um"]
    figure("unit_mim_side_um", side)
    figure("unit_contact_side_um", unit["contact_side_um"])
    figure("unit_plate_enclosure_um", enclosure)
    figure("unit_strip_gap_um", strip["mim_strip_gap"])
    figure("unit_strip_width_um", strip["mim_strip_width"])
    figure("unit_bottom_plate_x_um", side + strip["mim_strip_gap"] + strip["mim_strip_width"] + 2 * enclosure)
    figure("unit_bottom_plate_y_um", side + 2 * enclosure)

    # extraction
    figure("extracted_device_w_um", extracted["w"])
    figure("extracted_device_l_um", extracted["l"])
    figure("extracted_top_bottom_ff", extracted_term_ff, 4)
    figure("extracted_top_substrate_ff", extracted["top_substrate"] * 1e15, 4)
    figure("extracted_bottom_substrate_ff", extracted["bottom_substrate"] * 1e15, 4)

    # device per corner
    figure("legacy_m3_dw_um", cards["m3_dw"] * 1e6)
    figure("ngspice_frequency_hz", FREQUENCY_HZ)
    typical_card = cards["typ"]
    drawn_area_ff = typical_card["ca"] * 1e15 * side * side
    figure("card_bias_part_typ_ff", 1e3 * continuous_pf(typical_card, side, side) - drawn_area_ff, 4)
    legacy_side = side + (cards["m3_dw"] + typical_card["tol_m3"]) * 1e6
    figure("legacy_perimeter_part_typ_ff", typical_card["cpmimc"] * 1e15 * 4 * legacy_side, 4)
    sizer = sizer_pf(kit, side)
    for corner in CORNERS:
        card = cards[corner]
        hand = continuous_pf(card, extracted["w"], extracted["l"])
        legacy = legacy_pf(card, cards["m3_dw"], extracted["w"], extracted["l"])
        figure(f"card_ca_{corner}_ff_um2", card["ca"] * 1e15)
        figure(f"card_dw_{corner}_um", card["dw"] * 1e6)
        figure(f"card_hand_{corner}_pf", hand, 7)
        device, cell = simulated[corner]["device_farads"], simulated[corner]["cell_farads"]
        figure(f"ngspice_device_{corner}_pf", device, 7)
        share(f"ngspice_device_over_hand_ppm_{corner}", 1e6 * (device / hand - 1))
        figure(f"ngspice_cell_{corner}_pf", cell, 7)
        figure(f"ngspice_cell_over_device_{corner}_ff", 1e3 * (cell - device), 5)
        figure(f"legacy_camimc_{corner}_ff_um2", card["camimc"] * 1e15)
        figure(f"legacy_cpmimc_{corner}_ff_um", card["cpmimc"] * 1e15)
        figure(f"legacy_tol_m3_{corner}_um", card["tol_m3"] * 1e6)
        figure(f"legacy_hand_{corner}_pf", legacy, 7)
        share(f"legacy_over_card_{corner}_pct", 100 * (legacy / hand - 1))
        figure(f"sizer_{corner}_pf", sizer[corner], 7)
        share(f"sizer_over_card_{corner}_pct", 100 * (sizer[corner] / hand - 1))
        single = continuous_pf(dict(card, dw=cards["typ"]["dw"]), extracted["w"], extracted["l"])
        share(f"single_bias_over_card_{corner}_pct", 100 * (single / hand - 1))
        share(f"term_share_{corner}_pct", 100 * extracted_term_ff * 1e-3 / hand)

    # Magic's coefficients and the stack
    gap_um = coefficients["m4_z"] - coefficients["m3_z"] - coefficients["m3_t"]
    figure("magic_overlap_m4_m3_af_um2", coefficients["overlap"])
    figure("magic_fringe_m4_m3_af_um", coefficients["fringe"])
    figure("magic_sidewall_m4_af", coefficients["sidewall"])
    figure("magic_plane_order_metal3", coefficients["metal3_order"])
    figure("magic_plane_order_metal4", coefficients["metal4_order"])
    figure("magic_plane_order_mimcap", coefficients["cap1_order"])
    figure("magic_side_halo_um", coefficients["side_halo"])
    figure("capm_metal3_enclosure_um", coefficients["capm_enclosure_nm"] * 1e-3)
    figure("stack_m3_bottom_um", coefficients["m3_z"], 5)
    figure("stack_m3_thickness_um", coefficients["m3_t"], 4)
    figure("stack_m3_top_um", coefficients["m3_z"] + coefficients["m3_t"], 5)
    figure("stack_m4_bottom_um", coefficients["m4_z"], 5)
    figure("stack_gap_um", gap_um, 4)
    plate = EPS0 * OXIDE_ER / (gap_um * 1e-6) * 1e6
    figure("plate_oxide_af_um2", plate, 4)
    figure("plate_oxide_unit_ff", plate * side * side * 1e-3, 4)
    figure("magic_implied_er", coefficients["overlap"] * 1e-6 * gap_um * 1e-6 / EPS0, 3)

    # scratch extractions
    for m4_side in (*M4_SIDES_UM, side):
        figure(f"scratch_m4_{m4_side:g}_ff", scratch_ff[f"m4_{m4_side:g}"], 6)
    for bare_side in (BARE_SIDE_UM, side):
        figure(f"scratch_bare_{bare_side:g}_ff", scratch_ff[f"bare_{bare_side:g}"], 6)
        shield = scratch_ff[f"m4_{bare_side:g}"] - scratch_ff[f"bare_{bare_side:g}"]
        figure(f"scratch_capm_shield_{bare_side:g}_ff", shield, 3)
    figure(f"scratch_nostrip_{side:g}_ff", scratch_ff[f"nostrip_{side:g}"], 6)
    area, edge = fit_area_and_edge([(s, scratch_ff[f"m4_{s}"] * 1e3) for s in FIT_SIDES_UM])
    figure("fit_area_af_um2", area, 5)
    figure("fit_edge_af_um", edge, 4)
    worst = max(abs(scratch_ff[f"m4_{s}"] * 1e3 - area * s * s - edge * 4 * s) for s in FIT_SIDES_UM)
    figure("fit_worst_residual_af", worst, 3)

    # the term split
    mim_area = side * side
    full = scratch_ff[f"m4_{side:g}"]
    area_part = coefficients["overlap"] * mim_area * 1e-3
    strip_part = full - scratch_ff[f"nostrip_{side:g}"]
    rest = full - area_part
    typical = continuous_pf(cards["typ"], extracted["w"], extracted["l"]) * 1e3
    figure("term_unit_ff", full, 6)
    figure("term_per_mim_af_um2", full * 1e3 / mim_area, 4)
    figure("term_area_part_ff", area_part, 6)
    figure("term_edge_part_ff", rest - strip_part, 4)
    figure("term_strip_part_ff", strip_part, 4)
    figure("term_kept_ff", rest, 4)
    figure("term_kept_per_mim_af_um2", rest * 1e3 / mim_area, 3)
    share("term_kept_share_typ_pct", 100 * rest / typical)
    figure("term_left_out_af_um2", coefficients["overlap"])
    share("term_left_out_share_typ_pct", 100 * area_part / typical)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Missing as problem:
        print(f"sky130_mim_capacitance.py: {problem}", file=sys.stderr)
        sys.exit(1)
