#!/usr/bin/env python3
"""The SG13G2 instance's rows with its flying capacitors' fingers at their field value.

signoff's extraction reads the minimum-space fingers under each unit about 1.8 times above a
field solution of the kit's stack (study SG13G2 flying capacitors). We copy the extracted
netlist with each plate's capacitance to VSS lowered by the fingers' excess, confirm from the
copy that each plate fell by it within 1 %, and run the flip, leak and power benches on the copy
at every corner of the limits. eta_f and p_ratio are held to their rows there, and eta_err to its
row against the sizer's prediction at the field value. The power bench's baseline is bf_fbr
alone, which the copy does not change, so we take it from the sign-off run and run the block with
every phase low and the bias-flip grid on the copy. Each corner's power.json has the shape of the
power bench's own, so the Verilog-A model is compared with these runs as with a sign-off run.
"""

import argparse
import dataclasses
import json
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flip  # noqa: E402
import leak  # noqa: E402
import ngspice_run  # noqa: E402
import power  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
CELL = "bigflip_sg13g2_n4"
KIT = "sg13g2"
LIMITS_FILE = REPO / "signoff" / f"{CELL}.limits.toml"
BASELINE = REPO / "build" / "signoff" / CELL / "spec" / "power"
OUT = REPO / "build" / "benches" / "check_fingers"
REPORT = "report.txt"
CONFIRMED = 0.01
ROWS = {"flip.eta_f": "min", "flip.eta_err": "max", "power.p_ratio": "min"}
LEAK_ROW = "leak"
# longest first, so that the pool ends together
BENCHES = ("power", "flip", "leak_below", "leak")


@dataclasses.dataclass(frozen=True)
class Bank:
    stages: int
    units: int
    extracted_pf: float
    field_pf: float

    @property
    def excess(self):
        """The fingers' excess on one plate, in F."""
        return self.units * (self.extracted_pf - self.field_pf) * 1e-12


def load_bank(sizing_path, kit_path):
    for path in (sizing_path, kit_path):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    try:
        sizing = json.loads(Path(sizing_path).read_text())
        with open(kit_path, "rb") as handle:
            unit = tomllib.load(handle)["unit"]
        bank = Bank(int(sizing["stages"]), int(sizing["units_per_capacitor"]),
                    float(unit["finger_capacitance_pf"]), float(unit["finger_field_capacitance_pf"]))
        field = {"eta_by_corner": {corner: float(value) for corner, value in sizing["eta_f_field_by_corner"].items()},
                 "fractions": [float(value) for value in sizing["steady_state_fractions_field"]]}
    except (AttributeError, KeyError, TypeError, ValueError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{sizing_path} or {kit_path}: {error!r}") from None
    if len(field["fractions"]) != bank.stages:
        raise BenchError(f"{sizing_path}: {len(field['fractions'])} field-value start fractions for {bank.stages} stages")
    if not 0.0 < bank.field_pf < bank.extracted_pf or bank.units < 1:
        raise BenchError(f"{kit_path}: the field value {bank.field_pf:g} pF is not between zero and the "
                         f"extracted {bank.extracted_pf:g} pF")
    return bank, field


def subckt_lines(lines, name):
    """Indices of the lines inside one subcircuit."""
    start = next((k for k, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise BenchError(f"the netlist has no subcircuit {name}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return range(start + 1, end)


def plates(bank):
    return [f"plate{k}" for k in range(1, bank.stages + 1)]


def lowered(source, destination, bank, cell=CELL):
    """Copies the netlist with the fingers' excess taken off the largest capacitor of each plate to VSS."""
    if not Path(source).is_file():
        raise BenchError(f"netlist {source} is missing")
    lines = Path(source).read_text().splitlines()
    indices = subckt_lines(lines, cell)
    for plate in plates(bank):
        _, index = ngspice_run.pair_capacitance(lines, (plate, "VSS"), indices)
        if index is None:
            raise BenchError(f"{source} has no capacitor between {plate} and VSS")
        match = ngspice_run.CAPACITOR_LINE.match(lines[index])
        value = ngspice_run.number(match.group(4), match.group(1))
        if value <= bank.excess:
            raise BenchError(f"{source}: {match.group(1)} between {plate} and VSS holds {value * 1e12:.4f} pF, "
                             f"not more than the fingers' excess of {bank.excess * 1e12:.4f} pF")
        lines[index] = f"{match.group(1)} {match.group(2)} {match.group(3)} {value - bank.excess:.6g}"
    Path(destination).write_text("\n".join(lines) + "\n")


def confirm(original, copy, bank, cell=CELL, tolerance=CONFIRMED):
    """Each plate's capacitance to VSS in the copy against the original less the excess; returns the drops."""
    drops = {}
    before = Path(original).read_text().splitlines()
    after = Path(copy).read_text().splitlines()
    for plate in plates(bank):
        old, found_old = ngspice_run.pair_capacitance(before, (plate, "VSS"), subckt_lines(before, cell))
        new, found_new = ngspice_run.pair_capacitance(after, (plate, "VSS"), subckt_lines(after, cell))
        if found_old is None or found_new is None:
            raise BenchError(f"no capacitor between {plate} and VSS to confirm")
        drop = old - new
        if not abs(drop - bank.excess) <= tolerance * bank.excess:
            raise BenchError(f"{plate} to VSS fell by {drop * 1e12:.4f} pF in the copy, not by the fingers' "
                             f"excess of {bank.excess * 1e12:.4f} pF within {tolerance:.0%}")
        drops[plate] = drop
    return drops


def limits(path):
    with open(path, "rb") as handle:
        specification = tomllib.load(handle)
    rows = {}
    for row in specification.get("spec", []):
        if row.get("figure") in ROWS and ROWS[row["figure"]] in row:
            rows[row["figure"]] = (ROWS[row["figure"]], float(row[ROWS[row["figure"]]]))
    missing = sorted(set(ROWS) - set(rows))
    if missing:
        raise BenchError(f"{path} has no row on {', '.join(missing)}")
    return specification["corner"], rows


def leak_temperature(path):
    """The one temperature at which the leak row holds, from its `at`."""
    with open(path, "rb") as handle:
        specification = tomllib.load(handle)
    temps = [row.get("at", {}).get("temp") for row in specification.get("spec", []) if row.get("name") == LEAK_ROW]
    if len(temps) != 1 or not isinstance(temps[0], list) or len(temps[0]) != 1:
        raise BenchError(f"{path}: expected one row {LEAK_ROW} with one temperature in its at, found {temps}")
    return ngspice_run.number(temps[0][0], f"{path}: the {LEAK_ROW} row's temperature")


def misses(corner, figures, rows):
    """The rows that one corner's figures miss."""
    found = []
    for figure, (sense, bound) in rows.items():
        value = figures[figure]
        held = value >= bound if sense == "min" else value <= bound
        if not held:
            found.append(f"{corner}: {figure} {value:.4f} {'under' if sense == 'min' else 'over'} {bound:g}")
    return found


@dataclasses.dataclass(frozen=True)
class Baseline:
    """The sign-off run's baseline at one corner: its maximum, the V_REC and drop of its best
    point, and the power record it came from."""
    p_fbr: float
    v_rec: float
    v_d: float
    record: dict


def sign_off_baseline(path):
    """The baseline of the sign-off run at one corner, from its power.json."""
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing; run make signoff first")
    try:
        record = json.loads(Path(path).read_text())
        p_fbr = float(record["figures"]["p_fbr_uw"]) * 1e-6
        best = max(record["fbr"], key=lambda point: float(point["p_rec_uw"]))
        v_rec, v_d = float(best["vrec_v"]), float(best["v_d"])
    except (AttributeError, KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise BenchError(f"{path}: {error!r}") from None
    if not p_fbr > 0.0 or not 0.0 < v_d < 1.5 or not math.isfinite(p_fbr) or not v_rec > 0.0:
        raise BenchError(f"{path}: baseline {p_fbr * 1e9:g} nW with a drop of {v_d:g} V at {v_rec:g} V")
    return Baseline(p_fbr, v_rec, v_d, record)


def point_record(point):
    return {"vrec_v": point.v_rec, "p_rec_uw": point.p_rec * 1e6, "p_drv_uw": point.p_drive * 1e6,
            "periods": point.periods, **power.attempt_record(point.attempt)}


def power_record(instance, setting, baseline, idle, flips, figures):
    """The copy's power record at one corner, in the shape of the power bench's, with the
    sign-off run's baseline."""
    return {
        "cell": instance.name, "corner": setting.corner, "vdd_hv": setting.vdd_hv,
        "v_rec_max": instance.v_rec_max,
        "fbr": baseline.record["fbr"],
        "idle": point_record(idle),
        "flip": [{**point_record(point), "p_net_uw": point.p_net * 1e6, "v_d": point.v_d,
                  "eta_p": point.etas[1], "eta_n": point.etas[0]} for point in flips],
        "figures": figures,
    }


def block_power(instance, setting, baseline, report):
    """The power bench on the copy: the block with every phase low at the V_REC of the sign-off
    baseline's best point, and the bias-flip grid, both from that point's drop."""
    ports, _ = power.prepare(instance, setting)
    runner = power.Runner(instance, setting, ports)
    idle = runner.point("idle", baseline.v_rec, baseline.v_d)
    flips, (vrec_flip, p_flip, bound_limited) = power.bias_flip(runner, baseline.v_d)
    v_headroom, _ = power.headroom(setting.vdd_hv, flips + [idle])
    report(f"power bench on the copy at {setting.corner}, {setting.temp:g} C")
    report(f"block with every phase low at {idle.v_rec:.3f} V: {idle.p_rec * 1e9:.4f} nW into VREC, "
           f"{idle.p_drive * 1e9:.4f} nW from the supplies, {idle.periods} periods")
    report("bias flip: V_REC (V), net (nW), eta_p, eta_n, periods")
    for point in flips:
        report(f"  {point.v_rec:.3f} {point.p_net * 1e9:10.4f} {point.etas[1]:.4f} {point.etas[0]:.4f} {point.periods}")
    report(f"maximum {p_flip * 1e9:.4f} nW at {vrec_flip:g} V{', bound-limited' if bound_limited else ''}, "
           f"baseline {baseline.p_fbr * 1e9:.4f} nW from the sign-off run")
    figures = {"p_idle_uw": idle.p_rec * 1e6, "p_idle_drv_uw": idle.p_drive * 1e6, "p_flip_uw": p_flip * 1e6,
               "p_ratio": p_flip / baseline.p_fbr}
    for name, value in figures.items():
        report(f"{name} = {value:.6g}")
    report(f"cpu_s = {runner.cpu:.1f}")
    record = power_record(instance, setting, baseline, idle, flips, {
        **figures, "p_fbr_uw": baseline.p_fbr * 1e6, "vrec_fbr": baseline.record["figures"].get("vrec_fbr"),
        "vrec_flip": vrec_flip, "v_headroom": v_headroom, "flip_bound_limited": int(bound_limited)})
    part = setting.folder / "power.json.part"
    part.write_text(json.dumps(record, indent=1) + "\n")
    part.replace(setting.folder / "power.json")
    return figures


def cpu_seconds(lines):
    found = ngspice_run.read_figures("\n".join(lines), ["cpu_s"])
    return found["cpu_s"]


def run_bench(job):
    """One bench at one corner on the copy; returns its figures and CPU seconds. The flip and power
    benches start the plates at the steady state of the field value's Ck, which is not Cp."""
    bench, corner, copy, folder, field, baseline, leak_temp = job
    lines = []
    for stale in (REPORT, "power.json"):
        (Path(folder) / stale).unlink(missing_ok=True)
    temp = leak_temp if bench == "leak" else None
    setting = ngspice_run.at_corner(corner, copy, folder, ngspice_run.pdk_root(), temp, kit=KIT)
    if bench == "flip":
        instance = dataclasses.replace(flip.load_instance(CELL), **field)
        figures = flip.run(instance, setting, report=lines.append)
    elif bench == "power":
        instance = dataclasses.replace(power.load_instance(CELL), fractions=field["fractions"])
        figures = block_power(instance, setting, baseline, lines.append)
    else:
        changes = leak.run(CELL, setting, "held" if bench == "leak" else "below", report=lines.append)
        figures = {"loss_pct": abs(leak.worst(changes)[1])}
    (Path(folder) / REPORT).write_text("\n".join(lines) + "\n")
    return bench, corner["name"], setting.capacitor, figures, cpu_seconds(lines)


def folder_name(bench, corner):
    return f"{bench}_{corner}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SG13G2 rows with the flying capacitors' fingers at their field value.")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE)
    parser.add_argument("--baseline", type=Path, default=BASELINE, help="the sign-off run's power bench folder")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    summary = out / "report.json"
    summary.unlink(missing_ok=True)
    start = time.monotonic()
    try:
        bank, field = load_bank(REPO / "build" / CELL / "sizing.json", REPO / "kits" / f"{KIT}.toml")
        combined = power.standalone_netlist(CELL, out / "netlist", KIT)
        copy = out / f"{CELL}_field_fingers.spice"
        lowered(combined, copy, bank)
        drops = confirm(combined, copy, bank)
        print(f"check-fingers: {bank.units} units of {bank.extracted_pf:g} pF extracted against {bank.field_pf:g} pF "
              f"in the field solution take {bank.excess * 1e12:.3f} pF off each of {len(drops)} plates, "
              f"confirmed within {CONFIRMED:.0%}")

        corners, rows = limits(arguments.limits)
        leak_temp = leak_temperature(arguments.limits)
        baselines = {corner["name"]: sign_off_baseline(arguments.baseline / corner["name"] / "power.json")
                     for corner in corners}
        jobs = [(bench, corner, copy, out / folder_name(bench, corner["name"]), field, baselines[corner["name"]],
                 leak_temp) for bench in BENCHES for corner in corners]
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = list(pool.map(run_bench, jobs))
    except BenchError as error:
        print(f"check-fingers: error: {error}", file=sys.stderr)
        return 1

    figures, capacitors, cpu_s = {}, {}, {}
    print("check-fingers: CPU seconds of ngspice per bench and corner")
    for bench, corner, capacitor, values, cpu in results:
        figures.setdefault(corner, {}).update({f"{bench}.{name}": value for name, value in values.items()})
        capacitors[corner] = capacitor
        cpu_s.setdefault(bench, {})[corner] = cpu
        print(f"  {bench:10s} {corner:8s} {cpu:7.1f}")
    total = sum(result[-1] for result in results)
    print(f"  total {total:.1f}, {time.monotonic() - start:.0f} s of wall time")
    failures = []
    for corner in corners:
        name = corner["name"]
        values = figures[name]
        predicted = field["eta_by_corner"][capacitors[name]]
        print(f"check-fingers: {name}: eta_f = {values['flip.eta_f']:.4f} against {predicted:.4f} "
              f"predicted, eta_err = {values['flip.eta_err']:.4f}, p_ratio = {values['power.p_ratio']:.3f}, "
              f"leak {values['leak.loss_pct']:.4g} % at {leak_temp:g} C, "
              f"{values['leak_below.loss_pct']:.4g} % with the low terminal below VSS")
        failures += misses(name, values, rows)
    for failure in failures:
        print(f"check-fingers: {failure}", file=sys.stderr)
    summary.write_text(json.dumps({
        "cell": CELL, "verdict": "FAIL" if failures else "PASS", "misses": failures,
        "leak_temp": leak_temp, "figures": figures, "cpu_s": cpu_s, "total_cpu_s": total,
    }, indent=1) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
