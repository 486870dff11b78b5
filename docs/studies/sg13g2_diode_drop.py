#!/usr/bin/env python3
"""Forward drop of the SG13G2 rectifier diode, for V_REC,max in kits/sg13g2.toml.

We run one ngspice deck with a 10 um square dantenna (the side the kit file gives both rectifier
diodes) from the kit's typical diode model, step the forward current over the rectifier's range
at -40, 27 and 85 C, and print each drop, 339.3 nA (the piezo case's peak) among them.
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SIDE_UM = 10.0
CURRENTS_NA = (100, 300, 339.3, 500, 1000)
TEMPERATURES_C = (-40, 27, 85)


def deck(models):
    sweeps = []
    for temperature in TEMPERATURES_C:
        sweeps.append(f"set temp = {temperature}")
        sweeps.append(f"option temp = {temperature}")
        for current in CURRENTS_NA:
            sweeps.append(f"alter I1 dc = {current}n")
            sweeps.append("op")
            sweeps.append(f'echo "drop_{temperature}_{current} = $&v(a)"')
    body = "\n".join(sweeps)
    return f"""* dantenna forward drop
.lib {models}/cornerDIO.lib dio_tt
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
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerDIO.lib").is_file():
        print(f"sg13g2_diode_drop: no cornerDIO.lib in {models}")
        return 2

    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "drop.sp"
        path.write_text(deck(models))
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    if run.returncode != 0 or re.search(r"^Error|error:", run.stdout + run.stderr, re.MULTILINE):
        print(run.stdout[-2000:] + run.stderr[-2000:])
        print("sg13g2_diode_drop: ngspice failed")
        return 1

    found = {}
    for name, value in re.findall(r"^(drop_\S+) = (\S+)$", run.stdout, re.MULTILINE):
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
