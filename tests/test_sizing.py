# ==============================================================================
# test_sizing.py    delay cell sizing and its stage figures
# ==============================================================================

import math
import tomllib
from pathlib import Path

import pytest

from lewtau import LewtauError, analysis
from lewtau.sizing import delay_cell as sizing
from lewtau.sizing import resistors

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def stage():
    record = tomllib.loads((CASES / "stage_tt.toml").read_text())
    return sizing.Stage(**record)


# ------------------------------------------------------------------------------
# Stage pole, hand calculation
# ------------------------------------------------------------------------------

def test_stage_pole_by_hand(stage):
    # RL' = 11420 || (1 / 3.665 uS = 272.9 kOhm) = 10961 Ohm
    assert stage.rl == pytest.approx(10961, rel=1e-3, abs=0)
    # C_N = 125.8 + 6.985 + 0.6376 + 6.950 = 140.37 fF
    assert stage.c_node == pytest.approx(140.37e-15, rel=1e-3, abs=0)
    # RL' C_N = 1.5386 ns; (2 RL' + gm RL'^2) Cgd = (21922 + 32919) 0.9561 fF = 52.43 ps
    # junction: (3654 || (7766 + 272900)) 0.7465 fF = 2.69 ps
    # tau = 1.5937 ns, f = tan(pi/4) / (2 pi tau) = 99.86 MHz
    assert stage.tau() == pytest.approx(1.5937e-9, rel=2e-3, abs=0)
    assert stage.terms["gate_drain"] == pytest.approx(52.43e-12, rel=5e-3, abs=0)
    assert stage.terms["resistor_junction"] == pytest.approx(2.69e-12, rel=1e-2, abs=0)
    assert stage.frequency() == pytest.approx(99.86e6, rel=2e-3, abs=0)
    assert stage.gain == pytest.approx(3.004, rel=2e-3, abs=0)


def test_mim_for_inverts_the_pole(stage):
    mim = stage.mim_for(80e6)
    stage.c_mim = mim
    assert stage.frequency() == pytest.approx(80e6, rel=1e-9, abs=0)


def test_mim_for_refuses_a_frequency_past_the_devices(stage):
    with pytest.raises(LewtauError, match="less node capacitance"):
        stage.mim_for(5e9)


def test_ring_form_counts_cgd_by_the_ring_factor():
    # 2 cos(pi / 8) = 1.8478 at N = 4
    assert analysis.ring_miller_factor(4) == pytest.approx(1.8478, rel=1e-4, abs=0)
    assert analysis.ring_tau(10e3, 100e-15, 1e-15, 4) == pytest.approx(10e3 * 101.8478e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("field, value, message", [
    ("gds", -1e-6, "must be"),
    ("r_load", 0.0, "positive"),
    ("c_gd", float("nan"), "not a number"),
    ("gm", None, "missing"),
])
def test_bad_record_fails(stage, field, value, message):
    setattr(stage, field, value)
    with pytest.raises(LewtauError, match=message):
        stage.frequency()


# ------------------------------------------------------------------------------
# Load split
# ------------------------------------------------------------------------------

LINEAR = {
    "xhigh_body": resistors.Coefficient(-2e-3, 0.0, 27.0),
    "xhigh_head": resistors.Coefficient(0.0, 0.0, 27.0),
    "high_body": resistors.Coefficient(0.5e-3, 0.0, 27.0),
}
NO_HEAD = resistors.LinearFit(0.0, 1000.0)


def test_load_drift_by_hand():
    # share 0.6 at 125 C: ngspice 0.6 * 0.5e-3 * 98 = +2.94 %
    # stated 2.94 % - 0.4 * 2e-3 * 98 = -4.90 %
    assert sizing.load_drift(0.6, 10e3, NO_HEAD, NO_HEAD, LINEAR, "ngspice", 125.0) == pytest.approx(
        0.0294, rel=1e-6, abs=0)
    assert sizing.load_drift(0.6, 10e3, NO_HEAD, NO_HEAD, LINEAR, "stated", 125.0) == pytest.approx(
        -0.0490, rel=1e-6, abs=0)


def test_share_balances_the_two_readings():
    # The hot end is worst for both readings: s b = (1 - s) a - s b, so s = a / (a + 2 b) = 2 / 3.
    share = sizing.choose_share(10e3, NO_HEAD, NO_HEAD, LINEAR)
    assert share == pytest.approx(2 / 3, abs=2e-3)


def test_share_follows_the_larger_coefficient():
    # Swapping which resistor drifts more moves the share the other way.
    strong = dict(LINEAR, high_body=resistors.Coefficient(2e-3, 0.0, 27.0))
    assert sizing.choose_share(10e3, NO_HEAD, NO_HEAD, strong) < sizing.choose_share(10e3, NO_HEAD, NO_HEAD, LINEAR)


def test_fit_line_and_errors():
    fit = resistors.fit_line((4.0, 16.0), (9000.0, 33000.0))
    assert (fit.head, fit.per_um) == (1000.0, 2000.0)
    assert fit.length(5000.0) == 2.0
    with pytest.raises(LewtauError):
        resistors.fit_line((4.0, 4.0), (9000.0, 33000.0))
    with pytest.raises(LewtauError):
        resistors.fit_line((4.0, 16.0), (33000.0, 9000.0))


def test_stated_coefficients_of_the_kit():
    coefficients = resistors.stated_coefficients()
    # res_xhigh_po: tc1 = -1.47e-3 - 5e-7 rs at rs = 2000 Ohm/sq
    assert coefficients["xhigh_body"].tc1 == pytest.approx(-2.47e-3, rel=1e-6, abs=0)
    assert coefficients["high_body"].tc1 == pytest.approx(0.514e-3, rel=1e-6, abs=0)


def test_stated_coefficients_nokit():
    with pytest.raises(LewtauError, match="nokit"):
        resistors.stated_coefficients("nokit")


@pytest.mark.parametrize("text", ["rs*", "unknown_name + 1", "open(1)"])
def test_evaluate_refuses(text):
    with pytest.raises(LewtauError):
        resistors.evaluate(text, {"rs": 1.0})


# ------------------------------------------------------------------------------
# Headroom limits
# ------------------------------------------------------------------------------

def margins(**changes):
    values = dict(corner="ss_cold_low", tail_current_ua=41.0, tail_margin_v=0.30, pair_margin_v=0.47,
                  switch_drop_mv=16.0, gain=3.1)
    values.update(changes)
    return sizing.Headroom(**values)


def test_headroom_at_the_limits_passes():
    sizing.check_headroom(margins(tail_margin_v=0.150, pair_margin_v=0.0, gain=2.0))


@pytest.mark.parametrize("changes, message", [
    ({"tail_margin_v": 0.149}, "tail margin"),
    ({"pair_margin_v": -0.001}, "saturation"),
    ({"gain": 1.99}, "gm RL'"),
])
def test_headroom_just_past_a_limit_fails(changes, message):
    with pytest.raises(LewtauError, match=message):
        sizing.check_headroom(margins(**changes))


# ------------------------------------------------------------------------------
# Committed design
# ------------------------------------------------------------------------------

def test_committed_design_meets_its_targets():
    design = tomllib.loads(Path("designs/delay_cell.toml").read_text())
    # the small-signal aim that the extracted ring's calibration gives
    assert design["prediction"]["freq_mhz"] == pytest.approx(design["extracted"]["aim_mhz"], rel=5e-3, abs=0)
    assert design["extracted"]["aim_mhz"] * design["extracted"]["ratio"] == pytest.approx(100.0, rel=1e-5, abs=0)
    assert design["headroom"]["ss_cold_low"]["gain"] >= sizing.GAIN_MINIMUM
    assert design["prediction"]["switch_drop_mv"] <= 30
    assert 0.5 <= design["prediction"]["share_high"] <= 0.8
    assert max(abs(value) for value in design["load_drift"].values()) < 12
    assert math.isclose(design["tail"]["current_ua"], 35.0)


def test_capacitances_by_hand(tmp_path):
    # MiM: 2 fF/um2 over (w + 0.15) (l + 0.15) um2, the kit's nominal ca and dw.
    # Resistor end: half of 0.106 fF/um2 over weff (l + 2.08), weff = 0.689 um for res_high_po.
    design = {
        "pair": {"finger_w": 2.0, "l": 0.3, "fingers": 2},
        "tail": {"w": 4.0, "l": 1.0},
        "switch": {"w": 2.0, "l": 0.15},
        "load": {"xhigh_w": 0.69, "xhigh_l": 2.0, "high_w": 0.69, "high_l": 10.0},
        "cap": {"w": 8.0, "l": 6.0},
    }
    caps = sizing.capacitances(design, sizing.kit.corner("tt"), tmp_path)
    assert caps["c_mim"] == pytest.approx(2e-15 * 8.15 * 6.15, rel=1e-3, abs=0)
    assert caps["c_high_out"] == pytest.approx(0.5 * 0.106e-15 * 0.689 * 12.08, rel=1e-2, abs=0)
