#!/usr/bin/env python3
"""ngspice CPU time of each bench and corner in the last sign-off run of a configuration."""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
SAMPLE = re.compile(r"^(.+)_sample_\d+$")


def bench_times(spec_folder):
    """{bench: {run: CPU seconds}} from each run's command.log; every run must print cpu_s."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise BenchError(f"{spec_folder} is missing; run signoff first")
    times = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            log = run / "command.log"
            if not log.is_file():
                raise BenchError(f"{log} is missing")
            try:
                cpu = ngspice_run.read_figures(log.read_text(errors="replace"), ["cpu_s"])["cpu_s"]
            except BenchError as error:
                raise BenchError(f"{log}: {error}") from None
            times.setdefault(bench.name, {})[run.name] = cpu
    if not times:
        raise BenchError(f"{spec_folder} holds no bench runs")
    return times


def grouped(runs):
    """Corner runs by name, and mismatch samples summed per corner with their count."""
    rows = {}
    for name, cpu in runs.items():
        match = SAMPLE.match(name)
        key = f"{match.group(1)} samples" if match else name
        count, total = rows.get(key, (0, 0.0))
        rows[key] = (count + 1, total + cpu)
    return rows


def check_seconds(report_path):
    if not Path(report_path).is_file():
        raise BenchError(f"{report_path} is missing; run signoff first")
    try:
        checks = json.loads(Path(report_path).read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (AttributeError, KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise BenchError(f"{report_path}: {error!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bench CPU time per corner of a sign-off run.")
    parser.add_argument("config", help="configuration name, as in signoff/NAME.toml")
    parser.add_argument("--build", type=Path, default=REPO / "build" / "signoff")
    arguments = parser.parse_args(argv)
    folder = arguments.build / arguments.config
    try:
        times = bench_times(folder / "spec")
        seconds = check_seconds(folder / "report.json")
    except BenchError as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    print(f"budget: {arguments.config}, ngspice CPU seconds per bench and corner")
    total = 0.0
    for bench, runs in times.items():
        cells = []
        for key, (count, cpu) in grouped(runs).items():
            cells.append(f"{key} {cpu:.1f}" + (f" ({count} runs)" if count > 1 else ""))
            total += cpu
        print(f"  {bench}: " + ", ".join(cells))
    print(f"  benches together: {total:.1f} s, {total / 60:.1f} CPU-minutes")
    print("  wall seconds per check group: " + ", ".join(f"{name} {value:.0f}" for name, value in seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
