"""bf_mim_unit: one cap_cmim over metal fingers of its two plates.

The cmim PCell draws the MIM with its Metal5 bottom plate (BOT) and TopMetal1 top plate (TOP).
Fingers of the two nets in the kit file's finger metals fill the unit's whole outline, the unit
pitch less one spacing on each axis, under the MIM and beside it (fingers.py says how they are
joined). LVS sees the fingers as wiring of TOP and BOT, and the sizer adds their extracted
capacitance. Every size comes from the parameter module.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells  # noqa: E402
from fingers import mim_over_fingers  # noqa: E402


def draw(p):
    layout, top = pcells.new_layout("bf_mim_unit")
    mim_over_fingers(p, layout, top, p.unit_mim_side_um, p.unit_pitch_x_um, p.unit_pitch_y_um)
    return layout, top


pcells.run(draw)
