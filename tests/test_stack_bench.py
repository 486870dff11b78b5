import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import ngspice_run  # noqa: E402
import stack  # noqa: E402
from ngspice_run import BenchError, Setting  # noqa: E402

CASES = REPO / "tests" / "cases" / "stack"
CELL = "bigflip_sky130_stack"
SCHEMATIC = REPO / "build" / CELL / f"{CELL}.spice"
SIZING = REPO / "build" / CELL / "sizing.json"
EXTRACTED = REPO / "build" / "extracted" / f"{CELL}.spice"

# hand comparisons
SERIES_TOLERANCE = 0.01
DIVIDER_FACTOR = 2.0
# An offset under this is the numerical floor of the run, where a ratio says nothing.
OFFSET_FLOOR_V = 1.0e-3


def limits():
    with open(stack.LIMITS_FILE, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["figure"].split(".")[1]: row["max"] for row in rows}


# synthetic runs

def tran_columns(tops, mids, time=(0.0, stack.STEP_S, stack.STEP_S + stack.EDGE_S, stack.STOP_S)):
    columns = [list(time)]
    for top, mid in zip(tops, mids):
        columns += [list(top), list(mid)]
    return columns


def ac_columns(capacitance, frequencies=(stack.AC_LOW_HZ, stack.AC_HIGH_HZ)):
    return [list(frequencies), [0.0] * len(frequencies),
            [-2 * math.pi * hertz * capacitance * stack.AC_V for hertz in frequencies]]


def calm_step(stacks=stack.STACKS):
    return tran_columns([(0, 0, 9, 9)] * stacks, [(0, 0, 4.5, 4.5)] * stacks)


@pytest.fixture
def bank():
    return stack.load_bank(CASES / "sizing.json", CELL)


# bench arithmetic

@pytest.mark.parametrize("errors", [
    [1.0, -3.0, 2.0, 0.5],
    [0.5, 2.0, -3.0, 1.0],
    [-1.0, 3.0, -2.0, 0.5],
    [0.5, -2.0, 3.0, -1.0],
])
def test_the_largest_error_is_picked_in_either_order_and_sign(errors):
    assert stack.largest_error(errors) == 3.0


def test_the_figure_is_the_stack_furthest_from_the_sizer(bank):
    expected = bank.realised_pf["typ"] * 1e-12
    ac = [ac_columns(expected * factor) for factor in (1.01, 0.97, 1.02, 0.99)]
    stacks, _ = stack.figures(calm_step(), ac, bank, "typ")
    assert [round(item.error_pct, 6) for item in stacks] == [1.0, -3.0, 2.0, -1.0]
    assert stack.largest_error([item.error_pct for item in stacks]) == pytest.approx(3.0)


def test_the_largest_unit_voltage_counts_the_operating_point(bank):
    columns = calm_step()
    columns[4][0] = 5.2
    stacks, _ = stack.figures(columns, [ac_columns(181e-12)] * 4, bank, "typ")
    assert stack.largest_unit(stacks) == pytest.approx(5.2)
    assert (stacks[1].upper_v, stacks[1].lower_v) == pytest.approx((5.2, 5.2))


def test_a_midpoint_source_that_starts_at_half_reads_the_whole_stack(bank):
    columns = tran_columns([(0, 0, 9, 9)] * 4, [(4.5, 4.5, 9.0, 9.0)] * 4)
    stacks, _ = stack.figures(columns, [ac_columns(181e-12)] * 4, bank, "typ")
    assert stack.largest_unit(stacks) == pytest.approx(9.0)


def test_the_offset_is_read_at_the_end_of_the_edge(bank):
    columns = tran_columns([(0, 0, 9, 9)] * 4, [(0, 0, 4.4, 4.6)] * 4)
    stacks, _ = stack.figures(columns, [ac_columns(181e-12)] * 4, bank, "typ")
    assert stacks[0].offset_v == pytest.approx(-0.1)


def test_figures_just_past_their_limits_are_printed(bank):
    limit = limits()
    expected = bank.realised_pf["high"] * 1e-12
    past = expected * (1 + (limit["c_err_pct"] + 0.01) / 100)
    ac = [ac_columns(expected)] * 3 + [ac_columns(past)]
    columns = calm_step()
    columns[6][2] = limit["v_unit_max"] + 0.001
    stacks, expected = stack.figures(columns, ac, bank, "high")
    result = stack.Result(stacks, expected, stack.bias_resistance(bank, "high"),
                          stack.largest_error([item.error_pct for item in stacks]),
                          stack.largest_unit(stacks), 0.5)
    setting = Setting(Path("/run"), Path("/run/header.spice"), Path("/run/cells.spice"), "ss_hot",
                      4.5, None, 85.0, "high")
    lines = []
    stack.write_report(result, bank, setting, lines.append)
    found = ngspice_run.read_figures("\n".join(lines), stack.FIGURES)
    assert found["c_err_pct"] == pytest.approx(limit["c_err_pct"] + 0.01, abs=1e-4)
    assert found["v_unit_max"] == pytest.approx(limit["v_unit_max"] + 0.001)


def test_the_bias_resistor_holds_for_a_thousand_runs(bank):
    for corner, value in bank.realised_pf.items():
        assert stack.bias_resistance(bank, corner) * value * 1e-12 == pytest.approx(1000 * stack.STOP_S)


# missing or garbled inputs

def setting_at(folder, netlist):
    return Setting(folder, folder / "header.spice", netlist, "tt", 5.0, None, 27.0, "typ")


def test_a_missing_netlist_fails(tmp_path, bank):
    with pytest.raises(BenchError, match="missing"):
        stack.run(bank, setting_at(tmp_path, tmp_path / "none.spice"), report=lambda line: None)


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no subcircuit"),
    (".subckt bigflip_sky130_stack TOP1 TOP2 TOP3 MID1 MID2 MID3 VSS\n.ends\n", "expected TOP1"),
    (".include ../cells/sky130/bf_mim_stack2.spice\n.subckt bigflip_sky130_stack TOP1\n.ends\n",
     "flatten"),
])
def test_a_garbled_netlist_fails(tmp_path, bank, text, message):
    netlist = tmp_path / "bank.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError, match=message):
        stack.run(bank, setting_at(tmp_path / "run", netlist), report=lambda line: None)


def test_a_failed_run_fails(tmp_path, bank):
    ports = " ".join([f"TOP{k}" for k in range(1, 5)] + [f"MID{k}" for k in range(1, 5)] + ["VSS"])
    netlist = tmp_path / "bank.spice"
    netlist.write_text(f".subckt {CELL} {ports}\nXC1 TOP1 MID1 no_such_capacitor\n.ends\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* no models\n")
    with pytest.raises(BenchError, match="ngspice"):
        stack.run(bank, setting_at(folder, netlist), report=lambda line: None)


def test_a_missing_sizing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        stack.load_bank(tmp_path / "sizing.json", CELL)


def test_a_sizing_report_that_is_no_json_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{not json")
    with pytest.raises(BenchError, match="JSONDecodeError"):
        stack.load_bank(path, CELL)


@pytest.mark.parametrize("key, value, message", [
    ("realised_capacitance_pf", None, "KeyError"),
    ("realised_capacitance_pf.typ", "181 pF", "not a number"),
    ("realised_capacitance_pf.high", -1.0, "out of range"),
    ("midpoint_v", [3.0, 6.0], "one midpoint"),
    ("stages", 8, "4 stacks"),
    ("instance", "bigflip_sky130_n4", "not bigflip_sky130_stack"),
])
def test_a_garbled_sizing_report_fails(tmp_path, key, value, message):
    sizing = json.loads((CASES / "sizing.json").read_text())
    *outer, last = key.split(".")
    table = sizing
    for name in outer:
        table = table[name]
    if value is None:
        del table[last]
    else:
        table[last] = value
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(BenchError, match=message):
        stack.load_bank(path, CELL)


def write_runs(folder, tran_text, ac_text):
    (folder / "stack_tran.dat").write_text(tran_text)
    for k in range(1, 5):
        (folder / f"stack_ac{k}.dat").write_text(ac_text)


TRAN_HEADING = " time" + "".join(f" v(top{k}) v(mid{k})" for k in range(1, 5)) + "\n"
TRAN_ROWS = " 0" + " 0" * 8 + "\n 1e-06" + " 9 4.5" * 4 + "\n"
AC_TEXT = " frequency i_re i_im\n 10000 0 -1.1e-05\n 100000 0 -1.1e-04\n"


@pytest.mark.parametrize("tran_text, ac_text, message", [
    (None, AC_TEXT, "stack_tran.dat is missing"),
    (TRAN_HEADING + " 0" + " 0" * 8 + "\n 1e-06" + " 9 nan" * 4 + "\n", AC_TEXT, "not a number|nan"),
    (TRAN_HEADING + " 0" + " 0" * 8 + "\n 1e-06 9\n", AC_TEXT, "values, expected"),
    (TRAN_HEADING.replace("v(mid3)", "v(mid9)") + TRAN_ROWS, AC_TEXT, "one column v\\(mid3\\)"),
    (TRAN_HEADING + TRAN_ROWS, " frequency i_re\n 10000 0\n 100000 0\n", "one column i_im"),
    (TRAN_HEADING + TRAN_ROWS, "", "empty"),
])
def test_a_missing_or_garbled_waveform_file_fails(tmp_path, tran_text, ac_text, message):
    write_runs(tmp_path, tran_text or "", ac_text)
    if tran_text is None:
        (tmp_path / "stack_tran.dat").unlink()
    with pytest.raises(BenchError, match=message):
        stack.read_runs(tmp_path)


@pytest.mark.parametrize("columns, message", [
    (ac_columns(181e-12, (stack.AC_LOW_HZ, 2 * stack.AC_LOW_HZ)), "not at"),
    ([[stack.AC_LOW_HZ, stack.AC_HIGH_HZ], [0, 0], [-1.0e-5, -2.0e-4]], "more than its capacitance"),
    (ac_columns(-181e-12), "no capacitance"),
])
def test_an_ac_run_that_is_no_capacitance_fails(columns, message):
    with pytest.raises(BenchError, match=message):
        stack.capacitance(columns, 1)


@pytest.mark.parametrize("time, message", [
    ((1e-9, stack.STEP_S, stack.STEP_S + stack.EDGE_S, stack.STOP_S), "without its operating point"),
    ((0.0, stack.STEP_S, stack.STEP_S + stack.EDGE_S, stack.STOP_S / 2), "not at"),
])
def test_a_run_without_its_start_or_end_fails(bank, time, message):
    columns = tran_columns([(0, 0, 9, 9)] * 4, [(0, 0, 4.5, 4.5)] * 4, time)
    with pytest.raises(BenchError, match=message):
        stack.figures(columns, [ac_columns(181e-12)] * 4, bank, "typ")


SIGNOFF = {"SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
           "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "5.0", "SIGNOFF_TEMP": "27",
           "SIGNOFF_SEED": "", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}


def test_the_bank_needs_no_low_supply_from_signoff():
    setting = ngspice_run.from_signoff(SIGNOFF, low_voltage=False)
    assert (setting.vdd_hv, setting.vdd_lv, setting.capacitor) == (5.0, None, "typ")
    with pytest.raises(BenchError, match="SIGNOFF_VDD_LV"):
        ngspice_run.from_signoff(SIGNOFF)


@pytest.mark.parametrize("missing", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_TEMP"])
def test_a_missing_signoff_variable_fails_on_one_line(monkeypatch, capsys, missing):
    for key, value in SIGNOFF.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(missing)
    assert stack.main(["--cell", CELL]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and missing in error


# runs at tt, and the hand comparisons

def wiring_capacitors(netlist, cell):
    """{(net, net): farads} of the capacitor lines inside the cell, with each piece of a net
    that rc extraction split off (NET__n) counted as the net itself."""
    capacitors, inside = {}, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            nets = tuple(sorted(word.split("__")[0].upper() for word in words[1:3]))
            capacitors[nets] = capacitors.get(nets, 0.0) + spice_value(words[3])
    return capacitors


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"{text} is no SPICE value")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def unit_capacitance():
    with open(REPO / "kits" / "sky130.toml", "rb") as handle:
        kit = tomllib.load(handle)
    side = kit["unit"]["mim_side_um"] + kit["capacitor"]["edge_bias_typ_um"]
    return kit["capacitor"]["density_typ_ff_um2"] * 1e-15 * side * side


def hand_capacitance(number, element, wiring):
    """Device and wiring parts of one stack with its top driven and every other net held."""
    top, mid = f"TOP{number}", f"MID{number}"
    between = sum(value for nets, value in wiring.items() if set(nets) == {top, mid})
    mid_rest = sum(value for nets, value in wiring.items()
                   if mid in nets and top not in nets and nets != (mid, mid))
    top_rest = sum(value for nets, value in wiring.items()
                   if top in nets and mid not in nets and nets != (top, top))
    upper, lower = element + between, element + mid_rest
    device = element / 2
    return device, top_rest + upper * lower / (upper + lower) - device


def hand_offset(number, element, wiring, v_stack):
    """One midpoint after the step against half the stack, from the divider of every capacitor on
    it. Each capacitor ends at its other net's voltage, which is the stack voltage on a top, half
    of it on a midpoint and 0 V on VSS and the rest."""
    mid = f"MID{number}"
    charge, total = element * v_stack, 2 * element
    for nets, value in wiring.items():
        if mid in nets and nets != (mid, mid):
            other = nets[0] if nets[1] == mid else nets[1]
            level = v_stack if other.startswith("TOP") else v_stack / 2 if other.startswith("MID") else 0.0
            charge, total = charge + value * level, total + value
    return charge / total - v_stack / 2


def wired_netlist(schematic, destination):
    """The flattened schematic with the capacitors of tests/cases/stack/wiring.spice inside the bank."""
    extra = (CASES / "wiring.spice").read_text().splitlines()
    lines = []
    for line in Path(schematic).read_text().splitlines():
        if line.split()[:2] == [".ends", CELL]:
            lines += extra
        lines.append(line)
    destination.write_text("\n".join(lines) + "\n")
    return destination


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    if not SCHEMATIC.is_file() or not SIZING.is_file():
        pytest.fail(f"{SCHEMATIC} or {SIZING} is missing; run make {CELL}")
    return ngspice_run.flatten(SCHEMATIC, tmp_path_factory.mktemp("stack") / "schematic.spice")


@pytest.fixture(scope="module", params=["schematic", "wired", "extracted"])
def tt_run(request, schematic, tmp_path_factory):
    """The bench at tt on a netlist: the flattened schematic, the same with the wiring case, and
    the extracted bank once it exists."""
    folder = tmp_path_factory.mktemp(f"stack_{request.param}")
    if request.param == "schematic":
        netlist = schematic
    elif request.param == "wired":
        netlist = wired_netlist(schematic, folder / "wired.spice")
    else:
        if not EXTRACTED.is_file():
            pytest.fail(f"{EXTRACTED} is missing; run make {EXTRACTED.relative_to(REPO)}")
        netlist = EXTRACTED
    bank = stack.load_bank(SIZING, CELL)
    setting = ngspice_run.standalone(stack.LIMITS_FILE, "tt", netlist, folder / "run",
                                     ngspice_run.pdk_root(), low_voltage=False)
    lines = []
    result = stack.run(bank, setting, report=lines.append)
    print("\n".join(lines))
    return request.param, netlist, bank, result


def test_the_stacked_capacitance_matches_the_series_formula(tt_run):
    view, netlist, bank, result = tt_run
    element = bank.units_per_element * unit_capacitance()
    wiring = wiring_capacitors(netlist, CELL)
    for item in result.stacks:
        device, wires = hand_capacitance(item.number, element, wiring)
        print(f"{view} stack {item.number}: device {device * 1e12:.4f} pF + wiring {wires * 1e12:.4f} pF "
              f"= {(device + wires) * 1e12:.4f} pF by hand, {item.capacitance * 1e12:.4f} pF by the bench")
        assert item.capacitance == pytest.approx(device + wires, rel=SERIES_TOLERANCE)
        assert wires == 0.0 if view == "schematic" else wires > 0.0


def test_the_offset_at_the_step_matches_the_divider(tt_run):
    view, netlist, bank, result = tt_run
    element = bank.units_per_element * unit_capacitance()
    wiring = wiring_capacitors(netlist, CELL)
    for item in result.stacks:
        hand = hand_offset(item.number, element, wiring, bank.v_stack)
        print(f"{view} stack {item.number}: MID offset {hand * 1e3:+.3f} mV by hand, "
              f"{item.offset_v * 1e3:+.3f} mV by the bench")
        if view == "wired":
            assert abs(hand) > 10 * OFFSET_FLOOR_V
        if abs(hand) < OFFSET_FLOOR_V:
            assert abs(item.offset_v) < OFFSET_FLOOR_V
        else:
            assert 1 / DIVIDER_FACTOR <= item.offset_v / hand <= DIVIDER_FACTOR


def test_the_bench_runs_alone_and_prints_both_figures(schematic, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, str(REPO / "benches" / "stack.py"), "--cell", CELL, "--corner", "tt",
               "--netlist", str(schematic), "--out", str(tmp_path / "run")]
    done = subprocess.run(command, cwd=REPO, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    found = ngspice_run.read_figures(done.stdout, stack.FIGURES)
    # The schematic has no midpoint load, which the sizer counts: 181.0816 pF of devices against
    # the sizer's 181.878 pF is 0.438 % low.
    assert found["c_err_pct"] == pytest.approx(100 * (1 - 181.0816 / 181.878), abs=0.002)
    assert found["v_unit_max"] == pytest.approx(4.5, abs=1e-6)
    assert re.search(r"(?m)^cpu_s = \d", done.stdout)
