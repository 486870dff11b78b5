"""bf_finger_test: the capacitor study's metal-finger test cell.

The finger pattern of bf_mim_unit (the kit file's finger metals, width and space, joined as
fingers.py says) over a small outline, with the smallest MIM that carries the unit's wiring
above it. signoff refuses an analog cell whose schematic holds no device, so the MIM is the
device that LVS matches, and the fingers must show as wiring of its two plates, TOP and BOT.
The extraction then gives their coupling with little else. The sizes below are the test
cell's own, and its schematic (bf_finger_test.spice) names the same MIM.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells  # noqa: E402
from fingers import WIDE_SPACE, mim_over_fingers  # noqa: E402

# The test cell (um): fingers of 20 um, 24 on each metal, under a MIM of 4 um square.
LENGTH_UM = 20.0
COUNT = 24
MIM_SIDE_UM = 4.0


def draw(p):
    layout, top = pcells.new_layout("bf_finger_test")
    height = COUNT * (p.unit_finger_width_um + p.unit_finger_space_um) - p.unit_finger_space_um
    mim_over_fingers(p, layout, top, MIM_SIDE_UM, LENGTH_UM + WIDE_SPACE, height + WIDE_SPACE)
    return layout, top


pcells.run(draw)
