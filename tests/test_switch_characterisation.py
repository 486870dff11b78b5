"""Tests of the bf_switch characterisation runner in benches/switch/."""

import importlib.util
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RUNNER = REPO / "benches" / "switch" / "characterise.py"
EXTRACTED = REPO / "build" / "extracted" / "bf_switch.spice"
EXTRACTED_SG13G2 = REPO / "build" / "extracted" / "sg13g2" / "bf_switch.spice"
CASES = Path(__file__).resolve().parent / "cases" / "switch"

spec = importlib.util.spec_from_file_location("characterise", RUNNER)
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)
Error = characterise.CharacterisationError

SMALL_CELL = """\
* two switched nodes, gn and q
.subckt bf_switch A B PHI VDD_HV VDD_LV VSS
X1 gn q VDD_HV VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X2 VSS q gn VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X3 q PHI VDD_HV VDD_HV sky130_fd_pr__pfet_g5v0d10v5 w=1
+ l=0.5
X4 q PHI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X5 phib PHI VDD_LV VDD_LV sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X6 A gn B VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends bf_switch
"""


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(folder))
    deck = tmp_path / "run" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.control\nstop after $accepted_points\n.endc\n.end\n")
    return deck


# figures

def test_parse_reads_figures_and_skips_measure_echo():
    text = "ron_switch_0 = 173.3\ne_hv_rise           =  3.4e-12 from=  2.5e-08 to=  2.75e-07\n" \
           "e_hv_rise = 3.4e-12\npoints = 1.000000e+00\n"
    figures, garbled = characterise.parse_figures(text)
    assert figures == {"ron_switch_0": 173.3, "e_hv_rise": 3.4e-12, "points": 1.0}
    assert garbled == {}


@pytest.mark.parametrize("line", ["ron_switch_0 = 17x3", "ron_switch_0 = nan",
                                  "ron_switch_0 = inf", "ron_switch_0 = 1.2.3"])
def test_garbled_figure_fails(line):
    figures, garbled = characterise.parse_figures(line + "\n")
    with pytest.raises(Error, match="not a number"):
        characterise.require(figures, garbled, ["ron_switch_0"], "test")


def test_figure_printed_twice_with_different_values_fails():
    figures, garbled = characterise.parse_figures("ia_ground = 1e-10\nia_ground = 2e-10\n")
    with pytest.raises(Error, match="not a number"):
        characterise.require(figures, garbled, ["ia_ground"], "test")


def test_missing_figure_fails():
    figures, garbled = characterise.parse_figures("ia_ground = 1e-10\n")
    with pytest.raises(Error, match="ib_ground is missing"):
        characterise.require(figures, garbled, ["ia_ground", "ib_ground"], "test")


def test_missing_sweep_point_fails():
    text = "points = 2\ncm_0 = 0\nron_switch_0 = 170\nron_nmos_finger_0 = 340\n" \
           "ron_pmos_finger_0 = 1e9\ncm_1 = 0.05\nron_nmos_finger_1 = 350\nron_pmos_finger_1 = 1e9\n"
    figures, garbled = characterise.parse_figures(text)
    with pytest.raises(Error, match="ron_switch_1 is missing"):
        characterise.ron_table(figures, garbled, {"nmos": 2, "pmos": 4}, "test")


def test_card_with_garbled_or_missing_parameter_fails():
    text = "begin card nmos\n      model    xnmos:nhv_model.35\n       toxe  1.16e-08\n" \
           "         u0  abc\nend card nmos\n       rsh  461\n"
    cards = characterise.parse_cards(text)
    with pytest.raises(Error, match="u0 is not a number"):
        characterise.require_card(cards, "nmos", ["toxe", "u0"], "test")
    with pytest.raises(Error, match="has no rsh"):
        characterise.require_card(cards, "nmos", ["toxe", "rsh"], "test")
    with pytest.raises(Error, match="card pmos is missing"):
        characterise.require_card(cards, "pmos", ["toxe"], "test")


# worst values

@pytest.mark.parametrize("values", [{"a": 2.0, "b": 3.0}, {"b": 3.0, "a": 2.0}])
def test_largest_picks_the_larger_in_either_order(values):
    assert characterise.largest(values) == ("b", 3.0)


@pytest.mark.parametrize("values", [{"tt": 4e-10, "ff": -9e-10}, {"ff": -9e-10, "tt": 4e-10}])
def test_largest_leakage_goes_by_magnitude(values):
    assert characterise.largest(values) == ("ff", -9e-10)


def test_largest_of_nothing_fails():
    with pytest.raises(Error):
        characterise.largest({})


@pytest.mark.parametrize("up, down", [(3e-13, 1e-13), (1e-13, 3e-13)])
def test_energy_split_takes_the_smaller_side_as_crowbar(up, down):
    nodes = {"gn": (["up"], ["down"])}
    figures = {"q_device_rise_0": up, "q_device_rise_1": down, "q_device_fall_0": 0.0,
               "q_device_fall_1": 0.0, "q_hv_rise": max(up, down), "q_hv_fall": 0.0}
    split = characterise.energy_split(figures, {}, nodes, 1.0, "test")
    assert split["crowbar"] == pytest.approx(1e-13)
    assert split["capacitive"] == pytest.approx(max(up - down, 0.0))


@pytest.mark.parametrize("ratio", [0.5, 2.0, 2.6])
def test_ratio_outside_band_fails(ratio):
    with pytest.raises(Error, match="outside"):
        characterise.check_band("test", ratio, characterise.RON_BAND)
    characterise.check_band("test", 1.0, characterise.RON_BAND)


def test_bands_catch_a_factor_of_two():
    for low, high in (characterise.RON_BAND, characterise.ENERGY_BAND, characterise.METER_BAND,
                      characterise.LONE_BAND, characterise.SHIFT_BAND):
        assert low < 1.0 < high and high / low < 2.0


# netlist

def test_switched_nodes_pair_pull_ups_with_pull_downs(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SMALL_CELL)
    ports, devices = characterise.check_netlist(netlist)
    nodes = characterise.switched_nodes(ports, devices)
    assert list(nodes) == ["gn", "q"]
    assert nodes["gn"] == (["m.xdut.x1.msky130_fd_pr__pfet_g5v0d10v5"],
                           ["m.xdut.x2.msky130_fd_pr__nfet_g5v0d10v5"])


def test_node_without_pull_down_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SMALL_CELL.replace("X2 VSS q gn VSS", "X2 VDD_LV q gn VSS"))
    ports, devices = characterise.check_netlist(netlist)
    with pytest.raises(Error, match="gn has a pull-up to VDD_HV but no pull-down"):
        characterise.switched_nodes(ports, devices)


def test_wrong_port_order_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SMALL_CELL.replace("A B PHI", "B A PHI"))
    with pytest.raises(Error, match="ports are"):
        characterise.check_netlist(netlist)


def test_missing_netlist_fails(tmp_path):
    completed = subprocess.run([sys.executable, str(RUNNER), str(tmp_path / "none.spice"),
                                "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert completed.returncode != 0
    assert "none.spice is missing" in completed.stderr


# ngspice

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Error, match="ngspice is not on PATH"):
        characterise.run_ngspice(tmp_path / "deck.sp", 100)


def test_ngspice_error_line_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt: xdut'\necho 'a = 1'\n")
    with pytest.raises(Error, match="unknown subckt"):
        characterise.run_ngspice(deck, 100)


def test_failed_measure_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo ' meas tran e_hv_rise integ p_hv failed!'\n")
    with pytest.raises(Error, match="failed!"):
        characterise.run_ngspice(deck, 100)


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo 'a = 1'\nexit 3\n")
    with pytest.raises(Error, match="exited with 3"):
        characterise.run_ngspice(deck, 100)


def test_clean_ngspice_output_is_read(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo 'Warning: deck is odd'\necho 'a = 1'\n")
    text, cpu_s, warnings = characterise.run_ngspice(deck, 100)
    assert characterise.parse_figures(text)[0] == {"a": 1.0}
    assert cpu_s >= 0 and warnings == ["Warning: deck is odd"]


@pytest.mark.parametrize("gn, gp, closed", [
    (5.0, 0.0, True),
    (4.991, 0.009, True),
    (4.989, 0.0, False),
    (5.0, 0.011, False),
    (5.011, 0.0, False),
])
def test_closed_cell_needs_both_gates_at_their_rails(gn, gp, closed):
    problem = characterise.not_closed({"switch_gn": gn, "switch_gp": gp}, 5.0, "ron_sf_cold")
    assert (problem is None) == closed


# one point on the extracted netlist

def test_ron_at_zero_volts_against_hand_estimate(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make all, then signoff extract"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    lines = []
    summary = characterise.characterise(EXTRACTED, tmp_path, only=["ron_tt"], jobs=1,
                                        cm_stop=0.0, report=lines.append)
    rows = summary["runs"]["ron_tt"]["rows"]
    assert len(rows) == 1 and rows[0][0] == 0.0
    hand = summary["ron_hand"]
    low, high = characterise.RON_BAND
    assert low <= hand["simulated"] / hand["hand"] <= high
    assert 100 < hand["simulated"] < 400


# SG13G2: kit option, corner header, PSP hand estimate

SG13G2 = characterise.KITS["sg13g2"]
ngspice_run = characterise.ngspice_run


def sg13g2_setup():
    return characterise.load_setup(SG13G2.kit_file, SG13G2.limits_file, SG13G2.shift_deck,
                                   SG13G2.ron_deck, SG13G2.leak_deck, SG13G2.cold_split)


def test_unknown_kit_fails(tmp_path):
    completed = subprocess.run([sys.executable, str(RUNNER), str(tmp_path / "none.spice"),
                                "--kit", "nokit"], capture_output=True, text=True)
    assert completed.returncode != 0
    assert "nokit" in completed.stderr


def test_sg13g2_missing_netlist_fails(tmp_path):
    completed = subprocess.run([sys.executable, str(RUNNER), str(tmp_path / "none.spice"),
                                "--kit", "sg13g2", "--out", str(tmp_path / "out")],
                               capture_output=True, text=True)
    assert completed.returncode != 0
    assert "none.spice is missing" in completed.stderr


def test_sg13g2_runs_follow_the_locked_corners():
    kit, runs = sg13g2_setup()
    by_name = {run.name: run for run in runs}
    assert len(runs) == 16
    assert {run.deck for run in runs} == {"ron_sg13g2.sp", "energy.sp", "leak_sg13g2.sp",
                                          "shift_sg13g2.sp"}
    shift = by_name["shift_sf_cold"].corner
    assert (shift.process, shift.vdd_hv, shift.vdd_lv, shift.temp) == ("sf", 3.6, 1.08, -40.0)
    hot = by_name["leak_ff_hot"].corner
    assert (hot.process, hot.temp, hot.res, hot.cap) == ("ff", 85.0, "bcs", "bcs")
    assert by_name["ron_ss_hot"].corner.cap == "wcs"
    assert all(run.split for run in runs if run.deck == "energy.sp")


def test_sky130_runs_are_unchanged():
    _kit, runs = characterise.load_setup()
    assert [run.name for run in runs][:4] == ["ron_tt", "ron_ss_hot", "ron_ff_cold", "ron_sf_cold"]
    assert len(runs) == 12 and all(run.deck in ("ron.sp", "energy.sp", "leak.sp") for run in runs)
    assert [run.name for run in runs if run.deck == "energy.sp" and not run.split] == [
        "energy_ff_cold", "energy_sf_cold"]


@pytest.mark.parametrize("process, res, cap, sections", [
    ("tt", "typ", "typ", ["mos_tt", "cap_typ", "res_typ", "dio_tt"]),
    ("ss", "wcs", "wcs", ["mos_ss", "cap_wcs", "res_wcs", "dio_ss"]),
    ("ff", "bcs", "bcs", ["mos_ff", "cap_bcs", "res_bcs", "dio_ff"]),
    ("sf", "typ", "typ", ["mos_sf", "cap_typ", "res_typ", "dio_tt"]),
])
def test_sg13g2_model_sections(process, res, cap, sections):
    lines = ngspice_run.sg13g2_models("/pdk", process, res, cap)
    assert [line.split()[-1] for line in lines] == sections
    models = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    assert lines[0] == f".lib {models}/cornerMOShv.lib {sections[0]}"


@pytest.mark.parametrize("process, res, cap", [("snf", "typ", "typ"), ("tt", "high", "typ"),
                                               ("tt", "typ", "low")])
def test_sg13g2_unknown_section_fails(process, res, cap):
    with pytest.raises(ngspice_run.NgspiceError, match="SG13G2 has no"):
        ngspice_run.sg13g2_models("/pdk", process, res, cap)


def test_sg13g2_spiceinit_loads_every_osdi_and_needs_psp(tmp_path):
    folder = tmp_path / ngspice_run.SG13G2_OSDI
    folder.mkdir(parents=True)
    (folder / "psp103_nqs.osdi").write_text("")
    with pytest.raises(ngspice_run.NgspiceError, match="no psp103.osdi"):
        ngspice_run.sg13g2_spiceinit(tmp_path)
    (folder / "psp103.osdi").write_text("")
    text = ngspice_run.sg13g2_spiceinit(tmp_path)
    assert f"osdi {folder / 'psp103.osdi'}" in text and f"osdi {folder / 'psp103_nqs.osdi'}" in text
    assert "set num_threads=1" in text and "ngbehavior" not in text


def test_sg13g2_deck_biases(tmp_path):
    kit, runs = sg13g2_setup()
    by_name = {run.name: run for run in runs}
    ron = characterise.deck_text(by_name["ron_ss_hot"], tmp_path / "cell.spice", "/pdk", kit,
                                 chip=SG13G2)
    assert "cornerMOShv.lib mos_ss" in ron and "cornerCAP.lib cap_wcs" in ron
    assert "cm_stop=2.8 " in ron and "pass_nmos_width=5e-06" in ron and "pass_length=4.5e-07" in ron
    leak = characterise.deck_text(by_name["leak_tt_hot"], tmp_path / "cell.spice", "/pdk", kit,
                                  chip=SG13G2)
    assert ".temp 85" in leak and "v_high=2.8 v_below=0.49 pass_nmos_width=5e-06" in leak
    energy = characterise.deck_text(by_name["energy_tt"], tmp_path / "cell.spice", "/pdk", kit,
                                    meters=["n.xdut.x1.nsg13_hv_pmos"], chip=SG13G2)
    assert "set meter_current = ids" in energy and "v_pass=1" in energy


def test_sky130_deck_header_is_kept(tmp_path):
    kit, runs = characterise.load_setup()
    text = characterise.deck_text(runs[0], tmp_path / "cell.spice", "/pdk", kit)
    assert ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" in text
    assert "cm_stop=3.5 " in text and "pass_nmos_width=5 " in text


def test_sky130_level_shifter_runs_at_every_corner(tmp_path):
    chip = characterise.KITS["sky130"]
    kit, runs = characterise.load_setup(chip.kit_file, chip.limits_file, chip.shift_deck)
    shift = [run for run in runs if run.deck == "shift.sp"]
    assert [run.name for run in shift] == ["shift_tt", "shift_ss_hot", "shift_ff_cold",
                                           "shift_sf_cold"]
    corner = shift[-1].corner
    assert (corner.process, corner.vdd_hv, corner.vdd_lv, corner.temp) == ("sf", 5.5, 1.62, -40.0)
    text = characterise.deck_text(shift[-1], tmp_path / "cell.spice", "/pdk", kit)
    switch = kit["switch"]
    assert (f"shift_nmos_width={switch['shift_nmos_width_um']:g} "
            f"shift_nmos_length={switch['length_um']:g}") in text


def test_sg13g2_switched_nodes_name_psp_devices():
    netlist = (CASES / "sg13g2_cell.spice")
    ports, devices = characterise.check_netlist(netlist, SG13G2)
    nodes = characterise.switched_nodes(ports, devices, SG13G2)
    assert list(nodes) == ["gn", "q"]
    assert nodes["gn"] == (["n.xdut.x1.nsg13_hv_pmos"], ["n.xdut.x2.nsg13_hv_nmos"])


def test_sg13g2_cell_read_with_sky130_marks_has_no_devices():
    with pytest.raises(Error, match="holds no MOS devices"):
        characterise.check_netlist(CASES / "sg13g2_cell.spice")


def psp_cards():
    return characterise.parse_cards((CASES / "psp_cards_tt.txt").read_text())


def test_psp_hand_estimate_from_the_card():
    card = characterise.require_card(psp_cards(), "nmos", characterise.PSP_NMOS_CARD, "test")
    hand = characterise.ron_hand_psp(card, {"nmos": 2, "pmos": 6}, 27.0)
    assert hand["square"] == pytest.approx(61.5, abs=0.2)
    assert hand["mobility"] == pytest.approx(1.407, abs=0.005)
    assert hand["series"] == pytest.approx(49.7, abs=0.2)
    low, high = characterise.RON_BAND
    assert low <= 141.3 / hand["hand"] <= high
    assert not low <= 2 * 141.3 / hand["hand"] <= high
    assert not low <= 0.5 * 141.3 / hand["hand"] <= high


@pytest.mark.parametrize("name, token", [("lp_rs", None), ("uo", "abc"), ("vgt", "nan")])
def test_psp_card_missing_or_garbled_fails(name, token):
    cards = psp_cards()
    if token is None:
        del cards["nmos"][name]
    else:
        cards["nmos"][name] = token
    with pytest.raises(Error, match=name):
        characterise.require_card(cards, "nmos", characterise.PSP_NMOS_CARD, "test")


def test_psp_gate_terms_use_the_lone_finger_width():
    cards = psp_cards()
    pmos = characterise.require_card(cards, "pmos", characterise.PSP_PMOS_CARD, "test")
    cox, overlap = characterise.gate_terms(pmos, SG13G2, 5e-6)
    assert cox == pytest.approx(3.9 * 8.854e-12 / 6.945e-9)
    assert overlap == pytest.approx(2 * 8.68088e-16 / 5e-6)


# level shifter

VDD_HV = 3.6
GOOD_SHIFT = {"delay_gn_rise": 0.8e-9, "delay_gp_fall": 1.6e-9, "delay_gn_fall": 2.2e-9,
              "delay_gp_rise": 1.5e-9, "gn_closed": VDD_HV, "gp_closed": 0.0, "q_closed": VDD_HV,
              "qb_closed": 0.0, "gn_open": 0.0, "gp_open": VDD_HV, "q_open": 0.0,
              "qb_open": VDD_HV}


def test_switching_level_shifter_passes():
    assert characterise.shift_problems(GOOD_SHIFT, VDD_HV, "shift_sf_cold") == []


@pytest.mark.parametrize("name", characterise.SHIFT_LEVELS)
@pytest.mark.parametrize("miss, fails", [(0.0099, False), (0.0101, True)])
def test_output_short_of_its_rail_fails(name, miss, fails):
    values = dict(GOOD_SHIFT)
    values[name] += -miss if values[name] > 0 else miss
    problems = characterise.shift_problems(values, VDD_HV, "shift_sf_cold")
    assert bool(problems) == fails
    if fails:
        assert name in problems[0] and "not at its rail" in problems[0]


@pytest.mark.parametrize("name", characterise.SHIFT_DELAYS)
@pytest.mark.parametrize("delay, fails", [(19.9e-9, False), (20.1e-9, True), (0.0, True),
                                          (-1e-9, True)])
def test_delay_past_the_limit_fails(name, delay, fails):
    values = dict(GOOD_SHIFT, **{name: delay})
    problems = characterise.shift_problems(values, VDD_HV, "shift_sf_cold")
    assert bool(problems) == fails


def test_missing_or_garbled_shift_figure_fails():
    text = "\n".join(f"{name} = {value!r}" for name, value in GOOD_SHIFT.items()
                      if name != "gp_open")
    figures, garbled = characterise.parse_figures(text)
    names = characterise.SHIFT_DELAYS + characterise.SHIFT_LEVELS
    with pytest.raises(Error, match="gp_open is missing"):
        characterise.require(figures, garbled, names, "shift_sf_cold")
    figures, garbled = characterise.parse_figures(text + "\ngp_open = failed\n")
    with pytest.raises(Error, match="gp_open is not a number"):
        characterise.require(figures, garbled, names, "shift_sf_cold")


@pytest.mark.parametrize("values", [{"ss_hot": 2.9e-9, "sf_cold": 2.2e-9},
                                    {"sf_cold": 2.2e-9, "ss_hot": 2.9e-9}])
def test_largest_delay_in_either_order(values):
    assert characterise.largest(values) == ("ss_hot", 2.9e-9)


# SG13G2 on the extracted netlist: R_on at 0 V against the PSP hand estimate, and the level
# shifter at tt, where its slowest stage meets its hand estimate, and at sf_cold, its worst corner

def test_sg13g2_extracted_ron_and_level_shifter(tmp_path):
    assert EXTRACTED_SG13G2.is_file(), (
        f"{EXTRACTED_SG13G2} is missing: run signoff extract signoff/bigflip_sg13g2_n4.toml "
        "bf_switch --to build/extracted/sg13g2")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    lines = []
    summary = characterise.characterise(EXTRACTED_SG13G2, tmp_path,
                                        only=["ron_tt", "shift_tt", "shift_sf_cold"], jobs=1,
                                        cm_stop=0.0, report=lines.append, chip="sg13g2")
    rows = summary["runs"]["ron_tt"]["rows"]
    assert len(rows) == 1 and rows[0][0] == 0.0
    hand = summary["ron_hand"]
    low, high = characterise.RON_BAND
    assert low <= hand["simulated"] / hand["hand"] <= high
    assert 60 < hand["simulated"] < 300
    shift = summary["runs"]["shift_sf_cold"]["shift"]
    assert max(shift[name] for name in characterise.SHIFT_DELAYS) <= characterise.DELAY_LIMIT
    low, high = characterise.SHIFT_BAND
    assert low <= summary["shift_hand"]["ratio"] <= high


# SKY130 level shifter at sf_cold on the extracted netlist, where the pull-downs are weakest
# against the pull-ups

def test_sky130_extracted_level_shifter_at_sf_cold(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make all, then signoff extract"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    lines = []
    summary = characterise.characterise(EXTRACTED, tmp_path, only=["shift_sf_cold"], jobs=1,
                                        report=lines.append)
    run = summary["runs"]["shift_sf_cold"]
    assert max(run["shift"][name] for name in characterise.SHIFT_DELAYS) <= characterise.DELAY_LIMIT
    assert run["shift_margin"] > 1.0


# SG13G2 leakage against the lone pass fingers

def test_lone_fingers_sum_over_both_device_types():
    values = {"i_nmos_finger": 15e-12, "i_pmos_finger": -0.3e-12}
    estimate = characterise.lone_estimate(values, {"nmos": 2, "pmos": 6}, "leak_tt_hot")
    assert estimate == pytest.approx(28.2e-12)


@pytest.mark.parametrize("nmos", [0.0, -1e-12])
def test_lone_fingers_without_leakage_fail(nmos):
    with pytest.raises(Error, match="nothing to compare"):
        characterise.lone_estimate({"i_nmos_finger": nmos, "i_pmos_finger": 0.0},
                                   {"nmos": 2, "pmos": 6}, "leak_tt_hot")


@pytest.mark.parametrize("ratio, fails", [(0.749, True), (0.751, False), (1.329, False),
                                          (1.331, True)])
def test_leakage_ratio_just_past_the_band(ratio, fails):
    if fails:
        with pytest.raises(Error, match="outside"):
            characterise.check_band("leak", ratio, characterise.LONE_BAND)
    else:
        characterise.check_band("leak", ratio, characterise.LONE_BAND)


def test_missing_lone_finger_figure_fails():
    figures, garbled = characterise.parse_figures("i_nmos_finger = 1.5e-11\n")
    with pytest.raises(Error, match="i_pmos_finger is missing"):
        characterise.require(figures, garbled, characterise.LONE_FIGURES, "leak_tt_hot")


# slowest level-shifter stage against its hand estimate

NMOS_TERMS = (4.65e-3, 3e-10)
PMOS_TERMS = (4.97e-3, 3.5e-10)


def test_node_capacitance_sums_wiring_and_driven_gates():
    text = (CASES / "sg13g2_cell.spice").read_text()
    terms = {"nmos": NMOS_TERMS, "pmos": PMOS_TERMS}
    wiring, gates = characterise.node_capacitance(text, "q", terms, SG13G2)
    assert wiring == pytest.approx(3e-15 + 1e-15)
    # X1 (pmos 4u) and X2 (nmos 2u) have their gates on q
    expected = (PMOS_TERMS[0] * 4e-6 * 0.45e-6 + PMOS_TERMS[1] * 4e-6
                + NMOS_TERMS[0] * 2e-6 * 0.45e-6 + NMOS_TERMS[1] * 2e-6)
    assert gates == pytest.approx(expected)


def test_node_capacitance_counts_multipliers():
    text = (CASES / "sg13g2_cell.spice").read_text()
    terms = {"nmos": NMOS_TERMS, "pmos": PMOS_TERMS}
    _wiring, gates = characterise.node_capacitance(text, "gn", terms, SG13G2)
    assert gates == pytest.approx(2 * (NMOS_TERMS[0] * 5e-6 * 0.45e-6 + NMOS_TERMS[1] * 5e-6))


def test_node_capacitance_reads_plain_sizes_in_the_kit_unit():
    terms = {"nmos": (1e-3, 0.0), "pmos": (1e-3, 0.0)}
    _wiring, gates = characterise.node_capacitance(SMALL_CELL, "q", terms,
                                                   characterise.KITS["sky130"], unit=1e-6)
    assert gates == pytest.approx(1e-3 * (4e-6 + 2e-6) * 0.5e-6)


@pytest.mark.parametrize("line", ["Cw9 q VSS 1.5x", "X9 VSS q gn VSS sg13_hv_nmos l=0.45u"])
def test_garbled_node_element_fails(line):
    text = (CASES / "sg13g2_cell.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(Error):
        characterise.node_capacitance(text, "q", {"nmos": NMOS_TERMS, "pmos": PMOS_TERMS}, SG13G2)


def test_node_capacitance_without_the_cell_fails():
    with pytest.raises(Error, match="no subcircuit bf_switch"):
        characterise.node_capacitance("* empty\n", "q", {}, SG13G2)


@pytest.mark.parametrize("current", [0.0, -4e-5])
def test_stage_hand_needs_a_pull_up_current(current):
    with pytest.raises(Error, match="pull-up"):
        characterise.stage_hand(28e-15, 3.3, current)


def test_stage_hand_arithmetic():
    assert characterise.stage_hand(28e-15, 3.3, 46.2e-6) == pytest.approx(1.0e-9, rel=0.001)


@pytest.mark.parametrize("token, value", [("4u", 4e-6), ("0.45u", 0.45e-6), ("1.5e-14", 1.5e-14),
                                          ("2meg", 2e6), ("3m", 3e-3), ("5", 5.0)])
def test_spice_numbers(token, value):
    assert characterise.spice_number(token) == pytest.approx(value)
