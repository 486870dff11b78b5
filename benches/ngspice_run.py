"""One ngspice deck in its own folder, one thread, batch mode: the bench runners' common step."""

import os
import re
import shutil
import subprocess

MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

ERROR_PATTERN = re.compile(
    r"\berror\b|failed!|timestep too small|singular matrix|aborted|no such vector", re.IGNORECASE)
WARNING_PATTERN = re.compile(r"\bwarning\b", re.IGNORECASE)


class NgspiceError(Exception):
    pass


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)


def run(deck):
    """Runs the deck where it lies; returns its log text, CPU seconds and warning lines.

    ngspice exits 0 after a failed command in a control section, so the log is searched for
    error lines as well as the exit status.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NgspiceError("ngspice is not on PATH")
    log_path = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        process = subprocess.Popen([ngspice, "-b", deck.name], cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=environment)
        # wait4 gives this child's own CPU time, which getrusage cannot separate when runs go
        # side by side.
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if code != 0:
        raise NgspiceError(f"{deck}: ngspice exited with {code}")
    errors = [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]
    if errors:
        raise NgspiceError(f"{deck}: ngspice reported: {errors[0]}")
    warnings = sorted({line.strip() for line in text.splitlines() if WARNING_PATTERN.search(line)})
    return text, usage.ru_utime + usage.ru_stime, warnings
