"""Substrate-tie rule for the bigflip switch cell.

We flatten the named top cell, find every MOS gate (poly over diff) and sort it into NMOS or
PMOS by its implant and well. A device passes when its whole diffusion sits inside a hole of a
closed tap ring of the matching type and no point of that diffusion is farther than the kit's
tie distance from the ring. Each failing device gets one line, and the last line is the summary.
"""

import argparse
import math
import os
import sys
import tomllib

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# The distance disc has its vertices on the circle, so it sits inside the true disc (to within
# one grid step) and the check errs towards failing. With 64 vertices that margin is under
# 0.2 % of the distance, and it only shows where a ring corner points at the device.
CIRCLE_VERTICES = 64


class InputError(Exception):
    pass


# Inputs

def read_distance(kit_path):
    if not os.path.isfile(kit_path):
        raise InputError(f"no kit file at {kit_path}")
    try:
        with open(kit_path, "rb") as handle:
            kit = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"cannot parse kit file {kit_path}: {error}")
    ties = kit.get("ties")
    if not isinstance(ties, dict) or "distance_um" not in ties:
        raise InputError(f"kit file {kit_path} has no [ties] distance_um")
    distance = ties["distance_um"]
    if isinstance(distance, bool) or not isinstance(distance, (int, float)):
        raise InputError(f"[ties] distance_um in {kit_path} is not a number")
    if not math.isfinite(distance) or distance <= 0:
        raise InputError(f"[ties] distance_um in {kit_path} must be positive, got {distance}")
    return float(distance)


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


def flat_layers(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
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

def classify(gate, regions):
    touches_well = not (gate & regions["nwell"]).is_empty()
    inside_well = (gate - regions["nwell"]).is_empty()
    if (gate - regions["nsdm"]).is_empty() and not touches_well:
        return "NMOS"
    if (gate - regions["psdm"]).is_empty() and inside_well:
        return "PMOS"
    return None


def check_device(kind, gate, regions, rings, radius, dbu, distance):
    diffusion = regions["diff"].interacting(gate)
    ring_name = "p+" if kind == "NMOS" else "n+"
    right = rings[ring_name]

    enclosing = enclosing_rings(right, diffusion)
    if enclosing.is_empty():
        if around(right, diffusion):
            return f"no closed tap ring, the {ring_name} tap around it does not close"
        other = regions["tap"] - right
        if not enclosing_rings(other, diffusion).is_empty():
            return f"no closed tap ring, it is enclosed only by tap of the wrong type (needs {ring_name})"
        return f"no closed tap ring, no {ring_name} tap surrounds it"

    if reach_covers(enclosing, diffusion, radius):
        return None
    reach = farthest_reach(enclosing, diffusion, radius, dbu)
    return (
        f"tap ring too far, diffusion reaches {reach:.3f} um from the {ring_name} ring"
        f" (limit {distance:.3f} um)"
    )


def run(gds_path, cell_name, kit_path):
    distance = read_distance(kit_path)
    layout, cell = read_cell(gds_path, cell_name)
    dbu = layout.dbu
    radius = round(distance / dbu)
    if radius < 1:
        raise InputError(f"tie distance {distance} um is below the {dbu} um grid of {gds_path}")
    regions = flat_layers(layout, cell)

    rings = {
        "p+": ((regions["tap"] & regions["psdm"]) - regions["nwell"]).merged(),
        "n+": (regions["tap"] & regions["nsdm"] & regions["nwell"]).merged(),
    }

    gates = (regions["poly"] & regions["diff"]).merged()
    if gates.is_empty():
        raise InputError(f"no MOS device in cell {cell_name} of {gds_path}")

    # Report in a fixed order so that two runs on the same layout print the same lines.
    ordered = sorted(gates.each(), key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x))
    failures = []
    for polygon in ordered:
        gate = db.Region(polygon)
        center = polygon.bbox().center()
        where = f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"
        kind = classify(gate, regions)
        if kind is None:
            failures.append(
                f"MOS at {where}: device type unclear, the gate is neither under nsdm outside"
                f" nwell nor under psdm inside nwell"
            )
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
    parser.add_argument("--kit", required=True, help="kit TOML with [ties] distance_um")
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
