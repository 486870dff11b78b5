"""Rectifier diodes on SG13G2, shared by bf_fbr and the rectifier study's test cell bf_isolation_test.

A lower diode is a dantenna in the substrate, inside one p+ tap ring on VSS. An upper diode is a
dantenna in a p-well that nBuLay and an NWell ring isolate from the substrate, and the p-well's
tap ring and the NWell ring's n+ tap are both wired to the diode's anode, so the p-well and the
isolation are one net. We draw the isolation from the kit's layers instead of the isolbox PCell,
because Magic extracts no isolbox. Every net leaves its block in a Metal2 column and meets one
Metal3 strap per net above the blocks, where the ports are.
"""

import pya

import pcells
from pcells import GeneratorError

# kit layers that the parameter module does not name
ACTIV = "1/0"
CONT = "6/0"
PSD = "14/0"
NWELL = "31/0"
NBULAY = "32/0"

# rules (um)
GRID = 0.005
CONT_SIZE = 0.16       # Cnt.a
CONT_SPACE = 0.20      # Cnt.b1, also kept in short rows
DIODE_METAL = 0.05     # Metal1 around the PCell's contact field (M1.c1)
RING = 0.50            # tap ring width
TAP_GAP = 0.60         # diode to its tap ring; Magic draws the p-well only near diffusion and
                       # bridges gaps up to about 1.1 um, so the diode and ring stay one p-well
PSD_OVER = 0.03        # pSD beyond the p+ ring (pSD.c1)
WELL_GAP = 0.50        # p+ ring to NWell ring (nmosi.c 0.39, NW.f 0.24)
WELL_RING = 1.00       # NWell ring width, holding a RING-wide n+ tap (NW.e 0.24, nmosi.d 0.62)
DIODE_GAP = 1.20       # between the two lower diodes
BLOCK_GAP = 3.20       # between blocks (NBL.c, nBuLay regions of different nets)
EDGE = 1.60            # blocks to the cell edge, half of NBL.c
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05
COLUMN = 0.40          # Metal2 column width
ANODE_OFFSET = 3.00    # anode column left of the upper diode's cathode column
STRAP = 0.50           # Metal3 strap width
STRAP_SPACE = 0.40
STRAP_MARGIN = 0.60    # highest block to the first strap
PIN_LENGTH = 0.60


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(snap(value) * 1000))


class Drawing:
    def __init__(self, layout, top, params):
        self.layout = layout
        self.top = top
        self.params = params
        self.layers = {}

    def index(self, spec):
        if spec not in self.layers:
            self.layers[spec] = pcells.layer(self.layout, spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        shape = pya.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        if shape.width() <= 0 or shape.height() <= 0:
            raise GeneratorError(f"empty shape on {spec} at ({x0:.3f}, {y0:.3f})")
        self.top.shapes(self.index(spec)).insert(shape)

    def ring(self, spec, x0, y0, x1, y1, width):
        outer = pya.Region(pya.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        inner = pya.Region(pya.Box(nm(x0 + width), nm(y0 + width), nm(x1 - width), nm(y1 - width)))
        self.top.shapes(self.index(spec)).insert(outer - inner)

    def text(self, spec, name, x, y):
        self.top.shapes(self.index(spec)).insert(pya.Text(name, nm(x), nm(y)))

    def cuts(self, spec, x0, y0, x1, y1, size, space):
        """Fills the box with as many cuts as fit, centred."""
        pitch = size + space
        columns = int((x1 - x0 + space + 1e-6) // pitch)
        rows = int((y1 - y0 + space + 1e-6) // pitch)
        if columns < 1 or rows < 1:
            raise GeneratorError(f"no room for a cut on {spec} at ({x0:.3f}, {y0:.3f})")
        left = snap((x0 + x1 - columns * pitch + space) / 2)
        bottom = snap((y0 + y1 - rows * pitch + space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(spec, x, y, x + size, y + size)


# Pieces

def tap_ring(drawing, x0, y0, x1, y1, p_type):
    """A closed tap ring of RING width on Activ and Metal1, with one row of contacts along each side."""
    metal1 = drawing.params.layout_met1
    drawing.ring(ACTIV, x0, y0, x1, y1, RING)
    drawing.ring(metal1, x0, y0, x1, y1, RING)
    if p_type:
        drawing.ring(PSD, x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y1 + PSD_OVER, RING + 2 * PSD_OVER)
    margin = (RING - CONT_SIZE) / 2
    for a0, a1 in ((x0, x0 + RING), (x1 - RING, x1)):
        drawing.cuts(CONT, a0 + margin, y0 + RING, a1 - margin, y1 - RING, CONT_SIZE, CONT_SPACE)
    for b0, b1 in ((y0, y0 + RING), (y1 - RING, y1)):
        drawing.cuts(CONT, x0 + RING, b0 + margin, x1 - RING, b1 - margin, CONT_SIZE, CONT_SPACE)


def diode(drawing, side, x, y):
    """A square dantenna with its diffusion's lower left corner at (x, y)."""
    layout = drawing.layout
    cell = pcells.pcell(layout, "dantenna", {"w": pcells.micrometres(side), "l": pcells.micrometres(side)})
    activ = list(pya.Region(cell.begin_shapes_rec(pcells.layer(layout, ACTIV))).merged().each())
    metal = list(pya.Region(cell.begin_shapes_rec(pcells.layer(layout, drawing.params.layout_met1))).merged().each())
    if len(activ) != 1 or len(metal) != 1:
        raise GeneratorError("the dantenna PCell did not come out as one diffusion under one Metal1 plate")
    found = activ[0].bbox()
    if abs(found.width() / 1000 - side) > 0.001 or abs(found.height() / 1000 - side) > 0.001:
        raise GeneratorError(f"the dantenna PCell did not come out {side:g} um square")
    drawing.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x) - found.left, nm(y) - found.bottom)))

    # The PCell's Metal1 ends flush with its contacts, so we widen it by the endcap rule.
    plate = metal[0].bbox().moved(nm(x) - found.left, nm(y) - found.bottom)
    margin = DIODE_METAL
    drawing.box(drawing.params.layout_met1, plate.left / 1000 - margin, plate.bottom / 1000 - margin,
                plate.right / 1000 + margin, plate.top / 1000 + margin)
    return plate.left / 1000, plate.bottom / 1000, plate.right / 1000, plate.top / 1000


def cathode_landings(plate):
    """Via1 centres in one column over the middle of a diode's Metal1 plate."""
    _, y0, _, y1 = plate
    step = VIA + VIA_SPACE
    count = int((y1 - y0 - 2 * VIA_END - VIA + VIA_SPACE + 1e-6) // step)
    start = (y0 + y1) / 2 - (count - 1) * step / 2
    return [snap(start + index * step) for index in range(count)]


# Blocks

class Block:
    """Placed shapes of one part of the cell, its extent and the columns that leave it."""

    def __init__(self, width, height):
        self.width = width
        self.height = height
        self.columns = []


class LowerDiodes(Block):
    """Diodes from VSS, one per cathode net, side by side inside one p+ tap ring on VSS."""

    def __init__(self, side, cathodes):
        count = len(cathodes)
        super().__init__(2 * (RING + TAP_GAP) + count * side + (count - 1) * DIODE_GAP,
                         2 * (RING + TAP_GAP) + side)
        self.side = side
        self.cathodes = cathodes

    def draw(self, drawing, x, y):
        tap_ring(drawing, x, y, x + self.width, y + self.height, True)
        ring_middle = y + self.height - RING / 2
        self.columns = [("VSS", x + RING + TAP_GAP / 2, [ring_middle])]
        left = x + RING + TAP_GAP
        for net in self.cathodes:
            plate = diode(drawing, self.side, left, y + RING + TAP_GAP)
            self.columns.append((net, left + self.side / 2, cathode_landings(plate)))
            left += self.side + DIODE_GAP


class UpperDiode(Block):
    """A diode from its anode to its cathode in a p-well isolated by nBuLay and an NWell ring,
    the p-well's p+ tap ring and the NWell ring's n+ tap both on the anode."""

    def __init__(self, side, anode, cathode):
        self.reach = TAP_GAP + RING + WELL_GAP + WELL_RING
        super().__init__(side + 2 * self.reach, side + 2 * self.reach)
        self.side = side
        self.anode = anode
        self.cathode = cathode

    def draw(self, drawing, x, y):
        x1, y1 = x + self.width, y + self.height
        drawing.box(NBULAY, x, y, x1, y1)
        drawing.ring(NWELL, x, y, x1, y1, WELL_RING)

        # n+ tap in the middle of the NWell ring, p+ tap ring inside it
        ntap = (WELL_RING - RING) / 2
        tap_ring(drawing, x + ntap, y + ntap, x1 - ntap, y1 - ntap, False)
        ptap = WELL_RING + WELL_GAP
        tap_ring(drawing, x + ptap, y + ptap, x1 - ptap, y1 - ptap, True)

        plate = diode(drawing, self.side, x + self.reach, y + self.reach)
        middle = x + self.width / 2
        ptap_y = y1 - ptap - RING / 2
        ntap_y = y1 - ntap - RING / 2
        self.columns = [
            (self.anode, middle - ANODE_OFFSET, [ptap_y, ntap_y]),
            (self.cathode, middle, cathode_landings(plate)),
        ]


# The cell

def draw_cell(p, name, blocks, nets):
    """Places the blocks left to right, then the columns, the straps in the order of nets from the
    bottom up, the port pins at the straps' left ends and the boundary."""
    layout, top = pcells.new_layout(name)
    drawing = Drawing(layout, top, p)
    metal2, metal3 = p.layout_met2, p.layout_met3
    via1, via2 = p.layout_via1, p.layout_via2

    x = EDGE
    for block in blocks:
        block.draw(drawing, x, EDGE)
        x += block.width + BLOCK_GAP
    right = x - BLOCK_GAP + EDGE

    # straps above the highest block
    straps = {}
    y = EDGE + max(block.height for block in blocks) + STRAP_MARGIN
    for net in nets:
        straps[net] = (y, y + STRAP)
        y += STRAP + STRAP_SPACE
    height = y - STRAP_SPACE + EDGE

    columns = [column for block in blocks for column in block.columns]
    unknown = sorted({net for net, _, _ in columns} - set(nets))
    if unknown:
        raise GeneratorError(f"a column of {', '.join(unknown)} has no strap")
    for net in nets:
        if not any(column[0] == net for column in columns):
            raise GeneratorError(f"the strap of {net} meets no column")

    for net, cx, landings in columns:
        s0, s1 = straps[net]
        bottom = min(landings) - VIA / 2 - VIA_END
        drawing.box(metal2, cx - COLUMN / 2, bottom, cx + COLUMN / 2, s1)
        for cy in landings:
            drawing.box(via1, cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)
        middle = (s0 + s1) / 2
        drawing.box(via2, cx - VIA / 2, middle - VIA / 2, cx + VIA / 2, middle + VIA / 2)

    for net in nets:
        s0, s1 = straps[net]
        reach = [cx for column_net, cx, _ in columns if column_net == net]
        drawing.box(metal3, 0, s0, max(reach) + COLUMN / 2 + VIA_END, s1)
        drawing.box(p.layout_met3_pin, 0, s0, PIN_LENGTH, s1)
        drawing.text(p.layout_met3_label, net, PIN_LENGTH / 2, (s0 + s1) / 2)

    # The tiler reads leaf cells flat, so the PCell variants go too.
    top.flatten(-1, True)
    drawing.box(p.layout_boundary, 0, 0, right, height)
    print(f"{name}: {right:.3f} x {height:.3f} um = {right * height:.1f} um2")
    return layout, top
