#!/usr/bin/env python3
"""The sweep: the tool's two predictions against ngspice over the stage counts, at schematic level.

For each N we write the tool's netlist from the leaf schematics, run the flip bench's sequence
on the piezo case for eta_F, and run the triboelectric bench at three points around the model's
power maximum. All runs of all stage counts go to one pool of workers, one ngspice thread each.
The comparisons below decide; anything missing or garbled fails them. The figures of every stage
count go to results.json in the output folder, which the datasheet's plot reads.
"""

import argparse
import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flip  # noqa: E402
import ngspice_run  # noqa: E402
import power  # noqa: E402
import teng  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
BIGFLIP = REPO / "target" / "release" / "bigflip"

KITS = ("sky130", "sg13g2")
STAGES = (1, 2, 4, 8)
CORNER = "tt"
LIMITS = {"sky130": REPO / "signoff" / "bigflip_sky130_n4.limits.toml",
          "sg13g2": REPO / "signoff" / "bigflip_sg13g2_n4.limits.toml"}
PIEZO_CASE = "piezo_180p"
# The triboelectric case of each stage count. Each file says why its Voc suits those counts.
TRIBOELECTRIC_CASES = {
    ("sky130", 1): "teng_b7_sky130_n1",
    ("sky130", 2): "teng_b7_sky130_n2",
    ("sky130", 4): "teng_b7_sky130",
    ("sky130", 8): "teng_b7_sky130",
    ("sg13g2", 1): "teng_b7_sg13g2_n1",
    ("sg13g2", 2): "teng_b7_sg13g2_n2",
    ("sg13g2", 4): "teng_b7_sg13g2_n4",
    ("sg13g2", 8): "teng_b7_sg13g2",
}
# The SG13G2 flying capacitor's metal fingers exist only in its extraction, so on that kit the
# sweep's netlists take these leaf cells as extracted, in place of their schematics. bf_fbr's is
# the project's own, since Magic misreads its upper diodes' size.
EXTRACTED_LEAVES = {"sky130": (), "sg13g2": ("bf_mim_unit", "bf_switch", "bf_fbr")}
# signoff's extraction counts those fingers 1.84 times above a field solution of the kit's stack
# (design review R21), so the sweep lowers the unit's finger capacitor to the field value and
# compares both figures with the sizer's predictions at that value.
FIELD_VALUE_LEAF = {"sg13g2": "bf_mim_unit"}
EXTRACTED = REPO / "build" / "extracted"

RESULTS = "results.json"

ETA_TOLERANCE = 0.05
MAXIMUM_TOLERANCE = 0.10


@dataclass
class Stage:
    """What the sweep found at one kit and stage count."""
    kit: str
    stages: int
    eta: dict = None
    points: list = field(default_factory=list)
    maximum: dict = None
    errors: list = field(default_factory=list)
    cpu_piezo: float = 0.0
    cpu_teng: float = 0.0


# comparisons

def eta_within(simulated, predicted, tolerance=ETA_TOLERANCE):
    """|eta_F simulated - predicted|; beyond the tolerance, or not a number, fails."""
    for name, value in (("simulated eta_F", simulated), ("predicted eta_F", predicted)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not 0.0 < value < 1.0:
            raise BenchError(f"{name} is {value!r}, not a flip efficiency")
    error = abs(simulated - predicted)
    if not error <= tolerance:
        raise BenchError(f"eta_F {simulated:.4f} lies {error:.4f} from the prediction {predicted:.4f}, "
                         f"more than {tolerance}")
    return error


def relative_error(model, simulated, what):
    for name, value in (("model", model), ("ngspice", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
            raise BenchError(f"{what} of the {name} is {value!r}, not a positive number")
    return abs(simulated - model) / model


def maximum_within(model, simulated, tolerance=MAXIMUM_TOLERANCE):
    """Both the V_REC and the power of ngspice's maximum within the tolerance of the model's."""
    errors = {"vrec": relative_error(model[0], simulated[0], "V_REC of the maximum"),
              "power": relative_error(model[1], simulated[1], "power of the maximum")}
    misses = [f"{name} {error:.1%}" for name, error in errors.items() if not error <= tolerance]
    if misses:
        raise BenchError(f"ngspice's maximum ({simulated[0]:.4f} V, {simulated[1] * 1e9:.4f} nW) misses the "
                         f"model's ({model[0]:.4f} V, {model[1] * 1e9:.4f} nW) by more than {tolerance:.0%}: "
                         + ", ".join(misses))
    return errors


# building the netlists

def tool(*arguments):
    if not BIGFLIP.is_file():
        raise BenchError(f"{BIGFLIP} is not built (make tool)")
    run = subprocess.run([str(BIGFLIP), *arguments, "--kits", str(REPO / "kits")], cwd=REPO,
                         capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise BenchError(f"bigflip {arguments[0]}: {run.stderr.strip()}")


def extracted_leaf(kit, cell):
    """The leaf's netlist as signoff extracts it, for the kit's own folder of extractions."""
    path = EXTRACTED / ("" if kit == "sky130" else kit) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing; run make {path.relative_to(REPO)}")
    return path


def finger_excess(kit):
    """What signoff's extraction counts of one unit's fingers beyond their field value, in F."""
    with open(REPO / "kits" / f"{kit}.toml", "rb") as handle:
        unit = tomllib.load(handle)["unit"]
    excess = (float(unit["finger_capacitance_pf"]) - float(unit["finger_field_capacitance_pf"])) * 1e-12
    if not excess > 0.0:
        raise BenchError(f"kits/{kit}.toml: the fingers' field value is not under the extracted one")
    return excess


def field_value_fingers(kit, leaf):
    """Lowers the unit's largest capacitor between its plates by the fingers' excess, in place."""
    lines = Path(leaf).read_text().splitlines()
    total, index = ngspice_run.pair_capacitance(lines, ("TOP", "BOT"))
    excess = finger_excess(kit)
    if index is None or not total > excess:
        raise BenchError(f"{leaf}: the plates hold {total * 1e12:.3f} pF of capacitors, not more than "
                         f"the fingers' excess of {excess * 1e12:.3f} pF")
    match = ngspice_run.CAPACITOR_LINE.match(lines[index])
    value = ngspice_run.number(match.group(4), match.group(1))
    if not value > excess:
        raise BenchError(f"{leaf}: {match.group(1)} holds {value * 1e12:.3f} pF, not more than the excess")
    lines[index] = f"{match.group(1)} {match.group(2)} {match.group(3)} {value - excess:.6g}"
    Path(leaf).write_text("\n".join(lines) + "\n")
    return value - excess


def field_value(kit, sizing_path, piezo=True):
    """The sizer's realised Ck at the fingers' field value and, for the piezo case, its flip
    predictions there, or None on a kit without fingers."""
    if kit not in FIELD_VALUE_LEAF:
        return None
    try:
        sizing = json.loads(Path(sizing_path).read_text())
        found = {"ck_pf": {key: float(value) for key, value in sizing["realised_field_capacitance_pf"].items()}}
        if piezo:
            found["eta_by_corner"] = {key: float(value) for key, value in sizing["eta_f_field_by_corner"].items()}
            found["fractions"] = [float(value) for value in sizing["steady_state_fractions_field"]]
        return found
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{sizing_path}: no field-value figures: {error!r}") from None


def build(kit, stages, folder):
    """Leaf netlists, sizing reports and flattened netlists of every stage count."""
    folder = Path(folder)
    tool("params", "--kit", kit, "--out", str(folder))
    for cell in EXTRACTED_LEAVES[kit]:
        shutil.copyfile(extracted_leaf(kit, cell), folder / "cells" / kit / f"{cell}.spice")
    if kit in FIELD_VALUE_LEAF:
        field_value_fingers(kit, folder / "cells" / kit / f"{FIELD_VALUE_LEAF[kit]}.spice")
    netlists = {}
    for n in stages:
        cell = f"bigflip_{kit}_n{n}"
        piezo_case = str(CASES / f"{PIEZO_CASE}.toml")
        teng_case = str(CASES / f"{TRIBOELECTRIC_CASES[(kit, n)]}.toml")
        tool("size", "--kit", kit, "--case", piezo_case, "--stages", str(n), "--out", str(folder / "piezo"))
        tool("size", "--kit", kit, "--case", teng_case, "--stages", str(n), "--out", str(folder / "teng"))
        tool("netlist", "--kit", kit, "--case", piezo_case, "--stages", str(n), "--out", str(folder))
        netlists[n] = folder / cell / f"{cell}_flat.spice"
        ngspice_run.flatten(folder / cell / f"{cell}.spice", netlists[n])
    return netlists


def corner(kit):
    with open(LIMITS[kit], "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    return corners[CORNER]


# runs

def piezo_run(kit, n, netlist, folder):
    """The flip bench's sequence on the schematic, without its settling windows: eta_F only."""
    sizings = Path(folder).parent.parent / "piezo"
    instance = flip.load_instance(f"bigflip_{kit}_n{n}", sizings)
    field = field_value(kit, sizings / instance.name / "sizing.json")
    if field is not None:
        instance = dataclasses.replace(instance, eta_by_corner=field["eta_by_corner"], fractions=field["fractions"])
    setting = ngspice_run.at_corner(corner(kit), netlist, folder, ngspice_run.pdk_root(), kit=kit)
    ngspice_run.copy_netlist(netlist, setting.folder / "cells.spice")
    ports = ngspice_run.subckt_ports(setting.folder / "cells.spice", instance.name)
    timeline = flip.schedule(instance.stages, window=flip.SLOT_S - flip.GAP_S)
    (setting.folder / "flip_setup.spice").write_text(
        flip.setup_text(instance, ports, timeline, setting, flip.FLIP_VREC_V[kit]))
    shutil.copyfile(flip.DECK, setting.folder / "flip.sp")
    try:
        _, cpu, _ = ngspice_run.run(setting.folder / "flip.sp", flip.ACCEPTED_POINTS)
    except ngspice_run.NgspiceError as error:
        raise BenchError(str(error)) from None
    time_, v_p, v_n = ngspice_run.read_columns(setting.folder / "flip.dat", ["v(vp)", "v(vn)"])
    v_pt = [p - q for p, q in zip(v_p, v_n)]
    etas = [(each.sign, flip.flip_efficiency(time_, v_pt, each)) for each in timeline.flips]
    result = flip.efficiencies(etas, instance.eta_by_corner[setting.capacitor])
    result["predicted"] = instance.eta_by_corner[setting.capacitor]
    return result, cpu


def teng_setting(kit, n, netlist, folder):
    sizings = Path(folder).parent.parent / "teng"
    instance = teng.load_instance(f"bigflip_{kit}_n{n}", sizings)
    field = field_value(kit, sizings / instance.name / "sizing.json", piezo=False)
    if field is not None:
        instance = dataclasses.replace(instance, ck_pf=field["ck_pf"])
    source = teng.load_source(CASES / f"{TRIBOELECTRIC_CASES[(kit, n)]}.toml")
    setting = ngspice_run.at_corner(corner(kit), netlist, folder, ngspice_run.pdk_root(), kit=kit)
    teng.charge_kept(source, setting.folder / "source_check")
    ports, _ = power.prepare(instance, setting, rectifier=False)
    return instance, source, setting, ports


def sweep(kits=KITS, stages=STAGES, jobs=1, out=REPO / "build" / "sweep", report=print):
    """Every run of the kits, side by side in one pool; returns a Stage for each kit and stage
    count."""
    out = Path(out).resolve()
    (out / RESULTS).unlink(missing_ok=True)
    results = {(kit, n): Stage(kit, n) for kit in kits for n in stages}
    netlists, settings = {}, {}
    for kit in kits:
        folder = Path(out) / kit
        if folder.exists():
            shutil.rmtree(folder)
        try:
            built = build(kit, stages, folder)
        except BenchError as error:
            for n in stages:
                results[(kit, n)].errors.append(f"build: {error}")
            continue
        for n in stages:
            netlists[(kit, n)] = built[n]
            try:
                settings[(kit, n)] = teng_setting(kit, n, built[n], folder / f"n{n}" / "teng")
            except BenchError as error:
                results[(kit, n)].errors.append(f"triboelectric set-up: {error}")

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = []
        # longest first, so the pool does not end on one long run
        for key in sorted(netlists, key=lambda key: -key[1]):
            kit, n = key
            if key in settings:
                instance, source, setting, ports = settings[key]
                for v_rec in teng.grid(teng.grid_centre(instance, source, setting.capacitor)):
                    futures.append(("teng", key, pool.submit(teng.run_point, instance, source, setting, ports, v_rec)))
            folder = Path(out) / kit / f"n{n}" / "piezo"
            futures.append(("piezo", key, pool.submit(piezo_run, kit, n, netlists[key], folder)))
        for kind, key, future in futures:
            stage = results[key]
            try:
                value = future.result()
            except BenchError as error:
                stage.errors.append(f"{kind}: {error}")
                # a failed point's runs count in the stage's CPU as well
                if isinstance(error, teng.PointError):
                    stage.cpu_teng += error.cpu
                continue
            if kind == "piezo":
                stage.eta, stage.cpu_piezo = value
            else:
                stage.points.append(value)
                stage.cpu_teng += value.cpu

    for key, stage in results.items():
        stage.points.sort(key=lambda point: point.v_rec)
        if key in settings and len(stage.points) == len(teng.GRID_FACTORS):
            instance, source, setting, _ = settings[key]
            try:
                stage.maximum = teng.compare(instance, source, stage.points, setting.capacitor)
            except BenchError as error:
                stage.errors.append(f"triboelectric maximum: {error}")
        report_stage(stage, report)
    for kit in kits:
        if EXTRACTED_LEAVES[kit]:
            report(f"sweep {kit}: netlists hold signoff's extraction of {', '.join(EXTRACTED_LEAVES[kit])}"
                   + (f", with {FIELD_VALUE_LEAF[kit]}'s fingers at their field value" if kit in FIELD_VALUE_LEAF else ""))
        cpu = sum(stage.cpu_piezo + stage.cpu_teng for stage in results.values() if stage.kit == kit)
        report(f"sweep {kit}: {cpu:.0f} s of ngspice CPU")
    report(f"sweep: {time.monotonic() - started:.0f} s of wall time on {jobs} workers")
    write_results(results, out / RESULTS)
    return results


def stage_record(stage):
    maximum = None
    if stage.maximum:
        maximum = {side: {"vrec_v": stage.maximum[side][0], "power_nw": stage.maximum[side][1] * 1e9}
                   for side in ("simulated", "model")}
        maximum["v_d"] = stage.maximum["v_d"]
    points = [{"vrec_v": point.v_rec, "power_nw": point.p_sshi * 1e9, "eta_p": point.eta_p, "eta_n": point.eta_n,
               "v_d": point.v_d, "periods": point.periods, "period_powers_nw": [value * 1e9 for value in point.powers],
               "ratio": point.ratio, "try": power.attempt_text(point.attempt), "failed_tries": point.failures,
               "cpu_s": point.cpu} for point in stage.points]
    return {"kit": stage.kit, "stages": stage.stages, "eta": stage.eta, "points": points, "maximum": maximum,
            "errors": stage.errors, "cpu_s": {"piezo": stage.cpu_piezo, "triboelectric": stage.cpu_teng}}


def write_results(results, path):
    """Every stage's figures and the sweep's failures, for the datasheet's plot."""
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(json.dumps({
        "corner": CORNER,
        "stages": [stage_record(stage) for _, stage in sorted(results.items())],
        "failures": judge(results),
    }, indent=1) + "\n")
    part.replace(path)


def report_stage(stage, report=print):
    report(f"sweep {stage.kit} N = {stage.stages}: ngspice CPU {stage.cpu_piezo:.1f} s piezo, "
           f"{stage.cpu_teng:.1f} s triboelectric")
    if stage.eta:
        report(f"  piezo eta_p {stage.eta['eta_p']:.4f}, eta_n {stage.eta['eta_n']:.4f}, "
               f"eta_F {stage.eta['eta_f']:.4f} against {stage.eta['predicted']:.4f}")
    def indented(line):
        report("  " + line)

    if stage.points:
        teng.report_points(stage.points, indented, figures=False)
    if stage.maximum:
        teng.report_maximum(stage.maximum, indented)
    for error in stage.errors:
        report(f"  error: {error}")


def judge(results):
    """Every comparison of every kit and stage count; returns the failures as lines."""
    failures = []
    for (kit, n), stage in sorted(results.items()):
        where = f"{kit} N = {n}"
        failures += [f"{where}: {error}" for error in stage.errors]
        if stage.eta:
            try:
                eta_within(stage.eta["eta_f"], stage.eta["predicted"])
            except BenchError as error:
                failures.append(f"{where}: {error}")
        if stage.maximum:
            try:
                maximum_within(stage.maximum["model"], stage.maximum["simulated"])
            except BenchError as error:
                failures.append(f"{where}: {error}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="The tool's predictions against ngspice over N.")
    parser.add_argument("--kit", nargs="+", default=list(KITS), choices=KITS)
    parser.add_argument("--stages", type=int, nargs="+", default=list(STAGES))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=REPO / "build" / "sweep")
    arguments = parser.parse_args(argv)
    try:
        results = sweep(arguments.kit, arguments.stages, arguments.jobs, arguments.out)
    except BenchError as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1
    failures = judge(results)
    for line in failures:
        print(f"sweep: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
