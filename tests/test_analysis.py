# ==============================================================================
# test_analysis.py    stage figures against hand calculations
# ==============================================================================

import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from lewtau import LewtauError, analysis

CASES = Path(__file__).parent / "cases"

# Hand point: Rs 100 kOhm, Cgs 10 fF, Cgd 1 fF, gm 1 mS, RL' 10 kOhm, C_L 20 fF
POINT = dict(rs=100e3, c_gs=10e-15, c_gd=1e-15, gm=1e-3, rl=10e3, c_load=20e-15)


def record(**changes):
    values = dict(gm=1e-3, gds=0.0, cgs=8e-15, cgb=2e-15, cgd=1e-15, cdg=1e-15, cdd=21e-15)
    values.update(changes)
    return values


# ------------------------------------------------------------------------------
# Miller and OCT
# ------------------------------------------------------------------------------

def test_miller_capacitance_by_hand():
    # gm RL' = 10, so C_M = 10 + 1 (1 + 10) = 21 fF
    assert analysis.miller_factor(1e-3, 10e3) == pytest.approx(11.0, rel=1e-6, abs=0)
    assert analysis.miller_capacitance(10e-15, 1e-15, 1e-3, 10e3) == pytest.approx(21e-15, rel=1e-9, abs=0)


def test_oct_terms_by_hand():
    # Rs Cgs = 1.00 ns
    # (Rs + RL' + gm Rs RL') Cgd = (100k + 10k + 1M) 1 fF = 1.11 ns
    # RL' C_L = 0.20 ns, sum 2.31 ns
    terms = analysis.cs_oct_terms(**POINT)
    assert terms["gate_source"] == pytest.approx(1.00e-9, rel=1e-9, abs=0)
    assert terms["gate_drain"] == pytest.approx(1.11e-9, rel=1e-9, abs=0)
    assert terms["load"] == pytest.approx(0.20e-9, rel=1e-9, abs=0)
    assert sum(terms.values()) == pytest.approx(2.31e-9, rel=1e-9, abs=0)


def test_ring_form_gate_drain_is_the_cs_form_with_rs_at_rl():
    # (2 RL' + gm RL'^2) Cgd = (20k + 100k) 1 fF = 120 ps
    terms = analysis.oct_terms(10e3, 1e-3, 100e-15, 1e-15)
    assert terms["gate_drain"] == pytest.approx(120e-12, rel=1e-9, abs=0)
    assert terms["node"] == pytest.approx(1e-9, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Exact response
# ------------------------------------------------------------------------------

def test_exact_poles_and_zero_by_hand():
    # b1 = 2.31 ns, b2 = Rs RL' (Cgs Cgd + Cgs C_L + Cgd C_L) = 1e9 x 230e-30 = 0.23e-18 s^2
    # s = (-b1 +/- sqrt(b1^2 - 4 b2)) / 2 b2, sqrt(5.3361e-18 - 0.92e-18) = 2.10145e-9
    # near -0.20855e-9 / 0.46e-18 = -4.5337e8, far -4.41145e-9 / 0.46e-18 = -9.5901e9 rad/s
    # zero gm / Cgd = +1e12 rad/s, in the right half plane
    response = analysis.cs_response(**POINT)
    assert response.a0 == pytest.approx(10.0, rel=1e-6, abs=0)
    assert response.b1 == pytest.approx(2.31e-9, rel=1e-9, abs=0)
    assert response.b2 == pytest.approx(0.23e-18, rel=1e-9, abs=0)
    near, far = response.poles()
    assert near.real == pytest.approx(-4.5337e8, rel=1e-4, abs=0) and near.imag == 0
    assert far.real == pytest.approx(-9.5901e9, rel=1e-4, abs=0) and far.imag == 0
    assert response.zero == pytest.approx(1e12, rel=1e-9, abs=0)
    assert response.dominant_pole == pytest.approx(1 / 2.31e-9, rel=1e-9, abs=0)


def test_bandwidth_by_hand():
    # b2^2 x^2 + (b1^2 - 2 b2 - 2 / z^2) x - 1 = 0 with b1^2 - 2 b2 - 2 / z^2 = 4.8761e-18:
    # x = 2.0463e17, w = 4.5236e8 rad/s, 71.995 MHz, just under the near pole (72.16 MHz)
    response = analysis.cs_response(**POINT)
    assert response.bandwidth() == pytest.approx(71.995e6, rel=1e-4, abs=0)
    assert abs(response.gain(response.bandwidth())) == pytest.approx(10 / math.sqrt(2), rel=1e-9, abs=0)


def test_gain_is_inverting_at_low_frequency():
    response = analysis.cs_response(**POINT)
    assert response.gain(1.0).real == pytest.approx(-10.0, rel=1e-6, abs=0)


def test_single_pole_bandwidth_is_one_over_b1():
    response = analysis.Response(a0=5.0, b1=1e-9, b2=0.0, zero=math.inf)
    assert response.bandwidth() == pytest.approx(1 / (2 * math.pi * 1e-9), rel=1e-12, abs=0)
    assert response.poles()[0] == pytest.approx(-1e9, rel=1e-6, abs=0)


def test_complex_poles_come_as_a_pair():
    # b1^2 = 1e-18 < 4 b2 = 4e-18
    near, far = analysis.Response(a0=1.0, b1=1e-9, b2=1e-18, zero=math.inf).poles()
    assert near == pytest.approx(far.conjugate(), rel=1e-6, abs=0)
    assert abs(near) == pytest.approx(1e9, rel=1e-12, abs=0)


def test_transcapacitance_moves_zero_and_b2_only():
    plain = analysis.cs_response(**POINT)
    skewed = analysis.cs_response(**POINT, c_dg=3e-15)
    assert skewed.b1 == plain.b1
    # (Cgs + Cgd)(C_L + Cgd) - Cgd Cdg = 231 - 3 = 228 fF^2
    assert skewed.b2 == pytest.approx(1e9 * 228e-30, rel=1e-9, abs=0)
    assert skewed.zero == pytest.approx(1e-3 / 3e-15, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Tail zero
# ------------------------------------------------------------------------------

def test_tail_zero_and_cmrr_by_hand():
    # ro C_TAIL = 100k x 50 fF = 5 ns, zero at -2e8 rad/s (31.83 MHz)
    # CMRR = |1 + 2 gm ro + j w ro C| / |1 + j w ro C| with 1 + 2 gm ro = 201
    # at the zero: |201 + j| / |1 + j| = 142.13; at 1 GHz: w ro C = 31.416, 6.4724
    tail = analysis.Tail(gm=1e-3, ro=100e3, c_tail=50e-15)
    assert tail.zero == pytest.approx(-2e8, rel=1e-9, abs=0)
    assert tail.zero_frequency() == pytest.approx(31.831e6, rel=1e-4, abs=0)
    assert tail.cmrr(0.0) == pytest.approx(201.0, rel=1e-9, abs=0)
    assert tail.cmrr(tail.zero_frequency()) == pytest.approx(142.13, rel=1e-4, abs=0)
    assert tail.cmrr(1e9) == pytest.approx(6.4724, rel=1e-4, abs=0)


def test_common_mode_gain_is_inverting():
    gain = analysis.common_mode_gain(1e-3, 10e3, 100e3, 50e-15, 0.0)
    assert gain.real == pytest.approx(-10.0 / 201, rel=1e-9, abs=0)


def test_cmrr_with_a_differential_response():
    # Ad falls by sqrt(2) at its own -3 dB frequency, so CMRR falls by the same against mid-band
    differential = analysis.Response(a0=10.0, b1=1e-9, b2=0.0, zero=math.inf)
    corner = differential.bandwidth()
    ratio = analysis.cmrr(1e-3, 100e3, 50e-15, corner, differential) / analysis.cmrr(1e-3, 100e3, 50e-15, corner)
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=1e-9, abs=0)


def test_tail_from_records():
    tail = analysis.tail(record(gm=2e-4), record(gds=1e-5), 40e-15)
    assert tail.ro == pytest.approx(100e3, rel=1e-6, abs=0)
    assert tail.zero == pytest.approx(-1 / (100e3 * 40e-15), rel=1e-6, abs=0)


@pytest.mark.parametrize("pair, tail_device, c_tail, message", [
    (record(), record(gds=0.0), 40e-15, "gds of tail"),
    ({"gds": 1e-5}, record(gds=1e-5), 40e-15, "has no gm"),
    (record(), record(gds=1e-5), -1e-15, "C_TAIL"),
])
def test_bad_tail_fails(pair, tail_device, c_tail, message):
    with pytest.raises(LewtauError, match=message):
        analysis.tail(pair, tail_device, c_tail)


# ------------------------------------------------------------------------------
# Stage from op records
# ------------------------------------------------------------------------------

def test_stage_from_record_by_hand():
    # Cgs + Cgb = 10 fF, Cdd - Cgd = 20 fF, so the stage is the hand point
    stage = analysis.common_source(record(), 100e3, 10e3)
    assert stage.c_input == pytest.approx(10e-15, rel=1e-6, abs=0)
    assert stage.c_load == pytest.approx(20e-15, rel=1e-6, abs=0)
    assert stage.oct_tau() == pytest.approx(2.31e-9, rel=1e-9, abs=0)
    assert stage.miller_capacitance() == pytest.approx(21e-15, rel=1e-9, abs=0)
    assert stage.response().bandwidth() == pytest.approx(71.995e6, rel=1e-4, abs=0)


def test_stage_reads_attribute_records():
    stage = analysis.common_source(SimpleNamespace(**record()), 100e3, 10e3)
    assert stage.oct_tau() == pytest.approx(2.31e-9, rel=1e-9, abs=0)


def test_named_terms_add_up():
    stage = analysis.common_source(record(), 100e3, 10e3, inputs={"wire": 1e-15}, outputs={"next_gate": 5e-15})
    terms = stage.oct_terms()
    assert terms["wire"] == pytest.approx(100e3 * 1e-15, rel=1e-6, abs=0)
    assert terms["next_gate"] == pytest.approx(10e3 * 5e-15, rel=1e-6, abs=0)
    assert stage.oct_tau() == pytest.approx(2.31e-9 + 0.1e-9 + 0.05e-9, rel=1e-9, abs=0)


def test_dominant_term_in_both_orders():
    # gate_source 100k x 10 fF = 1 ns against gate_drain (100k + 10k + 1M) Cgd
    small_bridge = analysis.common_source(record(cgd=0.5e-15, cdd=20.5e-15), 100e3, 10e3)
    large_bridge = analysis.common_source(record(cgd=2e-15, cdd=22e-15), 100e3, 10e3)
    assert small_bridge.dominant_term() == "gate_source"
    assert large_bridge.dominant_term() == "gate_drain"


def test_proof_stage_record_dominated_by_miller_term():
    case = tomllib.loads((CASES / "cs_stage_tt.toml").read_text())
    stage = analysis.common_source(case["device"], case["r_source"], case["r_load"], case["inputs"], case["outputs"])
    assert stage.dominant_term() == "gate_drain"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"cgd": -1e-15}, "cgd of device must be positive"),
    ({"cgd": None}, "has no cgd"),
    ({"cgs": "5e-15"}, "not a number"),
    ({"cgd": float("nan")}, "not a number"),
    ({"cdd": 0.5e-15}, "Cdd .* under Cgd"),
    ({"cgb": -9e-15}, "negative gate capacitance"),
    ({"gm": 0.0}, "gm must be positive"),
])
def test_garbled_record_fails(changes, message):
    with pytest.raises(LewtauError, match=message):
        analysis.common_source(record(**changes), 100e3, 10e3)


def test_missing_key_fails():
    values = record()
    del values["cdg"]
    with pytest.raises(LewtauError, match="has no cdg"):
        analysis.common_source(values, 100e3, 10e3)


def test_garbled_case_file_fails():
    case = tomllib.loads((CASES / "cs_garbled.toml").read_text())
    with pytest.raises(LewtauError, match="cgd"):
        analysis.common_source(case["device"], case["r_source"], case["r_load"])


@pytest.mark.parametrize("r_source, r_load, inputs, outputs, message", [
    (100e3, 0.0, None, None, "R_L must be positive"),
    (0.0, 10e3, None, None, "Rs must be positive"),
    (100e3, 10e3, {"wire": -1e-15}, None, "input capacitance wire"),
    (100e3, 10e3, None, {"next_gate": None}, "missing"),
    (100e3, 10e3, [1e-15], None, "by name"),
    (100e3, 10e3, None, {"drain": 1e-15}, "must differ"),
])
def test_bad_stage_input_fails(r_source, r_load, inputs, outputs, message):
    with pytest.raises(LewtauError, match=message):
        analysis.common_source(record(), r_source, r_load, inputs, outputs)


@pytest.mark.parametrize("changes, message", [
    ({"rl": 0.0}, "RL' must be positive"),
    ({"c_gd": -1e-15}, "Cgd must be non-negative"),
    ({"c_load": None}, "C_L is missing"),
    ({"rs": math.inf}, "Rs must be finite"),
])
def test_bad_response_input_fails(changes, message):
    with pytest.raises(LewtauError, match=message):
        analysis.cs_response(**{**POINT, **changes})


def test_stage_without_capacitance_fails():
    with pytest.raises(LewtauError, match="no pole"):
        analysis.cs_response(100e3, 0.0, 0.0, 1e-3, 10e3, 0.0)
