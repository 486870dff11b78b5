"""Substrate-tie rule for the bigflip switch cell.

We flatten the named top cell, find every MOS gate (poly over diffusion) and sort it into NMOS
or PMOS by its implant and well, with the layers taken from the kit file's [ties] table. A
device passes when its whole diffusion sits inside a hole of a closed tap ring of the matching
type and no point of that diffusion is farther than the kit's tie distance from the ring. Where
a kit draws taps and diffusion on one layer, a ring is a polygon of that layer with no gate on
it. Each failing device gets one line, and the last line is the summary.
"""

import argparse
import math
import os
import re
import sys
import tomllib

import klayout.db as db

LAYER_KEYS = ("nwell", "diffusion", "tap", "poly", "p_implant", "n_implant")
LAYER_TEXT = re.compile(r"^\s*([0-9]+)\s*/\s*([0-9]+)\s*$")

# A kit without an n+ implant layer says "none" here. n+ is then wherever p_implant is not.
NO_LAYER = "none"

# The distance disc has its vertices on the circle, so it sits inside the true disc (to within
# one grid step) and the check errs towards failing. With 64 vertices that margin is under
# 0.2 % of the distance, and it only shows where a ring corner points at the device.
CIRCLE_VERTICES = 64


class InputError(Exception):
    pass


# Inputs

def read_kit(kit_path):
    if not os.path.isfile(kit_path):
        raise InputError(f"no kit file at {kit_path}")
    try:
        with open(kit_path, "rb") as handle:
            kit = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"cannot parse kit file {kit_path}: {error}")
    ties = kit.get("ties")
    if not isinstance(ties, dict):
        raise InputError(f"kit file {kit_path} has no [ties] table")
    distance = read_distance(ties, kit_path)
    layers = {key: read_layer(ties, key, kit_path) for key in LAYER_KEYS}
    return distance, layers


def read_distance(ties, kit_path):
    if "distance_um" not in ties:
        raise InputError(f"kit file {kit_path} has no [ties] distance_um")
    distance = ties["distance_um"]
    if isinstance(distance, bool) or not isinstance(distance, (int, float)):
        raise InputError(f"[ties] distance_um in {kit_path} is not a number")
    if not math.isfinite(distance) or distance <= 0:
        raise InputError(f"[ties] distance_um in {kit_path} must be positive, got {distance}")
    return float(distance)


def read_layer(ties, key, kit_path):
    if key not in ties:
        raise InputError(f"kit file {kit_path} has no [ties] {key}")
    value = ties[key]
    expected = 'a GDS layer as "layer/datatype"'
    if key == "n_implant":
        expected += f' or "{NO_LAYER}"'
    if not isinstance(value, str):
        raise InputError(f"[ties] {key} in {kit_path} is not a string, it must be {expected}")
    if key == "n_implant" and value == NO_LAYER:
        return None
    match = LAYER_TEXT.match(value)
    if not match:
        raise InputError(f"[ties] {key} in {kit_path} must be {expected}, got {value!r}")
    return int(match.group(1)), int(match.group(2))


def read_cell(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise InputError(f"no GDS file at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise InputError(f"cannot read GDS {gds_path}: {reason}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"GDS {gds_path} has no cell named {cell_name}")
    return layout, cell


def flat_layers(layout, cell, layers):
    regions = {}
    for name, spec in layers.items():
        if spec is None:
            regions[name] = None
            continue
        index = layout.find_layer(*spec)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index)).merged()
    return regions


# Geometry helpers

def disc(radius):
    return db.Polygon([
        db.Point(
            round(radius * math.cos(2 * math.pi * step / CIRCLE_VERTICES)),
            round(radius * math.sin(2 * math.pi * step / CIRCLE_VERTICES)),
        )
        for step in range(CIRCLE_VERTICES)
    ])


def reach_covers(ring, diffusion, radius):
    return (diffusion - ring.minkowski_sum(disc(radius))).is_empty()


def farthest_reach(ring, diffusion, low, dbu):
    # Bisect on the disc radius, in database units, for the smallest one that covers the
    # whole diffusion. The caller already knows that the radius `low` does not.
    box = (ring + diffusion).bbox()
    high = box.width() + box.height()
    while high - low > 1:
        middle = (low + high) // 2
        if reach_covers(ring, diffusion, middle):
            high = middle
        else:
            low = middle
    return high * dbu


def hole_polygons(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def enclosing_rings(rings, diffusion):
    found = db.Region()
    target = diffusion.bbox()
    for polygon in rings.each():
        if not polygon.bbox().contains(target.p1) or not polygon.bbox().contains(target.p2):
            continue
        for hole in hole_polygons(polygon):
            if (diffusion - db.Region(hole)).is_empty():
                found.insert(polygon)
                break
    return found


def around(rings, diffusion):
    target = diffusion.bbox()
    return any(
        polygon.bbox().contains(target.p1) and polygon.bbox().contains(target.p2)
        for polygon in rings.each()
    )


# Devices

def n_type(region, regions):
    if regions["n_implant"] is None:
        return region - regions["p_implant"]
    return region & regions["n_implant"]


def tap_of_type(region, ring_name, regions):
    if ring_name == "p+":
        return ((region & regions["p_implant"]) - regions["nwell"]).merged()
    return n_type(region & regions["nwell"], regions).merged()


def classify(gate, regions):
    touches_well = not (gate & regions["nwell"]).is_empty()
    inside_well = (gate - regions["nwell"]).is_empty()
    if regions["n_implant"] is None:
        n_gate = (gate & regions["p_implant"]).is_empty()
    else:
        n_gate = (gate - regions["n_implant"]).is_empty()
    if n_gate and not touches_well:
        return "NMOS"
    if (gate - regions["p_implant"]).is_empty() and inside_well:
        return "PMOS"
    return None


def unclear_type(regions):
    if regions["n_implant"] is None:
        n_gate = "clear of p_implant"
    else:
        n_gate = "under n_implant"
    return (
        f"device type unclear, the gate is neither {n_gate} outside nwell"
        f" nor under p_implant inside nwell"
    )


def check_device(kind, gate, regions, rings, radius, dbu, distance):
    diffusion = regions["diffusion"].interacting(gate)
    ring_name = "p+" if kind == "NMOS" else "n+"
    right = rings[ring_name]

    enclosing = enclosing_rings(right, diffusion)
    if enclosing.is_empty():
        if around(right, diffusion):
            return f"no closed tap ring, the {ring_name} tap around it does not close"
        other = rings["free"] - right
        if not enclosing_rings(other, diffusion).is_empty():
            return f"no closed tap ring, it is enclosed only by tap of the wrong type (needs {ring_name})"
        if not tap_of_type(diffusion & regions["tap"], ring_name, regions).is_empty():
            return (
                f"no closed tap ring, its only {ring_name} tap is merged with its own diffusion,"
                f" which does not count as a ring"
            )
        if not enclosing_rings(rings["held " + ring_name], diffusion).is_empty():
            return (
                f"no closed tap ring, the {ring_name} tap around it is merged with another"
                f" device's diffusion, which does not count as a ring"
            )
        return f"no closed tap ring, no {ring_name} tap surrounds it"

    if reach_covers(enclosing, diffusion, radius):
        return None
    reach = farthest_reach(enclosing, diffusion, radius, dbu)
    return (
        f"tap ring too far, diffusion reaches {reach:.3f} um from the {ring_name} ring"
        f" (limit {distance:.3f} um)"
    )


def run(gds_path, cell_name, kit_path):
    distance, layers = read_kit(kit_path)
    layout, cell = read_cell(gds_path, cell_name)
    dbu = layout.dbu
    radius = round(distance / dbu)
    if radius < 1:
        raise InputError(f"tie distance {distance} um is below the {dbu} um grid of {gds_path}")
    regions = flat_layers(layout, cell, layers)

    gates = (regions["poly"] & regions["diffusion"]).merged()
    if gates.is_empty():
        raise InputError(f"no MOS device in cell {cell_name} of {gds_path}")

    # A tap polygon that carries a gate is that device's own diffusion, never a ring. This
    # only matters where taps and diffusion share a layer, as Activ does on SG13G2.
    free = regions["tap"].not_interacting(gates)
    held = regions["tap"] - free
    rings = {
        "free": free,
        "p+": tap_of_type(free, "p+", regions),
        "n+": tap_of_type(free, "n+", regions),
        "held p+": tap_of_type(held, "p+", regions),
        "held n+": tap_of_type(held, "n+", regions),
    }

    # Report in a fixed order so that two runs on the same layout print the same lines.
    ordered = sorted(gates.each(), key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x))
    failures = []
    for polygon in ordered:
        gate = db.Region(polygon)
        center = polygon.bbox().center()
        where = f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"
        kind = classify(gate, regions)
        if kind is None:
            failures.append(f"MOS at {where}: {unclear_type(regions)}")
            continue
        problem = check_device(kind, gate, regions, rings, radius, dbu, distance)
        if problem:
            failures.append(f"{kind} at {where}: {problem}")

    return len(ordered), failures


def plural(count):
    return f"{count} device" if count == 1 else f"{count} devices"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every MOS device sits in a closed tap ring of its type.")
    parser.add_argument("--gds", required=True, help="layout to check")
    parser.add_argument("--cell", required=True, help="top cell, checked flattened")
    parser.add_argument("--kit", required=True, help="kit TOML with the [ties] distance and layers")
    arguments = parser.parse_args(argv)

    try:
        count, failures = run(arguments.gds, arguments.cell, arguments.kit)
    except InputError as error:
        print(f"tie rule: FAIL, {error}")
        return 2

    for line in failures:
        print(line)
    if failures:
        print(f"tie rule: FAIL, {plural(count)}, {len(failures)} failing")
        return 1
    print(f"tie rule: {plural(count)}, 0 failing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
