"""One ngspice deck in its own folder, one thread, batch mode: the bench runners' common step."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

SG13G2_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SG13G2_OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

ERROR_PATTERN = re.compile(
    r"\berror\b|failed!|timestep too small|singular matrix|aborted|no such vector", re.IGNORECASE)
WARNING_PATTERN = re.compile(r"\bwarning\b", re.IGNORECASE)

# run bound
BOUND_LINE = "stop after $accepted_points"
BOUND_MET = re.compile(r"condition met:\s*stop\s+after", re.IGNORECASE)


class NgspiceError(Exception):
    """A failed run, with the CPU seconds it took before it stopped. `retry` marks a failed try,
    a run whose time step collapsed or that reached its bound, which a runner may try again with
    other settings."""

    def __init__(self, message, cpu=0.0, retry=False):
        super().__init__(message)
        self.cpu = cpu
        self.retry = retry


def spiceinit_for(kit):
    """The start-up file of a kit's runs."""
    if kit == "sky130":
        return SPICEINIT
    if kit == "sg13g2":
        return sg13g2_spiceinit(pdk_root())
    raise BenchError(f"no start-up file for kit {kit}")


def prepare(folder, spiceinit=SPICEINIT):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)


# SG13G2 kit header

def sg13g2_spiceinit(pdk_root):
    """Start-up file of an SG13G2 run: every compiled model of the kit, as signoff loads them.

    The kit's MOS subcircuits name the PSP model and its non-quasi-static twin, and ngspice drops
    the twin's cards with a warning unless psp103_nqs.osdi is loaded as well.
    """
    folder = Path(pdk_root) / SG13G2_OSDI
    models = sorted(folder.glob("*.osdi"))
    if not any(path.name == "psp103.osdi" for path in models):
        raise NgspiceError(f"{folder} holds no psp103.osdi")
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    lines += [f"osdi {path}" for path in models]
    return "\n".join(lines) + "\n"


def sg13g2_models(pdk_root, process, res="typ", cap="typ"):
    """Model lines of one SG13G2 corner: MOS, capacitor, resistor and diode sections.

    The kit has diode corners for ss and ff only, so the skewed corners take the typical diodes.
    """
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise NgspiceError(f"SG13G2 has no MOS corner {process}")
    for part, value in (("res", res), ("cap", cap)):
        if value not in ("typ", "bcs", "wcs"):
            raise NgspiceError(f"SG13G2 has no {part} corner {value}")
    folder = Path(pdk_root) / SG13G2_MODELS
    diode = process if process in ("ss", "ff") else "tt"
    sections = [("cornerMOShv.lib", f"mos_{process}"), ("cornerCAP.lib", f"cap_{cap}"),
                ("cornerRES.lib", f"res_{res}"), ("cornerDIO.lib", f"dio_{diode}")]
    return [f".lib {folder / name} {section}" for name, section in sections]


def run(deck, points=None):
    """Runs the deck where it lies; returns its log text, CPU seconds and warning lines.

    `points` bounds every analysis of the run to that many accepted time points (or sweep
    points): the deck's control section holds BOUND_LINE before its first analysis and we pass
    the count on the command line. ngspice pauses an analysis that meets the bound, says so on
    its log, and goes on with the control section, so we read the log for it. A run that meets
    its bound fails as a try. Without `points` the run has no bound, and every bench passes one.
    ngspice also exits 0 after a failed command in a control section, so the log is searched for
    error lines as well as the exit status.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NgspiceError("ngspice is not on PATH")
    command = [ngspice, "-b", deck.name]
    if points is not None:
        if not isinstance(points, int) or isinstance(points, bool) or points < 2:
            raise NgspiceError(f"{deck}: the bound of accepted time points is {points!r}, not a count")
        try:
            deck_text = deck.read_text()
        except OSError as error:
            raise NgspiceError(f"{deck}: {error}") from None
        if BOUND_LINE not in deck_text.lower():
            raise NgspiceError(f"{deck} has no line '{BOUND_LINE}', so the bound would not hold")
        command[1:1] = ["-D", f"accepted_points={points}"]
    log_path = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=deck.parent, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=environment)
        # wait4 gives this child's own CPU time, which getrusage cannot separate when runs go
        # side by side.
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    if points is not None and BOUND_MET.search(text):
        raise NgspiceError(f"{deck}: the run reached its bound of {points} accepted time points", cpu, retry=True)
    errors = [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]
    retry = bool(errors) and "timestep too small" in errors[0].lower()
    # The first error line names the cause, such as a timestep failure that a runner retries.
    if code != 0:
        raise NgspiceError(f"{deck}: ngspice exited with {code}" + (f": {errors[0]}" if errors else ""), cpu,
                           retry)
    if errors:
        raise NgspiceError(f"{deck}: ngspice reported: {errors[0]}", cpu, retry)
    warnings = sorted({line.strip() for line in text.splitlines() if WARNING_PATTERN.search(line)})
    return text, cpu, warnings


# block benches: corner, run folder, netlist copy and figures

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CAPACITOR_CORNERS = {"low": "low", "typ": "typ", "nom": "typ", "high": "high"}
RESCAP_NAMES = {"low": "low", "typ": "typical", "high": "high"}
PARAMETER_NAMES = {"low": "low", "typ": "nom", "high": "high"}

# The kit's diode_pw2nd_05v5 takes rs_int, about 1e-11 ohm at our junction areas, which ngspice
# cannot resolve beside the rest of the block's matrix, so every transient of the block stops
# with a timestep failure. We copy the extracted netlist with rs_int = 0 on each such instance,
# as the kit's own ESD wrappers instantiate the same diode.
ZERO_RS_DIODES = ("sky130_fd_pr__diode_pw2nd_05v5",)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    """Where a block bench runs and at which corner."""
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd_hv: float
    vdd_lv: float | None
    temp: float
    capacitor: str
    spiceinit: str | None = None

    def startup(self, kit):
        """The start-up file of this setting's runs: its own, or the kit's."""
        return self.spiceinit if self.spiceinit is not None else spiceinit_for(kit)


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


CAPACITOR_LINE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def pair_capacitance(lines, pair, indices=None):
    """The sum of the capacitors between two nets, and the index of the largest, None if there is
    none. `indices` limits the search to some of the lines, such as one subcircuit's."""
    wanted = {net.upper() for net in pair}
    found = []
    for index in range(len(lines)) if indices is None else indices:
        match = CAPACITOR_LINE.match(lines[index])
        if match and {match.group(2).upper(), match.group(3).upper()} == wanted:
            found.append((number(match.group(4), f"capacitor {match.group(1)}"), index))
    if not found:
        return 0.0, None
    return sum(value for value, _ in found), max(found)[1]


def from_signoff(environment=None, low_voltage=True):
    """The setting that signoff's command bench hands over, or None outside signoff.

    A configuration without a low supply passes low_voltage=False, so that SIGNOFF_VDD_LV is not
    needed and vdd_lv is None.
    """
    environment = os.environ if environment is None else environment
    if "SIGNOFF_DIR" not in environment:
        return None
    required = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_VDD_LV", "SIGNOFF_TEMP")
    missing = [key for key in required
               if not environment.get(key) and (low_voltage or key != "SIGNOFF_VDD_LV")]
    if missing:
        raise BenchError(f"signoff did not set {', '.join(missing)}")
    capacitor = environment.get("SIGNOFF_CAP") or "typ"
    names = {**CAPACITOR_CORNERS, **SG13G2_CAPACITOR_CORNERS}
    if capacitor not in names:
        raise BenchError(f"SIGNOFF_CAP is {capacitor!r}, expected low, typ or high (bcs or wcs on SG13G2)")
    return Setting(Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                   Path(environment["SIGNOFF_NETLIST"]), environment["SIGNOFF_CORNER"],
                   number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD"),
                   number(environment["SIGNOFF_VDD_LV"], "SIGNOFF_VDD_LV") if low_voltage else None,
                   number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
                   names[capacitor])


def corner_header(corner, pdk_root, temp=None):
    """A model header for one corner of a limits file, written as signoff writes its own."""
    process = corner["process"]
    resistor = CAPACITOR_CORNERS.get(corner.get("res", "typ"))
    capacitor = CAPACITOR_CORNERS.get(corner.get("cap", "typ"))
    if process not in ("tt", "ss", "ff", "sf", "fs") or resistor is None or capacitor is None:
        raise BenchError(f"corner {corner.get('name')}: process, res or cap is not one the kit has")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{PARAMETER_NAMES[resistor]}.spice",
        f"continuous/parameters_cap_{PARAMETER_NAMES[capacitor]}.spice",
        "continuous/models_global.spice", "continuous/models_fet.spice",
        "continuous/models_bjt.spice", "continuous/models_diodes.spice",
        "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
        f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{RESCAP_NAMES[resistor]}__cap_{RESCAP_NAMES[capacitor]}.spice",
        f"rescap/res_{RESCAP_NAMES[resistor]}__cap_{RESCAP_NAMES[capacitor]}__lin.spice",
    ]
    lines = [f"* {corner['name']}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {library / include}" for include in includes]
    lines.append(f".temp {corner['temp'] if temp is None else temp}")
    lines.append(f".param vdd={corner['vdd']}")
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


# SG13G2 names its capacitor corners best and worst case, the cmim density low and high.
SG13G2_CAPACITOR_CORNERS = {"bcs": "low", "typ": "typ", "wcs": "high"}


def sg13g2_corner_header(corner, pdk_root, temp=None):
    """The SG13G2 model header for one corner of a limits file."""
    capacitor = corner.get("cap", "typ")
    if capacitor not in SG13G2_CAPACITOR_CORNERS:
        raise BenchError(f"corner {corner.get('name')}: SG13G2 has no capacitor corner {capacitor}")
    lines = [f"* {corner['name']}"]
    lines += sg13g2_models(pdk_root, corner["process"], corner.get("res", "typ"), capacitor)
    lines.append(f".temp {corner['temp'] if temp is None else temp}")
    lines.append(f".param vdd={corner['vdd']}")
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def standalone(limits_file, corner_name, netlist, folder, pdk_root, temp=None, low_voltage=True, kit="sky130"):
    """The setting of a run outside signoff: one corner of the limits file, the built netlist."""
    with open(limits_file, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {entry["name"]: entry for entry in limits.get("corner", [])}
    if corner_name not in corners:
        raise BenchError(f"{limits_file} has no corner {corner_name}")
    return at_corner(corners[corner_name], netlist, folder, pdk_root, temp, low_voltage, kit)


def at_corner(corner, netlist, folder, pdk_root, temp=None, low_voltage=True, kit="sky130"):
    """The setting of a run outside signoff at a corner written out in full; low_voltage as in
    from_signoff."""
    corner_name = corner["name"]
    if not Path(netlist).is_file():
        raise BenchError(f"netlist {netlist} is missing")
    folder = Path(folder)
    header = folder / "header.spice"
    if kit == "sky130":
        prepare(folder)
        header.write_text(corner_header(corner, pdk_root, temp))
        capacitor = CAPACITOR_CORNERS[corner.get("cap", "typ")]
    elif kit == "sg13g2":
        prepare(folder, sg13g2_spiceinit(pdk_root))
        header.write_text(sg13g2_corner_header(corner, pdk_root, temp))
        capacitor = SG13G2_CAPACITOR_CORNERS[corner.get("cap", "typ")]
    else:
        raise BenchError(f"no model header for kit {kit}")
    return Setting(folder, header, Path(netlist), corner_name, float(corner["vdd"]),
                   float(corner["params"]["vdd_lv"]) if low_voltage else None,
                   float(corner["temp"] if temp is None else temp), capacitor)


def copy_netlist(source, destination, diodes=ZERO_RS_DIODES, rs_int=0.0):
    """Copies a netlist with rs_int = 0 on every instance of the named diodes; returns their count.
    Another rs_int serves only the record run that shows the choice moves no figure."""
    if not Path(source).is_file():
        raise BenchError(f"netlist {source} is missing")
    lines, count = [], 0
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(word in diodes for word in words[1:]):
            if any(word.lower().startswith("rs_int") for word in words):
                raise BenchError(f"{source}: {words[0]} already sets rs_int")
            line += f" rs_int={rs_int:g}"
            count += 1
        lines.append(line)
    Path(destination).write_text("\n".join(lines) + "\n")
    return count


def flatten(source, destination):
    """Writes a schematic netlist with each included file in place of its .include line."""
    source, destination = Path(source), Path(destination)
    if not source.is_file():
        raise BenchError(f"netlist {source} is missing")
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            included = source.parent / words[1].strip("\"'")
            if not included.is_file():
                raise BenchError(f"{source} includes {included}, which is missing")
            lines += included.read_text().splitlines()
        else:
            lines.append(line)
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text("\n".join(lines) + "\n")
    return destination


def subckt_ports(path, name):
    """Port names of one subcircuit, in order."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{path} holds no subcircuit {name}")


def read_columns(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing")
    rows = Path(path).read_text().splitlines()
    if not rows:
        raise BenchError(f"{path} is empty")
    heading = rows[0].split()
    for name in names:
        if heading[1:].count(name) != 1:
            raise BenchError(f"{path}: expected one column {name}, found {' '.join(heading)}")
    columns = [[] for _ in heading]
    for number_, row in enumerate(rows[1:], 2):
        words = row.split()
        if len(words) != len(heading):
            raise BenchError(f"{path} line {number_}: {len(words)} values, expected {len(heading)}")
        for column, word in zip(columns, words):
            column.append(number(word, f"{path} line {number_}"))
    if len(columns[0]) < 2:
        raise BenchError(f"{path} holds fewer than two points")
    return [columns[0]] + [columns[heading.index(name)] for name in names]


def read_figures(text, names):
    """The `name = value` lines for the given names; each must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = number(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    return found


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        raise BenchError("PDK_ROOT is not set or holds no sky130A")
    return root
