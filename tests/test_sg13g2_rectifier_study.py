"""The SG13G2 rectifier study, rerun and checked against its note."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "docs" / "studies" / "sg13g2_rectifier.py"
GDS = REPO / "build" / "cells" / "sg13g2" / "bf_isolation_test.gds"
KIT = tomllib.loads((REPO / "kits" / "sg13g2.toml").read_text())
CANDIDATES = ("isolated", "isolbox", "dpantenna", "schottky")
POINTS = [(temperature, current) for temperature in ("m40", "27", "85") for current in ("100n", "1u")]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=300)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.MULTILINE)}


def one_line_failure(result, *words):
    assert result.returncode != 0, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0], lines[0]


@pytest.fixture(scope="module")
def study():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the study reads the kit's diode models")
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(REPO)} is missing: run make {GDS.relative_to(REPO)}")
    result = run()
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return figures(result.stdout)


# operating point

def test_delivered_current_at_the_bias_flip_maximum(study):
    # 2 f Cp (2 Voc - (V_REC,max + V_D) (1 - eta_F)) = 54 nA x (4 - 2.62 / 3)
    assert study["eta_f_ideal"] == pytest.approx(2 / 3, abs=1e-4)
    assert study["delivered_na"] == pytest.approx(168.8, abs=0.1)
    limits = KIT["limits"]
    assert study["reverse_bias_v"] == pytest.approx(limits["vrec_max_v"] + limits["diode_drop_hot_v"])


def test_test_cell_geometry(study):
    side = KIT["rectifier"]["upper_diode_side_um"]
    assert study["drawn_upper_side_um"] == side
    assert study["drawn_isolated_well_side_um"] == pytest.approx(13.2)
    assert study["drawn_nbulay_side_um"] == pytest.approx(15.2)


# forward drop

def test_every_drop_is_printed(study):
    for name in CANDIDATES:
        for temperature, current in POINTS:
            for kind in ("drop", "hand"):
                assert f"{kind}_{name}_{temperature}_{current}" in study


def test_chosen_diode_drops_behind_the_kit_file(study):
    limits = KIT["limits"]
    assert study["drop_isolated_m40_1u"] <= limits["diode_drop_cold_v"]
    assert study["drop_isolated_m40_100n"] == pytest.approx(0.7248, abs=5e-4)
    assert study["drop_isolated_m40_1u"] == pytest.approx(0.7770, abs=5e-4)
    assert study["drop_isolated_27_1u"] == pytest.approx(0.6479, abs=5e-4)
    assert study["drop_isolated_85_100n"] == pytest.approx(0.4516, abs=5e-4)
    assert study["kit_drop_cold_covers_isolated"] == 1
    assert study["vrec_max_isolated_v"] == limits["vrec_max_v"]


def test_hand_estimate_follows_the_cards(study):
    # the knee current and series resistance put the simulation up to about 10 mV above the
    # plain diode equation at 1 uA; the Schottky's series resistor adds under 2 mV
    for name in ("isolated", "dpantenna", "schottky"):
        for temperature, current in POINTS:
            error = study[f"hand_error_mv_{name}_{temperature}_{current}"]
            assert -1 < error < 11, (name, temperature, current, error)
    # the isolbox cards take the band gap's temperature law as well, which the plain equation leaves out
    for current in ("100n", "1u"):
        assert abs(study[f"hand_error_mv_isolbox_27_{current}"]) < 8
    assert abs(study["hand_error_mv_isolbox_m40_1u"]) > 15


def test_schottky_drops_least(study):
    for temperature, current in POINTS:
        drops = {name: study[f"drop_{name}_{temperature}_{current}"] for name in CANDIDATES}
        assert min(drops, key=drops.get) == "schottky"
        assert drops["isolated"] < drops["dpantenna"]
    assert study["vrec_max_schottky_v"] == 2.4


# reverse current at 85 C

def test_leakage_against_the_delivered_current(study):
    assert study["leak_isolated_na"] == pytest.approx(0.844, abs=0.005)
    assert study["leak_isolated_pct_of_delivered"] < 1
    assert study["isolation_leak_na"] < 0.1
    assert study["leak_schottky_na"] == pytest.approx(100.7, abs=0.5)
    assert study["leak_schottky_pct_of_delivered"] > 50
    for name in ("isolbox", "dpantenna"):
        assert study[f"leak_{name}_na"] < 0.1


# extraction

def test_magic_sizes_the_isolated_diode_by_its_p_well(study):
    assert study["lvs_schematic_upper_area_um2"] == 100
    assert study["lvs_magic_upper_area_um2"] == pytest.approx(study["drawn_isolated_well_um2"], rel=1e-3)
    assert study["lvs_matches_at_well_side"] == 1
    assert study["lvs_magic_upper_side_um"] == pytest.approx(study["drawn_isolated_well_side_um"], abs=0.01)
    assert study["lvs_without_nbulay_shorts_anode"] == 1


# inputs

def test_missing_kit_file_fails(tmp_path):
    one_line_failure(run("--kit", str(tmp_path / "absent.toml")), "no file")


def test_garbled_kit_file_fails(tmp_path):
    garbled = tmp_path / "kit.toml"
    garbled.write_text('name = "sg13g2"\n[limits\n')
    one_line_failure(run("--kit", str(garbled)), "not valid TOML")


def test_kit_file_without_the_hot_drop_fails(tmp_path):
    text = (REPO / "kits" / "sg13g2.toml").read_text()
    cut = tmp_path / "kit.toml"
    cut.write_text(re.sub(r"^diode_drop_hot_v = .*$", "", text, flags=re.MULTILINE))
    one_line_failure(run("--kit", str(cut)), "diode_drop_hot_v")


def test_case_with_a_text_capacitance_fails(tmp_path):
    text = (REPO / "tests" / "cases" / "piezo_180p.toml").read_text()
    garbled = tmp_path / "case.toml"
    garbled.write_text(text.replace("capacitance_pf = 180.0", 'capacitance_pf = "180p"', 1))
    one_line_failure(run("--case", str(garbled)), "capacitance_pf")


def test_missing_layout_fails(tmp_path):
    one_line_failure(run("--gds", str(tmp_path / "absent.gds")), "no layout")


def test_truncated_layout_fails(tmp_path):
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(REPO)} is missing: run make {GDS.relative_to(REPO)}")
    data = GDS.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    one_line_failure(run("--gds", str(cut)), "cannot read")
