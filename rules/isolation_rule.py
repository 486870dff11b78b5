"""Deep n-well rule for the bigflip rectifier cell.

Each upper diode of the bridge is an n+ diode in a p-well isolated by a deep n-well (nBuLay on
SG13G2), and that deep n-well must be tied to the diode's anode, so that the p-well, deep n-well
and substrate cannot act as a PNP. LVS sees the diode and its p-well but not which net the deep
n-well is on, so we trace the wiring here. A deep n-well passes when its n-well ring and its
isolated p-well are one net and it holds exactly one n+ diode.
"""

import argparse
import os
import sys

import klayout.db as db

# Layers of each kit. SG13G2 draws taps and diodes on Activ, with pSD marking p+.
KITS = {
    "sky130": {
        "layers": {
            "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44),
            "psdm": (94, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
            "via": (68, 44), "met2": (69, 20),
        },
        "labels": {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)},
        "contact": "licon",
        "wiring": ["li", "mcon", "met1", "via", "met2"],
    },
    "sg13g2": {
        "layers": {
            "dnwell": (32, 0), "nwell": (31, 0), "activ": (1, 0), "psd": (14, 0), "cont": (6, 0),
            "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
            "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
        },
        "labels": {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25)},
        "contact": "cont",
        "wiring": ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"],
    },
}


class InputError(Exception):
    pass


# Inputs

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


def flat_layers(layout, cell, kit):
    regions = {}
    for name, (layer, datatype) in kit["layers"].items():
        index = layout.find_layer(layer, datatype)
        shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = shapes.merged()
    texts = {}
    for name, (layer, datatype) in kit["labels"].items():
        index = layout.find_layer(layer, datatype)
        texts[name] = db.Texts() if index is None else db.Texts(cell.begin_shapes_rec(index))
    return regions, texts


# Connectivity

def devices(kit_name, regions):
    """The n+ and p+ taps and the n+ diodes of the kit's drawing."""
    if kit_name == "sky130":
        return {
            "ntap": (regions["tap"] & regions["nsdm"]).merged(),
            "ptap": (regions["tap"] & regions["psdm"]).merged(),
            "diode": (regions["diff"] & regions["nsdm"]).merged(),
        }
    n_plus = regions["activ"] - regions["psd"]
    return {
        "ntap": (n_plus & regions["nwell"]).merged(),
        "ptap": ((regions["activ"] & regions["psd"]) - regions["nwell"]).merged(),
        "diode": (n_plus - regions["nwell"]).merged(),
    }


def trace(cell_name, dbu, regions, texts, kit_name):
    """Nets of the wells, taps, diodes and wiring, with the derived layers they were traced on."""
    kit = KITS[kit_name]
    contact, wiring = kit["contact"], kit["wiring"]
    derived = {
        "well": regions["nwell"],
        "isolated": (regions["dnwell"] - regions["nwell"]).merged(),
        **devices(kit_name, regions),
        contact: regions[contact],
    }
    for name in wiring:
        derived[name] = regions[name]

    netlist = db.LayoutToNetlist(cell_name, dbu)
    for name, region in derived.items():
        netlist.register(region, name)
    for name, text in texts.items():
        netlist.register(text, f"{name}_label")

    for name in derived:
        netlist.connect(derived[name])
    netlist.connect(derived["well"], derived["ntap"])
    netlist.connect(derived["isolated"], derived["ptap"])
    for name in ("ntap", "ptap", "diode"):
        netlist.connect(derived[name], derived[contact])
    netlist.connect(derived[contact], derived[wiring[0]])
    for lower, upper in zip(wiring, wiring[1:]):
        netlist.connect(derived[lower], derived[upper])
    for name, text in texts.items():
        netlist.connect(derived[name], text)

    netlist.extract_netlist()
    return netlist, derived


def nets_touching(netlist, layer, area):
    """Nets that have a shape of this layer inside the area, by cluster id."""
    found = {}
    circuit = netlist.netlist().top_circuit()
    for net in circuit.each_net():
        shapes = netlist.shapes_of_net(net, layer, True)
        if not (shapes & area).is_empty():
            found[net.cluster_id] = net.name or f"net {net.cluster_id}"
    return found


# Check

def check_well(netlist, derived, well):
    area = db.Region(well)
    ring = nets_touching(netlist, derived["well"], area)
    isolated = nets_touching(netlist, derived["isolated"], area)
    diodes = (derived["diode"] & area).merged()
    count = diodes.count()

    if not ring:
        return "no n-well ring over the deep n-well"
    if not isolated:
        return "no isolated p-well inside the deep n-well"
    if len(ring) > 1 or len(isolated) > 1 or set(ring) != set(isolated):
        ring_names = ", ".join(sorted(ring.values()))
        well_names = ", ".join(sorted(isolated.values()))
        return f"deep n-well not tied to its p-well (n-well ring on {ring_names}, p-well on {well_names})"
    if count != 1:
        return f"deep n-well holds {count} n+ diodes, not one of its own"
    return None


def run(gds_path, cell_name, kit_name="sky130"):
    if kit_name not in KITS:
        raise InputError(f"no layers for kit {kit_name}; the rule knows {', '.join(sorted(KITS))}")
    layout, cell = read_cell(gds_path, cell_name)
    regions, texts = flat_layers(layout, cell, KITS[kit_name])
    wells = list(regions["dnwell"].each())
    if not wells:
        return 0, [f"no deep n-well in cell {cell_name}: the upper diodes are not isolated"]

    netlist, derived = trace(cell_name, layout.dbu, regions, texts, kit_name)

    # Report in a fixed order so that two runs on the same layout print the same lines.
    wells.sort(key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x))
    failures = []
    for well in wells:
        problem = check_well(netlist, derived, well)
        if problem:
            center = well.bbox().center()
            failures.append(f"deep n-well at ({center.x * layout.dbu:.3f}, "
                            f"{center.y * layout.dbu:.3f}) um: {problem}")
    return len(wells), failures


def plural(count):
    return f"{count} deep n-well" if count == 1 else f"{count} deep n-wells"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every deep n-well is tied to its own diode's anode.")
    parser.add_argument("--gds", required=True, help="layout to check")
    parser.add_argument("--cell", required=True, help="top cell, checked flattened")
    parser.add_argument("--kit", default="sky130", help="kit whose layers the layout uses (default sky130)")
    arguments = parser.parse_args(argv)

    try:
        count, failures = run(arguments.gds, arguments.cell, arguments.kit)
    except InputError as error:
        print(f"isolation rule: FAIL, {error}")
        return 2

    for line in failures:
        print(line)
    if failures:
        print(f"isolation rule: FAIL, {plural(count)}, {len(failures)} failing")
        return 1
    print(f"isolation rule: {plural(count)}, 0 failing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
