"""The SKY130 MiM capacitance study, rerun and checked against its note."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "docs" / "studies" / "sky130_mim_capacitance.py"
NETLIST = REPO / "build" / "extracted" / "bf_mim_unit.spice"
HOW_TO_EXTRACT = ("make build/extracted/bf_mim_unit.spice "
                  "(or signoff extract signoff/bigflip_sky130_n4.toml bf_mim_unit)")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the study reads the kit's model cards and Magic technology file")
    return Path(root)


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          timeout=300, env=environment)


def figures(text):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.MULTILINE)}


def one_line_failure(result, *words):
    assert result.returncode != 0, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0], lines[0]


@pytest.fixture(scope="module")
def study():
    pdk_root()
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(REPO)} is missing: run {HOW_TO_EXTRACT}")
    result = run()
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return figures(result.stdout)


# the unit as drawn

def test_unit_geometry(study):
    assert (study["unit_mim_side_um"], study["unit_contact_side_um"]) == (50, 10)
    assert (study["unit_bottom_plate_x_um"], study["unit_bottom_plate_y_um"]) == (53, 51)
    assert (study["unit_strip_gap_um"], study["unit_strip_width_um"]) == (1, 1)
    assert study["capm_metal3_enclosure_um"] == pytest.approx(0.14)


# device capacitance

def test_device_by_hand_and_in_ngspice(study):
    expected = {"low": (1.78, 0.055, 4.4598), "typ": (2.00, 0.15, 5.0300), "high": (2.23, 0.245, 5.6298)}
    assert (study["extracted_device_w_um"], study["extracted_device_l_um"]) == (50, 50)
    for corner, (density, bias, picofarads) in expected.items():
        assert study[f"card_ca_{corner}_ff_um2"] == pytest.approx(density)
        assert study[f"card_dw_{corner}_um"] == pytest.approx(bias)
        assert round(study[f"card_hand_{corner}_pf"], 4) == picofarads
        assert abs(study[f"ngspice_device_over_hand_ppm_{corner}"]) < 1


def test_legacy_card_agrees_with_the_continuous_one(study):
    expected = {"low": (1.778, 0.03, 0.0455), "typ": (2.00, 0.19, 0.0), "high": (2.231, 0.35, -0.0455)}
    assert study["legacy_m3_dw_um"] == pytest.approx(-0.025)
    for corner, (area, perimeter, tolerance) in expected.items():
        assert study[f"legacy_camimc_{corner}_ff_um2"] == pytest.approx(area)
        assert study[f"legacy_cpmimc_{corner}_ff_um"] == pytest.approx(perimeter)
        assert study[f"legacy_tol_m3_{corner}_um"] == pytest.approx(tolerance)
        assert abs(study[f"legacy_over_card_{corner}_pct"]) < 0.12
    assert round(study["card_bias_part_typ_ff"], 1) == 30.0
    assert round(study["legacy_perimeter_part_typ_ff"], 1) == 38.0


def test_sizer_bias_against_the_card(study):
    assert study["single_bias_over_card_low_pct"] == pytest.approx(0.38, abs=0.005)
    assert study["single_bias_over_card_high_pct"] == pytest.approx(-0.378, abs=0.005)
    for corner in ("low", "typ", "high"):
        single = abs(study[f"single_bias_over_card_{corner}_pct"])
        assert abs(study[f"sizer_over_card_{corner}_pct"]) <= single + 0.001


# met4-over-met3 term

def test_extracted_term(study):
    assert round(study["extracted_top_bottom_ff"], 1) == 220.1
    assert round(study["extracted_top_substrate_ff"], 1) == 5.2
    assert round(study["term_per_mim_af_um2"], 2) == 88.04
    assert study["term_share_low_pct"] == pytest.approx(4.935, abs=0.002)
    assert round(study["term_share_typ_pct"], 2) == 4.38
    assert round(study["term_share_high_pct"], 2) == 3.91
    for corner in ("low", "typ", "high"):
        parasitic = study["extracted_top_bottom_ff"] + study["extracted_top_substrate_ff"]
        assert study[f"ngspice_cell_over_device_{corner}_ff"] == pytest.approx(parasitic, abs=0.06)


def test_term_follows_the_met4_area_and_ignores_the_mim(study):
    assert study["magic_overlap_m4_m3_af_um2"] == 84.03
    assert study["fit_area_af_um2"] == pytest.approx(84.03, abs=0.01)
    assert round(study["fit_edge_af_um"], 1) == 67.2
    assert study["fit_worst_residual_af"] < 0.04
    assert study["magic_side_halo_um"] == 8
    assert round(study["scratch_m4_12_ff"], 1) == 15.3
    assert round(study["scratch_m4_30_ff"], 1) == 83.7
    assert round(study["scratch_m4_50_ff"], 1) == 220.1
    assert study["scratch_capm_shield_30_ff"] == 0
    assert study["scratch_capm_shield_50_ff"] == 0
    assert study["magic_plane_order_mimcap"] > study["magic_plane_order_metal4"] > study["magic_plane_order_metal3"]


def test_second_estimate_from_the_stack(study):
    assert study["stack_m3_top_um"] == pytest.approx(3.6311)
    assert study["stack_m4_bottom_um"] == pytest.approx(4.0211)
    assert study["stack_gap_um"] == pytest.approx(0.39)
    assert round(study["plate_oxide_af_um2"], 1) == 88.5
    assert round(study["plate_oxide_unit_ff"]) == 221
    assert round(study["magic_implied_er"], 2) == 3.70


def test_term_split_and_the_figure_we_keep(study):
    assert round(study["term_area_part_ff"], 1) == 210.1
    assert round(study["term_edge_part_ff"], 1) == 7.7
    assert round(study["term_strip_part_ff"], 1) == 2.3
    assert round(study["term_kept_ff"], 1) == 10.0
    assert round(study["term_kept_per_mim_af_um2"], 2) == 4.01
    assert round(study["term_kept_share_typ_pct"], 2) == 0.20
    assert study["term_left_out_af_um2"] == 84.03
    assert round(study["term_left_out_share_typ_pct"], 2) == 4.18


# refusals

def test_refuses_a_missing_extraction(tmp_path):
    pdk_root()
    result = run("--netlist", str(tmp_path / "bf_mim_unit.spice"))
    one_line_failure(result, "make build/extracted/bf_mim_unit.spice", "signoff extract")


def test_refuses_a_garbled_extraction(tmp_path):
    pdk_root()
    netlist = tmp_path / "bf_mim_unit.spice"
    netlist.write_text(".subckt bf_mim_unit TOP BOT\nX0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=50 w=fifty\n"
                       "Cw0 BOT TOP 2.201e-13\n.ends bf_mim_unit\n")
    one_line_failure(run("--netlist", str(netlist)), "w is garbled")
    netlist.write_text(".subckt bf_mim_unit TOP BOT\nCw0 BOT TOP 2.201e-13\n.ends bf_mim_unit\n")
    one_line_failure(run("--netlist", str(netlist)), "sky130_fd_pr__cap_mim_m3_1")


def kit_view(tmp_path, changed):
    """A PDK root of links to the real kit, with the files in changed written in place of theirs."""
    real = pdk_root() / "sky130A"
    root = tmp_path / "pdk"
    continuous = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    for path in (real / "libs.tech" / "combined" / "continuous").iterdir():
        (continuous / path.name).symlink_to(path)
    for name in ("rescap",):
        (root / "sky130A" / "libs.tech" / "combined" / name).symlink_to(real / "libs.tech" / "combined" / name)
    (root / "sky130A" / "libs.tech" / "magic").symlink_to(real / "libs.tech" / "magic")
    (root / "sky130A" / "libs.ref").symlink_to(real / "libs.ref")
    for name, text in changed.items():
        (continuous / name).unlink()
        if text is not None:
            (continuous / name).write_text(text)
    return root


def test_refuses_a_missing_model_card(tmp_path):
    root = kit_view(tmp_path, {"models_capacitors.spice": None})
    one_line_failure(run("--pdk-root", str(root)), "models_capacitors.spice", "missing")


def test_refuses_a_garbled_parameter(tmp_path):
    statistics = " + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n"
    text = (".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16}" + statistics
            + ".param sw_cap_mim_dw = {1.5e-07+corner_factor*wide}" + statistics)
    root = kit_view(tmp_path, {"parameters_cap_high.spice": text})
    one_line_failure(run("--pdk-root", str(root)), "sw_cap_mim_dw")
    root = kit_view(tmp_path / "again", {"parameters_cap_high.spice": text.splitlines()[0] + "\n"})
    one_line_failure(run("--pdk-root", str(root)), "sw_cap_mim_dw")
