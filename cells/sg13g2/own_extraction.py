"""The project's own extraction of an SG13G2 cell whose upper diodes sit in isolated p-wells.

Magic cannot size a dantenna whose anode is an isolated p-well: it gives it w = l = the square root
of the whole p-well's area (13.2 um for bf_fbr's 10 um diodes, study SG13G2 rectifier). We measure
each isolated p-well and its diode in the layout, let signoff extract the cell against a copy of
the schematic in which those diodes have Magic's size, and write that netlist back with each of
them at its drawn size. Everything else in the netlist is signoff's Magic extraction.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[2]
LIMITS_FILE = "signoff/bigflip_sg13g2_n4.limits.toml"
LAYERS = {"activ": (1, 0), "nwell": (31, 0), "nbulay": (32, 0), "diode": (99, 31)}
DIODE_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+dantenna\b(.*)$", re.IGNORECASE | re.MULTILINE)
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)u\b", re.IGNORECASE)
TOLERANCE = 0.01


class ExtractionError(Exception):
    pass


# Layout

def isolated_diodes(gds, cell_name):
    """[(p-well area, diode w, diode l)] in um, one per isolated p-well."""
    if not gds.is_file():
        raise ExtractionError(f"no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read {gds}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractionError(f"{gds} has no cell {cell_name}")

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    nwell = region("nwell")
    wells = (nwell.holes() & region("nbulay")).merged()
    diodes = (region("activ") & region("diode")) - nwell
    unit = layout.dbu
    found = []
    for well in wells.each():
        inside = diodes & db.Region(well)
        if inside.count() != 1:
            raise ExtractionError(f"the isolated p-well at {well.bbox().center()} holds {inside.count()} diodes, not one")
        box = inside.bbox()
        found.append((well.area() * unit * unit, box.width() * unit, box.height() * unit))
    return found


# Schematic

def inlined(schematic):
    """The schematic's text with each included leaf schematic written in place of its line, so
    that an instance's diodes are found as a leaf cell's are."""
    if not schematic.is_file():
        raise ExtractionError(f"no schematic {schematic}")
    lines = []
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            included = schematic.parent / words[1].strip("\"'")
            if not included.is_file():
                raise ExtractionError(f"{schematic} includes {included}, which is missing")
            lines += included.read_text().splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def upper_diodes(text, substrate):
    """Names and sizes of the dantenna instances whose anode is not the substrate."""
    found = {}
    for name, anode, _, rest in DIODE_LINE.findall(text):
        if anode.upper() == substrate.upper():
            continue
        sizes = {key.lower(): float(value) for key, value in SIZE.findall(rest)}
        if set(sizes) != {"w", "l"}:
            raise ExtractionError(f"{name} gives no w and l in um")
        found[name] = (sizes["w"], sizes["l"])
    return found


def resized(text, names, side):
    def change(match):
        if match.group(1) not in names:
            return match.group(0)
        return f"{match.group(1)} {match.group(2)} {match.group(3)} dantenna" + SIZE.sub(
            lambda size: f"{size.group(1)}={side:.6g}u", match.group(4))
    return DIODE_LINE.sub(change, text)


def close(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


# Extraction

def extract(cell, gds, schematic, substrate, out):
    wells = isolated_diodes(gds, cell)
    if not wells:
        raise ExtractionError(f"{gds} has no isolated p-well")
    areas = {round(area, 4) for area, _, _ in wells}
    sizes = {(round(w, 4), round(l, 4)) for _, w, l in wells}
    if len(areas) != 1 or len(sizes) != 1:
        raise ExtractionError("the isolated p-wells or their diodes differ in size, so no one size stands for Magic's")
    magic_side = math.sqrt(areas.pop())
    drawn_w, drawn_l = sizes.pop()

    text = inlined(schematic)
    upper = upper_diodes(text, substrate)
    if len(upper) != len(wells):
        raise ExtractionError(f"{schematic.name} has {len(upper)} dantenna off {substrate} and the layout {len(wells)} isolated p-wells")
    for name, (w, l) in upper.items():
        if not (close(w, drawn_w) and close(l, drawn_l)):
            raise ExtractionError(f"{name} is {w:g} by {l:g} um in the schematic and {drawn_w:g} by {drawn_l:g} um as drawn")

    if shutil.which("signoff") is None:
        raise ExtractionError("signoff is not on PATH")
    with tempfile.TemporaryDirectory(prefix=f"{cell}_own_") as folder:
        folder = Path(folder)
        at_magic_size = folder / f"{cell}.spice"
        at_magic_size.write_text(resized(text, set(upper), magic_side))
        config = folder / "extract.toml"
        config.write_text(f'include = "{LIMITS_FILE}"\n\n[library]\ncells = ["{cell}"]\n'
                          f'layout = "{gds.resolve()}"\nschematic = "{at_magic_size}"\n')
        run = subprocess.run(["signoff", "extract", str(config), cell, "--to", str(folder / "extracted"),
                              "--out", str(folder / "signoff")], cwd=REPO, capture_output=True, text=True, timeout=600)
        lines = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
        netlist = folder / "extracted" / f"{cell}.spice"
        if run.returncode != 0 or not netlist.is_file():
            raise ExtractionError(f"signoff extract at Magic's size failed: {lines[-1] if lines else 'no output'}")
        extracted = netlist.read_text()

    # Every diode off the substrate comes back at Magic's size and goes out at the drawn one.
    count = 0

    def restore(match):
        nonlocal count
        name, anode, cathode, rest = match.groups()
        if anode.upper() == substrate.upper():
            return match.group(0)
        found = {key.lower(): float(value) for key, value in SIZE.findall(rest)}
        if not (close(found.get("w", 0), magic_side) and close(found.get("l", 0), magic_side)):
            raise ExtractionError(f"Magic gave {name} {rest.strip()}, not the side {magic_side:.4g} um of its p-well")
        count += 1
        sides = {"w": drawn_w, "l": drawn_l}
        return f"{name} {anode} {cathode} dantenna" + SIZE.sub(
            lambda size: f"{size.group(1)}={sides[size.group(1).lower()]:g}u", rest)

    body = DIODE_LINE.sub(restore, extracted)
    if count != len(wells):
        raise ExtractionError(f"signoff's netlist holds {count} dantenna off {substrate}, the layout {len(wells)} isolated p-wells")
    header, _, rest = body.partition("\n")
    if not header.startswith(f"* {cell}, extracted by"):
        raise ExtractionError(f"signoff's netlist begins with {header!r}")
    note = (f"* {cell}, extracted by Magic through signoff; its {count} diodes in isolated p-wells take their"
            f" drawn {drawn_w:g} by {drawn_l:g} um, where Magic gives {magic_side:.4g} um")
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    partial.write_text(f"{note}\n{rest}")
    partial.replace(out)
    return count, magic_side


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract an SG13G2 cell with its isolated diodes at their drawn size.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--schematic", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--substrate", default="VSS", help="the net of the substrate (default VSS)")
    arguments = parser.parse_args(argv)
    try:
        count, side = extract(arguments.cell, arguments.gds, arguments.schematic, arguments.substrate, arguments.out)
    except ExtractionError as error:
        print(f"own_extraction: {error}", file=sys.stderr)
        return 1
    print(f"own_extraction: wrote {arguments.out}, {count} isolated diodes from {side:.4g} um back to their drawn size")
    return 0


if __name__ == "__main__":
    sys.exit(main())
