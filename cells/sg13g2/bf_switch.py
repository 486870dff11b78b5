"""bf_switch: the pass gate between A and B with its level-shifted, complementary gate drive.

Every device sits in a closed tap ring of its own. The NMOS devices and the input inverter's
PMOS, in a VDD_LV well of its own, form the lower row, and the VDD_HV PMOS devices the upper row.
Metal2 stubs lead every signal terminal across its ring into a band of Metal3 tracks between the
rows, one track per net. Device sizes come from the parameter module, and the numbers typed
below are layout rules.
"""

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells  # noqa: E402
from pcells import GeneratorError  # noqa: E402

# kit layers that the parameter module does not name
ACTIV = "1/0"
GATPOLY = "5/0"
GATPOLY_PIN = "5/2"
CONT = "6/0"
PSD = "14/0"
NWELL = "31/0"
THICK_OXIDE = "44/0"

# rules (um)
GRID = 0.005
MIN_WIDTH = 0.30       # narrowest finger of nmosHV and pmosHV
CONT_SIZE = 0.16
CONT_SPACE = 0.20
POLY_ENCLOSURE = 0.07
M1_SPACE = 0.18
POLY_CAP = 0.18        # finger end beyond diffusion, as the PCell draws it
STRAP = 0.30           # gate strap height beyond the finger ends
GAP_SIDE = 0.30        # diffusion to ring, left and right
GAP_FAR = 0.45         # diffusion to ring, supply side (pSD.j1 and pSD.d1)
GAP_GATE = 0.70        # diffusion to ring, strap side (gate pad to ring Metal1)
TAP_PSD = 0.03         # pSD beyond the p+ ring
WELL_TAP = 0.62        # NWell around the n+ ring (NW.e1)
WELL_SPACE = 1.80      # NWell to NWell of another net (NW.b1)
WELL_PTAP = 0.67       # NWell to the p+ ring (NW.f1), with margin
OXIDE_EDGE = 0.30      # cell edge to any diffusion (TGO.a)
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05         # endcap enclosure of a via
VIA_SIDE = 0.01        # side enclosure of a via
PAD_GATE = 0.31        # Metal1 pad over a gate contact (M1.d)
PAD_LENGTH = 0.45      # shortest Metal1 pad under a drain via (M1.d)
STUB = 0.20            # Metal2 stub width
STUB_WIDE = 0.50       # Metal2 stub width of A and B
GATE_OUT = 0.44        # pass gate contact beyond the diffusion, clear of the wide stubs
M2_SPACE_WIDE = 0.24
TRACK = 0.30           # Metal3 track width, control nets
TRACK_WIDE = 1.00      # Metal3 track width, A and B (switch current)
TRACK_SPACE = 0.25
TRACK_END = 0.10
BAND_MARGIN = 0.10     # via1 to the track band
RAIL_OUT = 0.60        # supply rail beyond the ring's far side
PIN_LENGTH = 0.60
SHIFT_STEP = 0.05
SHIFT_LIMIT = 10.0

SUPPLIES = ("VSS", "VDD_HV", "VDD_LV")
TRACK_NETS = ("PHI", "PHIB", "QB", "Q", "GN", "GP", "A", "B")
SWITCH_NETS = ("A", "B")


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, top, params):
        self.layout = layout
        self.top = top
        self.layers = {}
        self.params = params

    def index(self, spec):
        if spec not in self.layers:
            self.layers[spec] = pcells.layer(self.layout, spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = pya.Box(round(snap(x0) * 1000), round(snap(y0) * 1000), round(snap(x1) * 1000), round(snap(y1) * 1000))
        if box.width() <= 0 or box.height() <= 0:
            raise GeneratorError(f"empty shape on {spec} at ({x0:.3f}, {y0:.3f})")
        self.top.shapes(self.index(spec)).insert(box)

    def region(self, spec, region):
        self.top.shapes(self.index(spec)).insert(region)

    def text(self, spec, name, x, y):
        self.top.shapes(self.index(spec)).insert(pya.Text(name, round(snap(x) * 1000), round(snap(y) * 1000)))

    def cuts(self, spec, x0, y0, x1, y1, size, space):
        """Fills the box with as many cuts as fit, centred."""
        columns = int((x1 - x0 + space + 1e-6) // (size + space))
        rows = int((y1 - y0 + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise GeneratorError(f"no room for a cut on {spec} at ({x0:.3f}, {y0:.3f})")
        pitch = size + space
        left = snap((x0 + x1 - columns * pitch + space) / 2)
        bottom = snap((y0 + y1 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(spec, x, y, x + size, y + size)


# Devices

class Device:
    """One MOS device as placed: its PCell, its nets and where its terminals land."""

    def __init__(self, name, kind, width, length, fingers, gate, nets):
        self.name = name
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.gate = gate
        self.nets = nets


def folded(total, height):
    # Split a device taller than the row into fingers of a 10 nm multiple, which the PCell
    # draws with contacts. Netgen adds the widths of parallel fingers back up.
    total_nm = round(total * 1000)
    count = max(1, math.ceil(total / height - 1e-9))
    for fingers in range(count, 4 * count + 1):
        if total_nm % (10 * fingers) == 0:
            return fingers
    raise GeneratorError(f"cannot fold a {total:g} um device into fingers of a 10 nm multiple")


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def device_plan(p):
    length = p.switch_length_um
    height = max(p.switch_pass_nmos_width_um, p.switch_pass_pmos_width_um)

    def single(name, kind, role, gate, drain, supply, device_length=length):
        total = getattr(p, f"switch_{role}_width_um") * getattr(p, f"switch_{role}_fingers", 1)
        fingers = folded(total, height)
        return Device(name, kind, total / fingers, device_length, fingers, gate, alternate(supply, drain, fingers))

    def passing(name, kind, role, gate):
        fingers = getattr(p, f"switch_{role}_fingers")
        width = getattr(p, f"switch_{role}_width_um")
        return Device(name, kind, width, length, fingers, gate, alternate("A", "B", fingers))

    nmos = [
        single("MI1", "n", "input_nmos", "PHI", "PHIB", "VSS"),
        single("MS1", "n", "shift_nmos", "PHI", "QB", "VSS"),
        single("MS2", "n", "shift_nmos", "PHIB", "Q", "VSS"),
        single("MD1", "n", "drive_nmos", "QB", "GN", "VSS"),
        single("MD3", "n", "drive_nmos", "Q", "GP", "VSS"),
        passing("MP1", "n", "pass_nmos", "GN"),
    ]
    low = [single("MI2", "p", "input_pmos", "PHI", "PHIB", "VDD_LV")]
    high = [
        single("MS3", "p", "shift_pmos", "Q", "QB", "VDD_HV", p.switch_shift_pmos_length_um),
        single("MS4", "p", "shift_pmos", "QB", "Q", "VDD_HV", p.switch_shift_pmos_length_um),
        single("MD2", "p", "drive_pmos", "QB", "GN", "VDD_HV"),
        single("MD4", "p", "drive_pmos", "Q", "GP", "VDD_HV"),
        passing("MP2", "p", "pass_pmos", "GP"),
    ]
    return nmos, low, high


def make_cell(layout, device, metal1, min_length):
    name = "nmosHV" if device.kind == "n" else "pmosHV"
    # The PCells quietly widen a finger or a gate below the kit's minimum, which LVS would
    # then report as a size mismatch, so we refuse such a size here.
    if device.width < MIN_WIDTH - 1e-9 or device.length < min_length - 1e-9:
        size = f"{device.width:g} by {device.length:g} um"
        raise GeneratorError(f"{device.name}: a finger of {size} is under the kit's minimum")
    cell = pcells.pcell(layout, name, {
        "w": pcells.micrometres(round(device.width * device.fingers, 4)),
        "l": pcells.micrometres(device.length),
        "ng": str(device.fingers),
    })
    activ = pya.Region(cell.begin_shapes_rec(pcells.layer(layout, ACTIV))).merged()
    poly = pya.Region(cell.begin_shapes_rec(pcells.layer(layout, GATPOLY))).merged()
    metal = pya.Region(cell.begin_shapes_rec(pcells.layer(layout, metal1))).merged()
    if activ.count() != 1 or poly.count() != device.fingers or metal.count() != device.fingers + 1:
        raise GeneratorError(f"{name} {device.name} did not come out as {device.fingers} fingers")
    box = activ.bbox()
    gates = sorted((b.left / 1000, b.right / 1000) for b in (shape.bbox() for shape in poly.each()))
    if abs(box.height() / 1000 - device.width) > 0.001 or any(abs(b - a - device.length) > 0.001 for a, b in gates):
        raise GeneratorError(f"{name} {device.name} did not come out {device.width:g} by {device.length:g} um")
    device.cell = cell
    device.activ = [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]
    device.fingers_x = gates
    device.strips_x = sorted((b.left + b.right) / 2000 for b in (strip.bbox() for strip in metal.each()))
    device.length_x = device.activ[2] - device.activ[0]


def is_pass(device):
    return any(net in SWITCH_NETS for net in device.nets)


def gate_contact_x(device):
    # A pass device takes its gate contact past the last finger, so that every A and B stub
    # can be wide.
    if is_pass(device):
        return device.activ[2] + GATE_OUT
    return sum(device.fingers_x[0]) / 2


def right_gap(device):
    if is_pass(device):
        return max(GAP_SIDE, GATE_OUT + PAD_GATE / 2 + M1_SPACE)
    return GAP_SIDE


# Rows

class Group:
    """Devices of one kind in abutting tap rings on one supply. The rings of a PMOS group share one well."""

    def __init__(self, kind, supply, devices):
        self.kind = kind
        self.supply = supply
        self.devices = devices
        self.tiles = []

    def place(self, x, ring):
        self.tiles = []
        for device in self.devices:
            x1 = snap(x + 2 * ring + GAP_SIDE + device.length_x + right_gap(device))
            self.tiles.append((device, x, x1))
            x = x1 - ring
        return self.tiles[-1][2]

    @property
    def left(self):
        return self.tiles[0][1]

    @property
    def right(self):
        return self.tiles[-1][2]


def group_gap(first, second):
    if first.kind == "p" and second.kind == "p":
        return 2 * WELL_TAP + WELL_SPACE
    if first.kind != second.kind:
        return WELL_TAP + WELL_PTAP
    raise GeneratorError(f"two NMOS groups side by side, on {first.supply} and {second.supply}")


def edge_margin(group):
    return WELL_TAP + WELL_SPACE / 2 if group.kind == "p" else OXIDE_EDGE


def place_row(groups, ring):
    x = 0.0
    for index, group in enumerate(groups):
        if index:
            x += group_gap(groups[index - 1], group)
        x = group.place(x, ring)


def stubs_of(device, x, activ_y, facing_up):
    """The Metal2 stubs of one device: (net, x centre, width, via1 centres y, on the gate)."""
    left = x - device.activ[0]
    bottom, top = activ_y
    found = []
    gate_x = snap(left + gate_contact_x(device))
    gate_y = top + POLY_CAP + STRAP / 2 if facing_up else bottom - POLY_CAP - STRAP / 2
    found.append((device.gate, gate_x, STUB, [snap(gate_y)], True))
    step = VIA + VIA_SPACE
    for index, net in enumerate(device.nets):
        if net in SUPPLIES:
            continue
        # A and B take a column of vias down the whole strip, the others one by the strap.
        centre = top - VIA / 2 - VIA_END - GRID if facing_up else bottom + VIA / 2 + VIA_END + GRID
        centres = [snap(centre)]
        while net in SWITCH_NETS:
            following = centres[-1] - step if facing_up else centres[-1] + step
            if following - VIA / 2 - VIA_END < bottom - 1e-6 or following + VIA / 2 + VIA_END > top + 1e-6:
                break
            centres.append(snap(following))
        width = STUB_WIDE if net in SWITCH_NETS else STUB
        found.append((net, snap(left + device.strips_x[index]), width, centres, False))
    return found


def order_tracks(lower, upper):
    """A track order in which no lower-row stub meets an upper-row stub of another net, or None."""
    below = {net: set() for net in TRACK_NETS}
    for net_low, x_low, width_low, _, _ in lower:
        for net_high, x_high, width_high, _, _ in upper:
            if net_low != net_high and abs(x_low - x_high) < (width_low + width_high) / 2 + M2_SPACE_WIDE:
                below[net_low].add(net_high)
    entering = {net: 0 for net in TRACK_NETS}
    for net in TRACK_NETS:
        for after in below[net]:
            entering[after] += 1
    order, left = [], list(TRACK_NETS)
    while left:
        pick = next((net for net in left if entering[net] == 0), None)
        if pick is None:
            return None
        order.append(pick)
        left.remove(pick)
        for after in below[pick]:
            entering[after] -= 1
    return order


def tie_distance(hole, activ):
    """The farthest point of a box of diffusion from the edges of the rectangular hole around it."""
    def reach(low, high, edge_low, edge_high):
        middle = min(max((edge_low + edge_high) / 2, low), high)
        return min(middle - edge_low, edge_high - middle)
    return min(reach(activ[0], activ[2], hole[0], hole[2]), reach(activ[1], activ[3], hole[1], hole[3]))


# Drawing

def draw_ring(drawing, kind, x0, y0, x1, y1, ring):
    outer = pya.Region(pya.Box(*(round(v * 1000) for v in (x0, y0, x1, y1))))
    inner = pya.Region(pya.Box(*(round(v * 1000) for v in (x0 + ring, y0 + ring, x1 - ring, y1 - ring))))
    shape = outer - inner
    drawing.region(ACTIV, shape)
    drawing.region(drawing.params.layout_met1, shape)
    if kind == "n":
        drawing.region(PSD, shape.sized(round(TAP_PSD * 1000)))


def ring_contacts(drawing, boxes, ring):
    """One row of contacts along the middle of every side of a group of abutting rings."""
    pitch = CONT_SIZE + CONT_SPACE
    margin = (ring - CONT_SIZE) / 2

    def run(low, high):
        count = int((high - low + CONT_SPACE + 1e-6) // pitch)
        start = snap((low + high - count * pitch + CONT_SPACE) / 2)
        return [snap(start + step * pitch) for step in range(count)]

    x0, y0 = boxes[0][0], boxes[0][1]
    x1, y1 = boxes[-1][2], boxes[-1][3]
    for y in (y0 + margin, y1 - ring + margin):
        for x in run(x0 + margin, x1 - margin):
            drawing.box(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
    for side in [box[0] for box in boxes] + [x1 - ring]:
        for y in run(y0 + ring + CONT_SPACE - margin, y1 - ring - CONT_SPACE + margin):
            drawing.box(CONT, side + margin, y, side + margin + CONT_SIZE, y + CONT_SIZE)


def draw_device(drawing, device, x, bottom, facing_up, supply_y):
    """Places the PCell with its diffusion's lower left corner at (x, bottom), then its gate strap and supply ties."""
    met1 = drawing.params.layout_met1
    top = bottom + device.width
    shift = snap(x - device.activ[0])
    offset = pya.Trans(round(shift * 1000), round((bottom - device.activ[1]) * 1000))
    drawing.top.insert(pya.CellInstArray(device.cell.cell_index(), offset))

    # gate strap and contact
    first, last = device.fingers_x[0], device.fingers_x[-1]
    if facing_up:
        s0, s1 = top + POLY_CAP, top + POLY_CAP + STRAP
    else:
        s0, s1 = bottom - POLY_CAP - STRAP, bottom - POLY_CAP
    gx = snap(shift + gate_contact_x(device))
    drawing.box(GATPOLY, first[0] + shift, s0, max(last[1] + shift, gx + CONT_SIZE / 2 + POLY_ENCLOSURE), s1)
    gy = snap((s0 + s1) / 2)
    drawing.box(CONT, gx - CONT_SIZE / 2, gy - CONT_SIZE / 2, gx + CONT_SIZE / 2, gy + CONT_SIZE / 2)
    drawing.box(met1, gx - PAD_GATE / 2, gy - PAD_GATE / 2, gx + PAD_GATE / 2, gy + PAD_GATE / 2)

    # supply strips to the ring
    for index, net in enumerate(device.nets):
        if net in SUPPLIES:
            sx = snap(shift + device.strips_x[index])
            near = bottom + 0.1 if facing_up else top - 0.1
            drawing.box(met1, sx - 0.08, supply_y, sx + 0.08, near)


def draw(p):
    layout, top = pcells.new_layout("bf_switch")
    drawing = Drawing(layout, top, p)
    met1, met2, met3 = p.layout_met1, p.layout_met2, p.layout_met3
    via1, via2 = p.layout_via1, p.layout_via2
    ring = p.switch_ring_width_um
    nmos, low, high = device_plan(p)
    for device in nmos + low + high:
        make_cell(layout, device, met1, p.devices_min_length_um)

    # The input inverter's PMOS sits at the end of the NMOS row, where the row would otherwise
    # leave room. Its VDD_LV well keeps clear of the NMOS rings and of the VDD_HV well above.
    lower = [Group("n", "VSS", nmos), Group("p", "VDD_LV", low)]
    upper = [Group("p", "VDD_HV", high)]
    place_row(lower, ring)
    place_row(upper, ring)
    rows = ((lower, True), (upper, False))

    # row heights, each measured from its own ring edge
    def ring_height(groups):
        return 2 * ring + GAP_FAR + max(d.width for g in groups for d in g.devices) + GAP_GATE

    low_y0 = 0.0
    low_y1 = ring_height(lower)
    high_height = ring_height(upper)

    # diffusion against the ring's supply side
    def diffusion(groups, facing_up, y0, y1):
        for group in groups:
            for device, x0, x1 in group.tiles:
                x = x0 + ring + GAP_SIDE
                bottom = y0 + ring + GAP_FAR if facing_up else y1 - ring - GAP_FAR - device.width
                yield group, device, x0, x1, x, bottom

    low_stubs = [s for _, d, _, _, x, b in diffusion(lower, True, low_y0, low_y1)
                 for s in stubs_of(d, x, (b, b + d.width), True)]
    high_local = [s for _, d, _, _, x, b in diffusion(upper, False, 0.0, high_height)
                  for s in stubs_of(d, x, (b, b + d.width), False)]

    # upper row shift that lets the tracks be ordered
    shift, order = None, None
    for step in range(int(round(SHIFT_LIMIT / SHIFT_STEP)) + 1):
        for sign in (1, -1) if step else (1,):
            dx = snap(sign * step * SHIFT_STEP)
            order = order_tracks(low_stubs, [(n, snap(x + dx), w, ys, g) for n, x, w, ys, g in high_local])
            if order is not None:
                shift = dx
                break
        if order is not None:
            break
    if order is None:
        raise GeneratorError("no track order found for any shift of the upper row")
    for group in upper:
        group.tiles = [(d, x0 + shift, x1 + shift) for d, x0, x1 in group.tiles]

    # track band between the rows
    tracks = {}
    y = max(c + VIA / 2 for _, _, _, ys, _ in low_stubs for c in ys) + BAND_MARGIN
    for net in order:
        width = TRACK_WIDE if net in SWITCH_NETS else TRACK
        tracks[net] = (snap(y), snap(y + width))
        y += width + TRACK_SPACE
    band_top = y - TRACK_SPACE
    lowest = min(c - VIA / 2 for _, _, _, ys, _ in high_local for c in ys)
    apart = max(WELL_TAP + WELL_PTAP if a.kind != b.kind else 2 * WELL_TAP + WELL_SPACE
                for a in lower for b in upper)
    high_y0 = snap(max(band_top + BAND_MARGIN - lowest, low_y1 + apart))
    high_y1 = high_y0 + high_height
    high_stubs = [(n, snap(x + shift), w, [snap(c + high_y0) for c in ys], g) for n, x, w, ys, g in high_local]

    # cell extent
    x_min = snap(min(groups[0].left - edge_margin(groups[0]) for groups, _ in rows))
    x_max = snap(max(groups[-1].right + edge_margin(groups[-1]) for groups, _ in rows))
    y_min = snap(low_y0 - max([RAIL_OUT] + [WELL_TAP for g in lower if g.kind == "p"]))
    y_max = snap(high_y1 + max([RAIL_OUT] + [WELL_TAP for g in upper if g.kind == "p"]))

    # rings, wells, devices
    worst = 0.0
    for groups, facing_up in rows:
        y0, y1 = (low_y0, low_y1) if facing_up else (high_y0, high_y1)
        supply_y = y0 + ring / 2 if facing_up else y1 - ring / 2
        for group, device, x0, x1, x, bottom in diffusion(groups, facing_up, y0, y1):
            draw_ring(drawing, group.kind, x0, y0, x1, y1, ring)
            draw_device(drawing, device, x, bottom, facing_up, supply_y)
            hole = (x0 + ring, y0 + ring, x1 - ring, y1 - ring)
            worst = max(worst, tie_distance(hole, (x, bottom, x + device.length_x, bottom + device.width)))
        for group in groups:
            ring_contacts(drawing, [(x0, y0, x1, y1) for _, x0, x1 in group.tiles], ring)
            if group.kind == "p":
                drawing.box(NWELL, group.left - WELL_TAP, y0 - WELL_TAP, group.right + WELL_TAP, y1 + WELL_TAP)
    if worst > p.ties_distance_um:
        limit = p.ties_distance_um
        raise GeneratorError(f"diffusion lies {worst:.2f} um from its tap ring, past the {limit:g} um limit")
    drawing.box(THICK_OXIDE, x_min, y_min, x_max, y_max)

    # stubs from the terminals to the tracks
    reach = {net: [] for net in TRACK_NETS}
    for stubs, facing_up in ((low_stubs, True), (high_stubs, False)):
        for net, x, width, centres, gate in stubs:
            t0, t1 = tracks[net]
            for c in centres:
                drawing.box(via1, x - VIA / 2, c - VIA / 2, x + VIA / 2, c + VIA / 2)
            if not gate:
                pad = VIA / 2 + VIA_SIDE
                y0, y1 = min(centres) - VIA / 2 - VIA_END, max(centres) + VIA / 2 + VIA_END
                if facing_up:
                    y0 = min(y0, y1 - PAD_LENGTH)
                else:
                    y1 = max(y1, y0 + PAD_LENGTH)
                drawing.box(met1, x - pad, y0, x + pad, y1)
            if facing_up:
                drawing.box(met2, x - width / 2, min(centres) - VIA / 2 - VIA_END, x + width / 2, t1)
            else:
                drawing.box(met2, x - width / 2, t0, x + width / 2, max(centres) + VIA / 2 + VIA_END)
            reach[net].append((x - width / 2, x + width / 2))

    # Same-net stubs from both rows may overlap or nearly meet over their track. We fill the
    # notch between them and cut the via2 once for the merged span.
    for net in order:
        t0, t1 = tracks[net]
        spans = []
        for a, b in sorted(reach[net]):
            if spans and a - spans[-1][1] < M2_SPACE_WIDE:
                spans[-1][1] = max(spans[-1][1], b)
            else:
                spans.append([a, b])
        for a, b in spans:
            drawing.box(met2, a, t0, b, t1)
            drawing.cuts(via2, a + GRID, t0 + VIA_END, b - GRID, t1 - VIA_END, VIA, VIA_SPACE)

    # tracks, with A and PHI out to the left edge and B to the right
    edge = {"A": x_min, "PHI": x_min, "B": x_max}
    for net in order:
        t0, t1 = tracks[net]
        left = min(a for a, _ in reach[net]) - TRACK_END
        right = max(b for _, b in reach[net]) + TRACK_END
        if net in edge:
            left, right = min(left, edge[net]), max(right, edge[net])
        drawing.box(met3, left, t0, right, t1)

    # supply rails over the rings' supply side
    rails = {}
    for groups, facing_up in rows:
        y0, y1 = (y_min, low_y0 + ring) if facing_up else (high_y1 - ring, high_y1 + RAIL_OUT)
        for index, group in enumerate(groups):
            x0 = x_min if index == 0 else group.left
            x1 = x_max if index == len(groups) - 1 else group.right
            drawing.box(met1, x0, y0, x1, y1)
            drawing.box(met2, x0, y0, x1, y1)
            drawing.cuts(via1, x0 + VIA_END, y0 + VIA_END, x1 - VIA_END, y1 - VIA_END, VIA, VIA_SPACE)
            rails[group.supply] = (x0, y0, x1, y1)

    # The tiler reads leaf cells flat. The PCells mark their terminals on the pin purposes of
    # Metal1 and GatPoly, and we drop those marks so that the only pins left are the ports.
    top.flatten(-1, True)
    for spec in (p.layout_met1_pin, GATPOLY_PIN):
        top.shapes(drawing.index(spec)).clear()

    # ports, in the order of the schematic
    def pin(name, pin_layer, label_layer, left, y0, y1):
        x0, x1 = (x_min, x_min + PIN_LENGTH) if left else (x_max - PIN_LENGTH, x_max)
        drawing.box(pin_layer, x0, y0, x1, y1)
        drawing.text(label_layer, name, (x0 + x1) / 2, (y0 + y1) / 2)

    metal3 = (p.layout_met3_pin, p.layout_met3_label)
    metal2 = (p.layout_met2_pin, p.layout_met2_label)
    pin("A", *metal3, True, *tracks["A"])
    pin("B", *metal3, False, *tracks["B"])
    pin("PHI", *metal3, True, *tracks["PHI"])
    for name, left in (("VDD_HV", False), ("VDD_LV", False), ("VSS", True)):
        x0, y0, x1, y1 = rails[name]
        if (x0 if left else x1) != (x_min if left else x_max):
            raise GeneratorError(f"the {name} rail does not reach the cell's {'left' if left else 'right'} edge")
        pin(name, *metal2, left, y0, y1)

    # boundary, and the cell moved so that its lower left corner is the origin
    drawing.box(p.layout_boundary, x_min, y_min, x_max, y_max)
    top.transform(pya.Trans(-round(x_min * 1000), -round(y_min * 1000)))
    width, height = x_max - x_min, y_max - y_min
    print(f"bf_switch: {width:.3f} x {height:.3f} um = {width * height:.1f} um2, upper row shift {shift:.2f} um, "
          f"tie {worst:.2f} um, tracks {' '.join(order)}")
    return layout, top


pcells.run(draw)
