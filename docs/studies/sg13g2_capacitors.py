"""SG13G2 flying capacitors: metal fingers against the MIM area limit.

Three things are computed here, each from the kit's own files.

1. The drawn geometry of bf_finger_test and bf_mim_unit (their GDS files in build/cells/sg13g2):
   for each finger metal the length over which the fingers of TOP and BOT face each other at the
   finger space, the overlaps of the unit's TOP and BOT shapes on neighbouring metals, and each
   metal's density.
2. Three hand estimates of the finger coupling: Magic's extraction coefficients for this kit
   (ihp-sg13g2-extract.tech, nominal variant) applied to those lengths; parallel plates plus a
   conformal-mapping fringe from the metal thicknesses of the kit's ITF stack; and a 2-D
   finite-difference field solution of the same stack's cross-section. Where signoff's
   extractions of the two cells are in build/extracted/sg13g2, they are compared with these.
3. The ways out of the MIM.gR limit: for each, capacitance per um2, Ck and eta_F at N = 4 and 8
   with ideal switches, the MIM area against MIM.gR, and the bank area.

Run from anywhere: python3 docs/studies/sg13g2_capacitors.py (needs numpy and the klayout
module, as in build/venv, and PDK_ROOT). Figures are printed as "name = value" lines.
"""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

try:
    import klayout.db as db
except ImportError:
    sys.exit("sg13g2_capacitors.py: needs the klayout module (build/venv/bin/python)")

REPO = Path(__file__).resolve().parents[2]
PDK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech"
EXTRACT_TECH = PDK / "magic" / "ihp-sg13g2-extract.tech"
ITF = PDK / "parasitics" / "itf" / "sg13g2_typ.itf"
CELLS = REPO / "build" / "cells" / "sg13g2"
EXTRACTED = REPO / "build" / "extracted" / "sg13g2"

EPS0 = 8.854e-12
MIM_GR_UM2 = 174800.0  # MIM.gR, the recommended MIM area of a whole chip
MIM_G_UM2 = 5625.0  # MIM.g, one device
BANK_LIMIT_UM2 = 600000.0  # the area row of bigflip_sg13g2_n4, whole instance
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
MIM_LAYER = (36, 0)

kit = tomllib.loads((REPO / "kits" / "sg13g2.toml").read_text())
case = tomllib.loads((REPO / "tests" / "cases" / "piezo_180p.toml").read_text())
CP = case["capacitance_pf"]
CK_TARGET = case["bank"]["flying_capacitance_pf"]
unit = kit["unit"]
cap = kit["capacitor"]
W, S = unit["finger_width_um"], unit["finger_space_um"]
FINGER_METALS = range(1, unit["finger_metals"] + 1)
PITCH_AREA = unit["pitch_x_um"] * unit["pitch_y_um"]


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def eta(n, ck, cp=CP):
    """eta_F = N Ck / (Cp + (N + 1) Ck), ideal switches."""
    return n * ck / (cp + (n + 1) * ck)


def mim_pf(side, density=None):
    """The cmim model: the area density with the perimeter term as an edge bias."""
    side += cap["edge_bias_typ_um"]
    return (density or cap["density_typ_ff_um2"]) * side * side * 1e-3


# ---------------------------------------------------------------- the kit's coefficients


def magic_coefficients():
    """Nominal sidewall (cap, offset) per metal, and overlap areal caps, from the extract tech."""
    text = EXTRACT_TECH.read_text()
    start = re.search(r"^variants \(\)\s*$", text, re.M).end()
    nominal = text[start:re.search(r"^variants ", text[start:], re.M).start() + start]
    sidewall, overlap = {}, {}
    for n, cap_, offset in re.findall(r"defaultsidewall\s+allm(\d)\s+metal\d\s+([\d.]+)\s+(-?[\d.]+)", nominal):
        sidewall[int(n)] = (float(cap_), float(offset))
    for upper, lower, value in re.findall(r"defaultoverlap\s+allm(\d)\s+metal\d\s+allm(\d)\s+metal\d\s+([\d.]+)", nominal):
        overlap[int(upper), int(lower)] = float(value)
    return sidewall, overlap


def itf_stack():
    """Thickness of each metal and the height of its bottom over the substrate, from the ITF."""
    rows = re.findall(r"^(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{[^}]*THICKNESS=([\d.]+)(?:[^}]*ER=([\d.]+))?", ITF.read_text(), re.M)
    seen, stack = set(), []
    for kind, name, thickness, er in rows:
        if (kind, name) in seen:  # the ITF lists oxTopMetal2 twice
            continue
        seen.add((kind, name))
        stack.append((kind, name, float(thickness), float(er) if er else None))
    stack.reverse()  # bottom first
    heights, z, er_ox = {}, 0.0, None
    for kind, name, thickness, er in stack:
        if kind == "CONDUCTOR":
            # a conductor sits on the dielectric below it and is embedded in the one above
            heights[name] = (z, thickness)
        else:
            z += thickness
            if name.startswith("ox") and er_ox is None:
                er_ox = er
    metals = {n: heights[f"Metal{n}"] for n in range(1, 6)}
    return metals, er_ox


# ---------------------------------------------------------------- drawn geometry


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def geometry(name):
    """Facing lengths of TOP and BOT at the finger space per metal, overlaps, densities."""
    layout = db.Layout()
    layout.read(str(CELLS / f"{name}.gds"))
    cell = layout.cell(name)
    outline = cell.bbox()
    found = {"outline_um2": outline.area() / 1e6, "facing_um": {}, "density": {}, "nets": {}}
    for n in list(FINGER_METALS) + [5, 6]:
        metal = region(layout, cell, METALS[n])
        found["density"][n] = metal.area() / outline.area() if outline.area() else 0.0
        if n in FINGER_METALS:
            polygons = sorted(metal.each(), key=lambda p: p.bbox().right)
            if len(polygons) != 2:
                sys.exit(f"sg13g2_capacitors.py: {name} has {len(polygons)} pieces on Metal{n}, not two")
            bot, top = db.Region(polygons[0]), db.Region(polygons[1])
            pairs = top.separation_check(bot, round(S * 1000) + 1, False, db.Metrics.Projection)
            found["facing_um"][n] = sum(pair.first.length() for pair in pairs.each()) / 1000
            found["nets"][n] = (top, bot)
    # Beyond the fingers: the plate and the island on Metal5, the top plate's strip on TopMetal1.
    mim = region(layout, cell, MIM_LAYER)
    m5 = region(layout, cell, METALS[5])
    plate = m5.interacting(mim)
    island = m5 - plate
    m4_top, m4_bot = found["nets"][max(FINGER_METALS)]
    tm1_outside = region(layout, cell, METALS[6]) - mim
    found["overlap_um2"] = {
        "M4 TOP under the plate": ((m4_top & plate).area() / 1e6, (5, 4)),
        "M4 BOT under the island": ((m4_bot & island).area() / 1e6, (5, 4)),
        "TopMetal1 strip over the plate": ((tm1_outside & plate).area() / 1e6, (6, 5)),
    }
    found["mim_um2"] = mim.area() / 1e6
    return found


# ---------------------------------------------------------------- hand estimates


def magic_by_hand(found, sidewall, overlap):
    """Magic's nominal coefficients on the drawn lengths and areas, fF."""
    side = sum(found["facing_um"][n] * sidewall[n][0] / (S + sidewall[n][1]) for n in FINGER_METALS) * 1e-3
    extra = sum(area * overlap[pair] for area, pair in found["overlap_um2"].values()) * 1e-3
    return side, extra


def elliptic_k(k):
    a, b = 1.0, math.sqrt(1 - k * k)
    while abs(a - b) > 1e-15:
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


def plate_and_fringe(thickness, er):
    """Per um of facing length, aF: the sidewalls as parallel plates, t/s, plus the fringe of two
    coplanar strips of width w at gap s through both half-spaces, K(k')/K(k) with k = s/(s + 2w)."""
    k = S / (S + 2 * W)
    fringe = elliptic_k(math.sqrt(1 - k * k)) / elliptic_k(k)
    return EPS0 * er * (thickness / S + fringe) * 1e12, fringe


def field_solve(h, period, ztop, conductors, er):
    """2-D Laplace on a grid of h um, periodic in x, substrate (label 0) at z = 0 and a mirror at
    ztop. conductors: (x0, x1, z0, z1, volts, label). Returns {label: charge per um, aF} and the
    number of conjugate-gradient steps."""
    nx, nz = round(period / h), round(ztop / h) + 1
    fixed = np.zeros((nz, nx), bool)
    value = np.zeros((nz, nx))
    label = -np.ones((nz, nx), int)
    fixed[0], label[0] = True, 0
    for x0, x1, z0, z1, volts, lab in conductors:
        rows = slice(round(z0 / h), round(z1 / h) + 1)
        cols = np.arange(round(x0 / h), round(x1 / h) + 1) % nx
        fixed[rows, cols], value[rows, cols], label[rows, cols] = True, volts, lab

    def laplacian(u):
        up = np.vstack([u[1:], u[-2:-1]])
        down = np.vstack([u[:1], u[:-1]])
        return np.roll(u, 1, 1) + np.roll(u, -1, 1) + up + down - 4 * u

    def operator(x):
        y = -laplacian(np.where(fixed, 0.0, x))
        y[fixed] = 0
        return y

    b = laplacian(np.where(fixed, value, 0.0))
    b[fixed] = 0
    x = np.zeros_like(b)
    r = b.copy()
    p = r.copy()
    rr, bb = (r * r).sum(), (b * b).sum()
    for step in range(1, 100000):
        ap = operator(p)
        alpha = rr / (p * ap).sum()
        x += alpha * p
        r -= alpha * ap
        new = (r * r).sum()
        if new < 1e-14 * bb:
            break
        p = r + new / rr * p
        rr = new
    volts = np.where(fixed, value, x)
    flux = -laplacian(volts)
    return {lab: EPS0 * er * flux[label == lab].sum() * 1e12 for lab in np.unique(label) if lab >= 0}, step


def finger_stack_per_gap(metals, er, h=0.01, plate=False):
    """Coupling per um of facing length per gap, aF, of the finger metals stacked TOP over TOP,
    in an endless row of alternating fingers (two per period), with TOP at 1 V."""
    conductors = []
    for n in FINGER_METALS:
        z0, t = metals[n]
        conductors += [(0.0, W, z0, z0 + t, 1.0, 1), (W + S, 2 * W + S, z0, z0 + t, 0.0, 2)]
    if plate:
        z0, t = metals[5]
        conductors.append((0.0, 2 * (W + S), z0, z0 + t, 0.0, 2))
    charge, steps = field_solve(h, 2 * (W + S), metals[5][0] + 6.0, conductors, er)
    return -charge[2] / 2, steps  # two gaps per period


def extracted(name):
    """Signoff's extraction of a cell, where it has been made: (device line, {pair: fF})."""
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        return None
    found = {}
    device = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C"):
            found[tuple(sorted(words[1:3]))] = float(words[3]) * 1e15
        elif words and words[0].upper().startswith("X"):
            device = line
    return device, found


# ---------------------------------------------------------------- the study


def main():
    for needed in (EXTRACT_TECH, ITF):
        if not os.environ.get("PDK_ROOT") or not needed.is_file():
            sys.exit(f"sg13g2_capacitors.py: no {needed} (is PDK_ROOT set?)")
    sidewall, overlap = magic_coefficients()
    metals, er = itf_stack()
    print("# the kit's stack (ITF) and Magic's nominal sidewall coefficients")
    figure("er_interconnect", er)
    for n in FINGER_METALS:
        z0, t = metals[n]
        c, o = sidewall[n]
        print(f"metal{n}: bottom {z0:.3f} um, thickness {t:.3f} um, Magic sidewall {c} / (s {o:+}) "
              f"= {c / (S + o):.1f} aF/um at s = {S} um")

    # 1. drawn geometry
    test, cell = geometry("bf_finger_test"), geometry("bf_mim_unit")
    print("\n# drawn geometry")
    for name, found in (("test", test), ("unit", cell)):
        figure(f"{name}_outline_um2", found["outline_um2"])
        figure(f"{name}_facing_um_per_metal", found["facing_um"][1])
        figure(f"{name}_mim_um2", found["mim_um2"])
        for n in FINGER_METALS:
            if abs(found["facing_um"][n] - found["facing_um"][1]) > 1e-6:
                sys.exit(f"sg13g2_capacitors.py: {name} has unequal facing lengths across its metals")
    for n in list(FINGER_METALS) + [5]:
        figure(f"unit_density_metal{n}_pct", 100 * cell["density"][n], 3)
        figure(f"unit_density_metal{n}_on_pitch_pct", 100 * cell["density"][n] * cell["outline_um2"] / PITCH_AREA, 3)

    # 2. hand estimates
    print("\n# hand estimates of the finger coupling")
    per_gap_magic = sum(c / (S + o) for c, o in (sidewall[n] for n in FINGER_METALS))
    per_gap_plates = sum(plate_and_fringe(metals[n][1], er)[0] for n in FINGER_METALS)
    fringe_ratio = plate_and_fringe(metals[1][1], er)[1]
    per_gap_field, steps = finger_stack_per_gap(metals, er)
    per_gap_field_plate, _ = finger_stack_per_gap(metals, er, plate=True)
    figure("per_gap_magic_af_um", per_gap_magic)
    figure("per_gap_plates_fringe_af_um", per_gap_plates)
    figure("fringe_k_ratio", fringe_ratio)
    figure("per_gap_field_af_um", per_gap_field)
    figure("per_gap_field_under_plate_af_um", per_gap_field_plate)
    figure("field_cg_steps", steps)
    pitch = W + S
    figure("array_density_magic_ff_um2", per_gap_magic / pitch * 1e-3)
    figure("array_density_field_ff_um2", per_gap_field / pitch * 1e-3)
    figure("magic_over_field", per_gap_magic / per_gap_field)
    results = {}
    for name, found in (("test", test), ("unit", cell)):
        length = found["facing_um"][1]
        side, extra = magic_by_hand(found, sidewall, overlap)
        results[name] = {"magic": side + extra, "plates": length * per_gap_plates * 1e-3,
                         "field": length * per_gap_field * 1e-3}
        figure(f"{name}_magic_sidewall_ff", side)
        figure(f"{name}_magic_overlaps_ff", extra)
        figure(f"{name}_magic_hand_ff", side + extra)
        figure(f"{name}_plates_fringe_ff", results[name]["plates"])
        figure(f"{name}_field_ff", results[name]["field"])
        for what, (area, pair) in found["overlap_um2"].items():
            print(f"  {name}: {what}: {area:.1f} um2 at {overlap[pair]} aF/um2")
        made = extracted(f"bf_{'finger_test' if name == 'test' else 'mim_unit'}")
        if made:
            device, caps = made
            coupling = caps.get(("BOT", "TOP"), 0.0)
            print(f"  {name}: extracted device: {device.strip()}")
            figure(f"{name}_extracted_ff", coupling)
            figure(f"{name}_extracted_top_substrate_ff", caps.get(("TOP", "untied_substrate"), 0.0))
            figure(f"{name}_extracted_over_magic_hand", coupling / (side + extra))
            figure(f"{name}_extracted_over_plates_fringe", coupling / results[name]["plates"])
            figure(f"{name}_extracted_over_field", coupling / results[name]["field"])
            results[name]["extracted"] = coupling
        else:
            print(f"  {name}: not extracted yet (signoff extract ... --to build/extracted/sg13g2)")

    # 3. the ways out
    print("\n# the ways out (ideal switches; Cp = Ck target = 180 pF; the unit pitch is the kit's)")
    fingers_x = unit["finger_capacitance_pf"]  # signoff's extraction of the unit, in the kit file
    ratio = results["unit"]["field"] * 1e-3 / fingers_x
    figure("unit_fingers_field_over_kit", ratio)
    outline = cell["outline_um2"]
    big = 70.0  # the largest MIM of the old unit, 70 um at the same pitch

    def row(name, unit_x, unit_f, mim_each, per_cap_4, total_units, note):
        """Ck and eta at N = 4 with per_cap_4 units each, at N = 8 with the same bank in eight."""
        ck4x, ck4f = per_cap_4 * unit_x, per_cap_4 * unit_f
        per_cap_8 = total_units // 8
        ck8x, ck8f = per_cap_8 * unit_x, per_cap_8 * unit_f
        mim = total_units * mim_each
        bank = total_units * PITCH_AREA
        print(f"| {name} | {unit_x / PITCH_AREA * 1e3:.2f} ({unit_f / PITCH_AREA * 1e3:.2f}) | "
              + (f"{unit_x / mim_each * 1e3:.2f}" if mim_each else "-")
              + f" | {total_units} | {ck4x:.1f} ({ck4f:.1f}) | {eta(4, ck4x):.3f} ({eta(4, ck4f):.3f}) | "
              f"{ck8x:.1f} ({ck8f:.1f}) | {eta(8, ck8x):.3f} ({eta(8, ck8f):.3f}) | "
              f"{mim:,.0f} ({100 * mim / MIM_GR_UM2:.0f} %) | {bank:,.0f} | {note} |")
        return {"eta4": eta(4, ck4x), "eta4_field": eta(4, ck4f), "eta8": eta(8, ck8x), "mim": mim, "bank": bank,
                "ck4": ck4x, "ck4_field": ck4f}

    print("| way | fF/um2 of bank | fF/um2 of MIM | units | Ck, N = 4 | eta_F, N = 4 | Ck, N = 8 | eta_F, N = 8 "
          "| MIM um2 (of MIM.gR) | bank um2 | sized by |")
    rows = {}
    mim_big = mim_pf(big)
    budget_units = int(MIM_GR_UM2 // (big * big))
    rows["a"] = row("a: MIM alone, 70 um", mim_big, mim_big, big * big, budget_units // 4, budget_units - budget_units % 8,
                    "all of MIM.gR")
    # (b) the same MIM over fingers under its plate only: the unit's extracted finger density on
    # the plate's area
    plate = (big + 2 * unit["plate_enclosure_um"]) ** 2
    under_x = fingers_x * plate / outline
    under_f = under_x * ratio
    rows["b"] = row("b: MIM 70 um, fingers under it", mim_big + under_x, mim_big + under_f, big * big,
                    budget_units // 4, budget_units - budget_units % 8, "all of MIM.gR")
    # (c) smaller Ck, more stages: the MIM alone at all of MIM.gR split into N
    total = budget_units * mim_big
    for n in (4, 8, 16, 32):
        print(f"  c: MIM alone, {budget_units} units of {big:g} um, {total:.0f} pF in all, N = {n}: "
              f"Ck = {total / n:.1f} pF, eta_F = {eta(n, total / n):.3f}")
    figure("c_limit_many_stages", total / (CP + total))
    n_needed = next(n for n in range(1, 1000) if eta(n, total / n) >= 0.58)
    figure("c_stages_for_0_58", n_needed)
    exact = MIM_GR_UM2 * cap["density_typ_ff_um2"] * 1e-3  # MIM.gR as one plate, not in 70 um units
    figure("c_stages_for_0_58_exact_budget", next(n for n in range(1, 1000) if eta(n, exact / n) >= 0.58))
    # (d) the chosen unit: a smaller MIM, fingers over the whole outline, sized to Ck by the sizer
    side = unit["mim_side_um"]
    unit_x = mim_pf(side) + fingers_x
    unit_f = mim_pf(side) + fingers_x * ratio
    per_cap = math.ceil(CK_TARGET / unit_x - 1e-9)
    rows["d"] = row(f"d: MIM {side:g} um, fingers filling the unit", unit_x, unit_f, side * side, per_cap, 4 * per_cap,
                    "Ck >= 180 pF")
    # (e) fingers alone, no MIM
    per_cap_e = math.ceil(CK_TARGET / fingers_x - 1e-9)
    rows["e"] = row("e: fingers alone, no MIM", fingers_x, fingers_x * ratio, 0.0, per_cap_e, 4 * per_cap_e,
                    "Ck >= 180 pF")
    # the MIM side of (d): the sizer's unit count, MIM share and Ck at the field value for each
    # side, with the fingers as extracted for the drawn side (they move by 0.3 % from 30 to 40 um)
    print("  d: MIM side, units per capacitor, MIM share of MIM.gR, Ck, Ck at the field value, eta_F at it")
    best = None
    for trial in range(20, 41):
        trial_x = mim_pf(trial) + fingers_x
        trial_f = mim_pf(trial) + fingers_x * ratio
        count = math.ceil(CK_TARGET / trial_x - 1e-9)
        share = 4 * count * trial * trial / MIM_GR_UM2
        print(f"  {trial} um: {count}, {100 * share:.1f} %, {count * trial_x:.1f} pF, {count * trial_f:.1f} pF, "
              f"{eta(4, count * trial_f):.4f}")
        if share <= 1 / 3 and (best is None or count * trial_f > best[1]):
            best = (trial, count * trial_f)
    figure("d_best_side_within_a_third", best[0])
    # the MIM that Ck = Cp alone would need
    figure("mim_alone_for_180pf_um2", 4 * math.ceil(CK_TARGET / mim_big) * big * big)

    print("\n# the chosen unit")
    figure("chosen_mim_side_um", side)
    figure("chosen_unit_pf", unit_x)
    figure("chosen_unit_field_pf", unit_f)
    figure("chosen_units_per_capacitor", per_cap)
    figure("chosen_ck_pf", per_cap * unit_x)
    figure("chosen_ck_field_pf", per_cap * unit_f)
    for corner in ("low", "high"):
        value = per_cap * (mim_pf(side, cap[f"density_{corner}_ff_um2"]) + fingers_x)
        figure(f"chosen_ck_{corner}_pf", value)
    figure("chosen_eta4", rows["d"]["eta4"])
    figure("chosen_eta4_field", rows["d"]["eta4_field"])
    figure("chosen_eta8", rows["d"]["eta8"])
    figure("chosen_mim_um2", rows["d"]["mim"], 7)
    figure("chosen_mim_share_pct", 100 * rows["d"]["mim"] / MIM_GR_UM2, 3)
    figure("chosen_bank_um2", rows["d"]["bank"], 7)
    figure("chosen_bank_share_pct", 100 * rows["d"]["bank"] / BANK_LIMIT_UM2, 3)
    figure("chosen_bank_density_ff_um2", per_cap * unit_x / (per_cap * PITCH_AREA) * 1e3)
    if side * side > MIM_G_UM2:
        sys.exit("sg13g2_capacitors.py: the chosen MIM breaks MIM.g")


if __name__ == "__main__":
    main()
