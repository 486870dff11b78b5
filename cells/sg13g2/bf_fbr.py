"""bf_fbr: the passive full bridge, lower diodes in one VSS ring and upper diodes isolated on their anodes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells  # noqa: E402
from diodes import LowerDiodes, UpperDiode, draw_cell  # noqa: E402


def draw(p):
    upper = p.rectifier_upper_diode_side_um
    blocks = [LowerDiodes(p.rectifier_lower_diode_side_um, ["VP", "VN"]),
              UpperDiode(upper, "VP", "VREC"),
              UpperDiode(upper, "VN", "VREC")]
    return draw_cell(p, "bf_fbr", blocks, ["VSS", "VP", "VN", "VREC"])


pcells.run(draw)
