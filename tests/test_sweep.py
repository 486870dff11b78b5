"""The sweep: eta_F and the triboelectric power maximum of the tool against ngspice at N = 1, 2, 4
and 8 at tt, on SKY130 from the leaf schematics and on SG13G2 with its extracted leaf cells."""

import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT / "benches"))
import sweep  # noqa: E402
import teng  # noqa: E402

# the stage count and grid point of the hand comparison
HAND_STAGES = 4
HAND_POINT = 1
# Voc of each kit's N = 4 case, typed from the case files so that a changed case shows here
HAND_VOC = {"sky130": 0.4, "sg13g2": 0.4}


def stage_of(results, kit, stages, kind):
    stage = results[(kit, stages)]
    errors = [error for error in stage.errors if error.startswith(kind)]
    assert not errors, errors
    return stage


@pytest.mark.parametrize("kit", sweep.KITS)
@pytest.mark.parametrize("stages", sweep.STAGES)
def test_piezo_flip_efficiency(sweep_results, kit, stages):
    stage = stage_of(sweep_results, kit, stages, "piezo")
    assert stage.eta is not None, "the piezo run gave no flip efficiency"
    sweep.eta_within(stage.eta["eta_f"], stage.eta["predicted"])


@pytest.mark.parametrize("kit", sweep.KITS)
@pytest.mark.parametrize("stages", sweep.STAGES)
def test_triboelectric_maximum(sweep_results, kit, stages):
    stage = stage_of(sweep_results, kit, stages, "triboelectric")
    assert not [error for error in stage.errors if error.startswith("teng")], stage.errors
    assert stage.maximum is not None, "the grid gave no maximum"
    sweep.maximum_within(stage.maximum["model"], stage.maximum["simulated"])


@pytest.mark.parametrize("kit", sweep.KITS)
def test_power_at_one_vrec_against_equation_3_by_hand(sweep_results, kit):
    """The simulated power, equation 3 with the drop fed with the simulated pair and the bench's
    own drop, and the tool's power at the same V_REC, all at the middle point of N = 4."""
    stage = stage_of(sweep_results, kit, HAND_STAGES, "teng")
    assert stage.maximum is not None, "the grid gave no maximum"
    point = stage.maximum["kept"][HAND_POINT]
    source = teng.load_source(sweep.CASES / f"{sweep.TRIBOELECTRIC_CASES[(kit, HAND_STAGES)]}.toml")

    # f C_T,min V_REC ((eta_P eta_N - 1)(V_REC + V_D) + (eta_N + 1) V_OC), one drop, V_OC = 2 Voc
    f, c_min, v_oc = 150.0, 30e-12, 2 * HAND_VOC[kit]
    assert (source.frequency, source.c_min, source.paper_voc) == pytest.approx((f, c_min, v_oc))
    v, v_d, eta_p, eta_n = point.v_rec, point.v_d, point.eta_p, point.eta_n
    by_hand = f * c_min * v * ((eta_p * eta_n - 1.0) * (v + v_d) + (eta_n + 1.0) * v_oc)
    tool = stage.maximum["curve"][HAND_POINT]["power_nw"] * 1e-9

    print(f"{kit} N = {HAND_STAGES} at {v:.4f} V: simulated {point.p_sshi * 1e9:.4f} nW, equation 3 with the "
          f"simulated pair {eta_p:.4f} / {eta_n:.4f} and V_D {v_d:.4f} V {by_hand * 1e9:.4f} nW, "
          f"tool {tool * 1e9:.4f} nW")
    assert by_hand == pytest.approx(point.p_sshi, rel=0.10)
    assert tool == pytest.approx(by_hand, rel=0.05)
