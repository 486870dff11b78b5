#!/usr/bin/env python3
"""Forward drop of the SG13G2 rectifier diode, for V_REC,max in kits/sg13g2.toml.

We run one ngspice deck with a 10 um square dantenna (the side the kit file gives both rectifier
diodes) from the kit's typical diode model, step the forward current over the rectifier's range
at -40, 27 and 85 C, and print each drop, 339.3 nA (the piezo case's peak) among them.
"""

import math
import os
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import ngspice_run  # noqa: E402

SIDE_UM = 10.0
CURRENTS_NA = (100, 300, 339.3, 500, 1000)
TEMPERATURES_C = (-40, 27, 85)


def deck(model_lines):
    sweeps = []
    for temperature in TEMPERATURES_C:
        sweeps.append(f"set temp = {temperature}")
        sweeps.append(f"option temp = {temperature}")
        for current in CURRENTS_NA:
            sweeps.append(f"alter I1 dc = {current}n")
            sweeps.append("op")
            sweeps.append(f'echo "drop_{temperature}_{current} = $&v(a)"')
    body = "\n".join(sweeps)
    models = "\n".join(model_lines)
    return f"""* dantenna forward drop
{models}
X1 a 0 dantenna l={SIDE_UM}u w={SIDE_UM}u
I1 0 a 300n
.control
{body}
.endc
.end
"""


def main():
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("sg13g2_diode_drop: PDK_ROOT is not set")
        return 2

    # the typical corner of the kit, as the switch characterisation loads it
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "drop.sp"
        try:
            ngspice_run.prepare(path.parent, ngspice_run.sg13g2_spiceinit(root))
            path.write_text(deck(ngspice_run.sg13g2_models(root, "tt")))
            text, _, warnings = ngspice_run.run(path)
        except ngspice_run.NgspiceError as error:
            print(f"sg13g2_diode_drop: {error}")
            return 1
    if warnings:
        print(f"sg13g2_diode_drop: ngspice warned: {warnings[0]}")
        return 1

    found = {}
    for name, value in re.findall(r"^(drop_\S+) = (\S+)$", text, re.MULTILINE):
        found[name] = float(value)
    expected = [f"drop_{t}_{i}" for t in TEMPERATURES_C for i in CURRENTS_NA]
    missing = [name for name in expected if name not in found or not math.isfinite(found[name])]
    if missing:
        print(f"sg13g2_diode_drop: no figure for {', '.join(missing)}")
        return 1

    # table
    print("| current | " + " | ".join(f"{t} C" for t in TEMPERATURES_C) + " |")
    print("|---|" + "---|" * len(TEMPERATURES_C))
    for current in CURRENTS_NA:
        cells = " | ".join(f"{found[f'drop_{t}_{current}']:.3f} V" for t in TEMPERATURES_C)
        print(f"| {current:g} nA | {cells} |")
    for name in expected:
        print(f"{name.replace('.', 'p')} = {found[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
