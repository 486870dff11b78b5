"""bf_isolation_test: one side of bf_fbr, the rectifier study's extraction test cell."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcells  # noqa: E402
from diodes import LowerDiodes, UpperDiode, draw_cell  # noqa: E402


def draw(p):
    blocks = [LowerDiodes(p.rectifier_lower_diode_side_um, ["A"]),
              UpperDiode(p.rectifier_upper_diode_side_um, "A", "C")]
    return draw_cell(p, "bf_isolation_test", blocks, ["VSS", "A", "C"])


pcells.run(draw)
