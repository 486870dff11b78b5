"""A cap_cmim over interdigitated metal fingers of its two plates, shared by bf_mim_unit and the
capacitor study's test cell bf_finger_test.

Every finger metal carries the same pattern: horizontal fingers at one pitch, those of the net
TOP joined by a vertical spine on the right, those of BOT by a spine on the left. The fingers of
one net lie over each other on every metal, so TOP and BOT couple sideways within each metal,
and the spines of each net are joined metal to metal by a column of vias. Each finger ends one
space short of the other net's spine. Lengths are in um; the layout's unit is 1 nm.

Over the fingers, mim_over_fingers places the cmim PCell: its MIM, its Metal5 bottom plate
(BOT) and its TopMetal1 top plate (TOP). The BOT spine on the left lies under the Metal5 plate
and rises to it through Via4; the TOP spine on the right rises through Via4 to a Metal5 island,
TopVia1 and a TopMetal1 strip from the top plate. The lowest finger is TOP's and the highest
BOT's, so a unit's TOP never faces a neighbour's TOP. The numbers typed below are layout rules
of the kit; every size comes from the parameter module or the caller.
"""

import pya

import pcells
from pcells import GeneratorError, layer

# kit layers that the parameter module does not name
TOPVIA1 = "125/0"
TOPMETAL1 = "126/0"
TOPMETAL1_PIN = "126/2"
TOPMETAL1_LABEL = "126/25"

# rules (um)
MIM_DEVICE_MAX_UM2 = 5625.0  # MIM.g
WIDE_SPACE = 0.6  # Mn.f: a Metal5 plate wider than 10 um keeps 0.6 um from other Metal5
TV1 = 0.42  # TV1.a
TV1_SPACE = 0.42  # TV1.b
TV1_M5 = 0.1  # TV1.c
TV1_TM1 = 0.42  # TV1.d
TM1_WIDTH = 1.64  # TM1.a
TM1_SPACE = 1.64  # TM1.b
TM1_OVERHANG = 0.06  # the PCell's top plate may reach this far past its MIM (TV1.d - MIM.d)


def nm(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return pya.Box(nm(x0), nm(y0), nm(x1), nm(y1))


class Fingers:
    """The finger pattern of the kit file's [unit] table over the box x0..x1, y0..y1."""

    def __init__(self, p, x0, y0, x1, y1):
        self.metals = int(p.unit_finger_metals)
        self.width = p.unit_finger_width_um
        self.space = p.unit_finger_space_um
        self.pitch = self.width + self.space
        # A spine holds one column of vias with the end-of-line enclosure on both sides.
        self.cut = max(getattr(p, f"layout_via{n}_size_um") for n in range(1, self.metals + 1))
        self.cut_space = max(getattr(p, f"layout_via{n}_space_um") for n in range(1, self.metals + 1))
        self.enclosure = max(getattr(p, f"layout_via{n}_enclosure_um") for n in range(1, self.metals + 1))
        self.spine = max(self.cut + 2 * self.enclosure, self.width)
        self.count = int((y1 - y0 + self.space) / self.pitch + 1e-9)
        if self.count < 2 or x1 - x0 < 2 * self.spine + 2 * self.space + self.width:
            raise GeneratorError(f"no room for fingers in {x1 - x0:g} by {y1 - y0:g} um")
        self.x0, self.y0, self.x1 = x0, y0, x1
        self.y1 = y0 + self.count * self.pitch - self.space
        self.p = p

    def finger_y(self, index):
        return self.y0 + index * self.pitch

    def net(self, index):
        """Fingers alternate, TOP first."""
        return "TOP" if index % 2 == 0 else "BOT"

    def spine_box(self, net):
        if net == "TOP":
            return (self.x1 - self.spine, self.y0, self.x1, self.y1)
        return (self.x0, self.y0, self.x0 + self.spine, self.y1)

    def finger_box(self, index):
        y = self.finger_y(index)
        if self.net(index) == "TOP":
            return (self.x0 + self.spine + self.space, y, self.x1, y + self.width)
        return (self.x0, y, self.x1 - self.spine - self.space, y + self.width)

    def via_boxes(self, net):
        """The via column in a spine, centred across it."""
        sx0, sy0, sx1, sy1 = self.spine_box(net)
        cx = (sx0 + sx1) / 2
        step = self.cut + self.cut_space
        y = sy0 + self.enclosure
        boxes = []
        while y + self.cut + self.enclosure <= sy1 + 1e-9:
            boxes.append((cx - self.cut / 2, y, cx + self.cut / 2, y + self.cut))
            y += step
        return boxes

    def draw(self, layout, cell):
        for n in range(1, self.metals + 1):
            metal = cell.shapes(layer(layout, getattr(self.p, f"layout_met{n}")))
            region = pya.Region()
            for net in ("TOP", "BOT"):
                region.insert(box(*self.spine_box(net)))
            for index in range(self.count):
                region.insert(box(*self.finger_box(index)))
            metal.insert(region.merged())
            if n < self.metals:
                self.draw_vias(layout, cell, n)

    def draw_vias(self, layout, cell, n, nets=("TOP", "BOT")):
        """The vias from metal n to metal n + 1 in the spines of the nets given."""
        cut = cell.shapes(layer(layout, getattr(self.p, f"layout_via{n}")))
        for net in nets:
            for b in self.via_boxes(net):
                cut.insert(box(*b))


def label(layout, cell, pin, text, name, x, y, half):
    """A pin square (the metal's datatype 2) and a text (its datatype 25) of the net at x, y."""
    cell.shapes(layer(layout, pin)).insert(box(x - half, y - half, x + half, y + half))
    cell.shapes(layer(layout, text)).insert(pya.Text(name, pya.Trans(pya.Vector(nm(x), nm(y)))))


def mim_over_fingers(p, layout, cell, side, pitch_x, pitch_y):
    """One cmim of side um square over fingers that fill pitch_x by pitch_y less one wide-metal
    space on each axis, pins TOP and BOT labelled in cell. Returns the Fingers drawn."""
    if not hasattr(p, "unit_finger_metals"):
        raise GeneratorError("the kit file's [unit] table gives no fingers (finger_metals and its keys)")
    enclosure = p.unit_plate_enclosure_um
    if side * side > MIM_DEVICE_MAX_UM2:
        raise GeneratorError(f"a MIM of {side:g} um square exceeds the {MIM_DEVICE_MAX_UM2:g} um2 of rule MIM.g")

    # The outline that the fingers fill: one space short of the next unit on either axis, so
    # that a Metal5 plate keeps its wide-metal space from the next unit's.
    width = pitch_x - WIDE_SPACE
    pitch = p.unit_finger_width_um + p.unit_finger_space_um
    count = int((pitch_y - WIDE_SPACE + p.unit_finger_space_um) / pitch + 1e-9)
    count -= count % 2  # TOP first and BOT last
    height = count * pitch - p.unit_finger_space_um
    fingers = Fingers(p, 0.0, 0.0, width, height)
    fingers.draw(layout, cell)

    # the MIM at the left, centred in height, with its plate's left edge on the outline
    if side + 2 * enclosure > height:
        raise GeneratorError(f"the bottom plate of a {side:g} um MIM is taller than the {height:g} um of fingers")
    x_mim, y_mim = enclosure, (height - side) / 2
    cap = pcells.pcell(layout, "cmim", {"w": pcells.micrometres(side), "l": pcells.micrometres(side)})
    cell.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(pya.Vector(nm(x_mim), nm(y_mim)))))

    # BOT: the left spine rises to the plate through Via4 wherever the plate covers it
    n = fingers.metals
    via_up = layer(layout, getattr(p, f"layout_via{n}"))
    plate_y0, plate_y1 = y_mim - enclosure, y_mim + side + enclosure
    for b in fingers.via_boxes("BOT"):
        if b[1] >= plate_y0 + fingers.enclosure and b[3] <= plate_y1 - fingers.enclosure:
            cell.shapes(via_up).insert(box(*b))

    # TOP: a TopMetal1 strip from the top plate to TopVia1 on a Metal5 island over the right
    # spine. The strip ends TM1.b short of the next unit's top plate, and the island keeps the
    # wide-metal space from this unit's bottom plate and the next one's.
    strip_x1 = min(pitch_x + enclosure - TM1_OVERHANG - TM1_SPACE, width)
    via_x1 = strip_x1 - TV1_TM1
    via_x0 = via_x1 - TV1
    island_x0 = via_x0 - TV1_M5
    if island_x0 < x_mim + side + enclosure + WIDE_SPACE:
        raise GeneratorError("no room for the top plate's island between the bottom plate and the next unit")
    y_mid = y_mim + side / 2
    strip_half = max(TM1_WIDTH, 4 * TV1 + 3 * TV1_SPACE + 2 * TV1_TM1) / 2
    vias = []
    y = y_mid - strip_half + TV1_TM1
    while y + TV1 + TV1_TM1 <= y_mid + strip_half + 1e-9:
        vias.append(y)
        y += TV1 + TV1_SPACE
    island = (island_x0, vias[0] - TV1_M5, width, vias[-1] + TV1 + TV1_M5)
    cell.shapes(layer(layout, getattr(p, f"layout_met{n + 1}"))).insert(box(*island))
    for y in vias:
        cell.shapes(layer(layout, TOPVIA1)).insert(box(via_x0, y, via_x1, y + TV1))
    for b in fingers.via_boxes("TOP"):
        if b[1] >= island[1] + fingers.enclosure and b[3] <= island[3] - fingers.enclosure:
            cell.shapes(via_up).insert(box(*b))
    strip = box(x_mim + side / 2, y_mid - strip_half, strip_x1, y_mid + strip_half)
    cell.shapes(layer(layout, TOPMETAL1)).insert(strip)

    # pins: TOP on the top plate in the MIM's middle, BOT on the bottom plate's left edge
    label(layout, cell, TOPMETAL1_PIN, TOPMETAL1_LABEL, "TOP", x_mim + side / 2, y_mid, 0.5)
    plate_pin, plate_label = (getattr(p, f"layout_met{n + 1}_{kind}") for kind in ("pin", "label"))
    label(layout, cell, plate_pin, plate_label, "BOT", enclosure / 2, y_mid, 0.2)
    return fingers
