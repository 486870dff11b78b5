#!/usr/bin/env python3
"""Writes the two planted faults of bigflip_sky130_n4's model from its committed corner cards.

Run it again whenever views/bigflip_sky130_n4/bigflip_sky130_n4.cards changes, since each patch
carries the card's numbers as context.
"""

import difflib
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
LIBRARY = Path("views/bigflip_sky130_n4/bigflip_sky130_n4.cards")
CARD = "tt"
VALUE_LINE = re.compile(r"^\+ (\w+)=(\S+)$")

FAULTS = {
    "model_ron_tenfold": {
        "keys": re.compile(r"on_g\d+"),
        "scale": 0.1,
        "says": ["Deliberate test bug: every on-state conductance of the closed channel in the tt card of",
                 "bigflip_sky130_n4's model (the on_g* values) is a tenth of its fit, so R_on is ten times",
                 "too high. The model's t_seq at tt must then miss the transistor-level figure."],
    },
    "model_gate_charge_halved": {
        "keys": re.compile(r"gate_rise|gate_fall"),
        "scale": 0.5,
        "says": ["Deliberate test bug: the drivers' charge per edge in the tt card of bigflip_sky130_n4's",
                 "model (gate_rise and gate_fall) is half of its fit. The model's e_drv at tt must then",
                 "miss the transistor-level figure."],
    },
}


def planted(lines, keys, scale):
    """The card file's lines with the chosen values of one card scaled; the count of values changed."""
    result, inside, count = [], False, 0
    for line in lines:
        words = line.split()
        if words[:1] == [".lib"]:
            inside = words[1:] == [CARD]
        elif words[:1] == [".endl"]:
            inside = False
        match = VALUE_LINE.match(line)
        if inside and match and keys.fullmatch(match.group(1)):
            line = f"+ {match.group(1)}={float(match.group(2)) * scale:.6g}"
            count += 1
        result.append(line)
    return result, count


def main():
    lines = (REPO / LIBRARY).read_text().splitlines()
    for name, fault in FAULTS.items():
        changed, count = planted(lines, fault["keys"], fault["scale"])
        if count == 0:
            print(f"make_model_patches: the {CARD} card of {LIBRARY} has no value for {name}", file=sys.stderr)
            return 1
        diff = difflib.unified_diff(lines, changed, f"a/{LIBRARY}", f"b/{LIBRARY}", lineterm="")
        header = fault["says"] + [f"Written by tests/faults/make_model_patches.py from {LIBRARY}.", ""]
        (REPO / "tests" / "faults" / f"{name}.patch").write_text("\n".join(header + list(diff)) + "\n")
        print(f"make_model_patches: tests/faults/{name}.patch changes {count} values of the {CARD} card")
    return 0


if __name__ == "__main__":
    sys.exit(main())
