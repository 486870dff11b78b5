"""bf_mim_stack2: two bf_mim_unit drawings in series, TOP to MID to BOT.

We draw the unit once without its pins and place it twice on the unit pitch, one above the
other. The upper unit (TOP over MID) sits at the origin and the lower unit (MID over BOT) one
pitch higher, so that the upper unit's highest finger, of its bottom plate, faces the lower
unit's lowest, of its top plate, and TOP never faces BOT. A TopMetal1 strip from the lower
unit's top plate comes down to TopVia1 on a Metal5 tab of the upper unit's bottom plate, which
makes the two MID plates one net.
"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells  # noqa: E402
from fingers import (  # noqa: E402
    TM1_OVERHANG,
    TM1_SPACE,
    TOPMETAL1,
    TOPMETAL1_LABEL,
    TOPMETAL1_PIN,
    TOPVIA1,
    TV1,
    TV1_M5,
    TV1_SPACE,
    TV1_TM1,
    box,
    label,
    mim_over_fingers,
    nm,
)
from pcells import layer  # noqa: E402

# The MID strip carries a square array of TopVia1, as many on a side as the unit's TOP strip.
MID_VIAS = 4


def draw(p):
    layout, top = pcells.new_layout("bf_mim_stack2")
    side, enclosure, pitch = p.unit_mim_side_um, p.unit_plate_enclosure_um, p.unit_pitch_y_um
    plate_pin, plate_label = p.layout_met5_pin, p.layout_met5_label

    # one unit, its pins taken away
    unit = layout.create_cell("bf_mim_stack2_unit")
    fingers = mim_over_fingers(p, layout, unit, side, p.unit_pitch_x_um, pitch)
    for spec in (TOPMETAL1_PIN, TOPMETAL1_LABEL, plate_pin, plate_label):
        unit.shapes(layer(layout, spec)).clear()

    # upper unit at the origin, lower unit one pitch above, both flattened into the top cell
    for y in (0, nm(pitch)):
        top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(pya.Vector(0, y)))).flatten(1)

    # The MIM's place in the unit, as mim_over_fingers puts it.
    middle = (fingers.y1 - fingers.y0) / 2
    x_centre = enclosure + side / 2
    upper_mim_top = middle + side / 2

    # MID strip on TopMetal1, from the lower unit's MIM centre down to TM1.b clear of the
    # upper unit's top plate
    strip_half = (MID_VIAS * TV1 + (MID_VIAS - 1) * TV1_SPACE) / 2 + TV1_TM1
    strip_y0 = upper_mim_top + TM1_OVERHANG + TM1_SPACE
    strip = (x_centre - strip_half, strip_y0, x_centre + strip_half, pitch + middle)
    top.shapes(layer(layout, TOPMETAL1)).insert(box(*strip))

    # TopVia1 array at the strip's foot, on a Metal5 tab that overlaps the upper unit's plate
    step = TV1 + TV1_SPACE
    x0, y0 = strip[0] + TV1_TM1, strip_y0 + TV1_TM1
    for row in range(MID_VIAS):
        for column in range(MID_VIAS):
            x, y = x0 + column * step, y0 + row * step
            top.shapes(layer(layout, TOPVIA1)).insert(box(x, y, x + TV1, y + TV1))
    tab_y1 = y0 + (MID_VIAS - 1) * step + TV1 + TV1_M5
    tab = (x0 - TV1_M5, upper_mim_top, strip[2] - TV1_TM1 + TV1_M5, tab_y1)
    top.shapes(layer(layout, getattr(p, f"layout_met{fingers.metals + 1}"))).insert(box(*tab))

    # pins on the plates, where bf_mim_unit puts them
    label(layout, top, TOPMETAL1_PIN, TOPMETAL1_LABEL, "TOP", x_centre, middle, 0.5)
    label(layout, top, plate_pin, plate_label, "MID", enclosure / 2, middle, 0.2)
    label(layout, top, plate_pin, plate_label, "BOT", enclosure / 2, pitch + middle, 0.2)
    return layout, top


pcells.run(draw)
