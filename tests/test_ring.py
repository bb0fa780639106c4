# ==============================================================================
# test_ring.py    ring predictor, its derivations and closed forms
# ==============================================================================

import cmath
import math
import random
import tomllib
from pathlib import Path

import pytest
import sympy as sp

from lewtau import LewtauError, analysis, ring, spice
from lewtau.analysis import derive as d

CASES = Path(__file__).parent / "cases"
SEED = 40
ONE_POLE = (3, 4, 5, 6)


def saved_stage():
    return ring.RingStage(**tomllib.loads((CASES / "ring_stage_tt.toml").read_text()))


def one_pole(gain, tau=1e-9, r_load=10e3):
    """A stage of gain gm RL' and pole 1 / tau with no bridge, zero or junction."""
    return ring.RingStage(gm=gain / r_load, gds=0.0, r_load=r_load, r_xhigh=0.0, c_node=tau / r_load,
                          c_gd=0.0, c_dg=0.0, c_junction=0.0)


def at(expression, stages):
    return float(expression.subs(d.N, stages))


# ------------------------------------------------------------------------------
# Derivation from H(s)^N = -1
# ------------------------------------------------------------------------------

def test_roots_solve_the_loop_condition():
    loop = d.one_pole_stage().subs(d.s, d.ring_root()) ** d.N
    assert sp.simplify(loop + 1) == 0
    for stages in range(2, 7):
        polynomial = sp.Poly(sp.expand(((1 + d.s / d.wp) ** stages + d.A ** stages).subs({d.A: 3, d.wp: 1})), d.s)
        roots = [complex(root) for root in polynomial.nroots(n=30)]
        derived = [complex(d.ring_root(branch).subs({d.N: stages, d.A: 3, d.wp: 1})) for branch in range(stages)]
        for root in derived:
            assert min(abs(root - other) for other in roots) < 1e-12


def test_threshold_and_frequency_are_derived():
    gain, frequency = d.ring_threshold()
    assert sp.simplify(gain - 1 / sp.cos(sp.pi / d.N)) == 0
    assert sp.simplify(frequency - d.wp * sp.tan(sp.pi / d.N)) == 0
    assert sp.simplify(d.ring_phase_frequency() - d.wp * sp.tan(sp.pi / d.N)) == 0


def test_first_branch_grows_first_and_rises_with_gain():
    # Re s = wp (A cos(pi / N) - 1) rises with A for N >= 3, so the ring
    # oscillates for every gm RL' at or above 1 / cos(pi / N).
    assert sp.simplify(d.ring_growth() - d.wp * (d.A * sp.cos(sp.pi / d.N) - 1)) == 0
    for stages in ONE_POLE:
        assert at(sp.diff(d.ring_growth(), d.A).subs(d.wp, 1), stages) > 0
        first = d.ring_growth().subs({d.N: stages, d.A: 2, d.wp: 1})
        for branch in range(1, stages):
            assert float(d.ring_growth(branch).subs({d.N: stages, d.A: 2, d.wp: 1})) <= float(first) + 1e-12


def test_loop_magnitude_at_the_phase_root_is_the_margin():
    for stages in ONE_POLE:
        assert float(d.ring_loop_magnitude().subs({d.N: stages, d.A: 2})) == pytest.approx(
            ring.margin(2.0, stages), rel=1e-12, abs=0)


@pytest.mark.parametrize("stages", ONE_POLE)
def test_code_closed_forms_equal_derived(stages):
    gain, frequency = d.ring_threshold()
    assert ring.frequency_ratio(stages) == pytest.approx(at(frequency / d.wp, stages), rel=1e-12, abs=0)
    assert ring.gain_threshold(stages) == pytest.approx(at(gain, stages), rel=1e-12, abs=0)
    # 1 ns stage: f = tan(pi / N) / (2 pi 1 ns), 275.7 MHz at N = 3 and 91.89 MHz at N = 6
    assert ring.small_signal_frequency(1e-9, stages) == pytest.approx(
        {3: 275.66e6, 4: 159.15e6, 5: 115.63e6, 6: 91.888e6}[stages], rel=1e-4, abs=0)


# ------------------------------------------------------------------------------
# Ring node
# ------------------------------------------------------------------------------

def test_bridge_factor_is_the_ring_miller_factor():
    for stages in range(2, 7):
        assert at(d.ring_bridge_factor(), stages) == pytest.approx(analysis.ring_miller_factor(stages),
                                                                   rel=1e-12, abs=0)


def test_both_bridges_load_the_node_by_the_factor_squared():
    # Own bridge and next stage's bridge together: 2 (1 + cos(pi / N)) Cgd
    for stages in range(2, 7):
        value = complex(d.ring_bridge_admittance().subs({d.N: stages, d.Cgd: 1}))
        assert value.imag == pytest.approx(0, abs=1e-12)
        assert value.real == pytest.approx(analysis.ring_miller_factor(stages) ** 2, rel=1e-12, abs=0)


def test_code_ring_mode_solves_the_derived_polynomial():
    polynomial = d.ring_mode_polynomial()
    generator = random.Random(SEED)
    for _ in range(5):
        stage = ring.RingStage(gm=generator.uniform(1e-4, 1e-3), gds=generator.uniform(0, 1e-5),
                               r_load=generator.uniform(5e3, 20e3), r_xhigh=generator.uniform(1e3, 4e3),
                               c_node=generator.uniform(50e-15, 200e-15), c_gd=generator.uniform(0.5e-15, 2e-15),
                               c_dg=generator.uniform(1e-15, 4e-15), c_junction=generator.uniform(0.1e-15, 2e-15))
        values = {d.gm: stage.gm, d.gds: stage.gds, d.Rh: stage.r_load - stage.r_xhigh, d.Rx: stage.r_xhigh,
                  d.Cn: stage.c_node, d.Cgd: stage.c_gd, d.Cdg: stage.c_dg, d.Cj: stage.c_junction}
        for omega in (1e8, 1e9, 1e10):
            h = stage.response(1j * omega)
            coefficients = [complex(c.subs(values | {d.s: 1j * omega})) for c in polynomial.all_coeffs()]
            residual = coefficients[0] * h ** 2 + coefficients[1] * h + coefficients[2]
            assert abs(residual) < 1e-9 * abs(coefficients[2])
            # the root taken is the one that runs into gm RL' at DC, not the far one
            assert abs(h) < 2 * stage.gain


def test_ring_mode_of_a_bare_stage_is_the_one_pole_response():
    stage = one_pole(3.0)
    for omega in (1e7, 1e9, 1e11):
        assert stage.response(1j * omega) == pytest.approx(3.0 / (1 + 1j * omega * 1e-9), rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Closed form against the phase root
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stages", ONE_POLE)
def test_closed_form_against_phase_root(stages):
    stage = one_pole(3.0)
    solution = ring.phase_solution(stage, stages)
    closed = ring.frequency_ratio(stages) / stage.tau(stages)
    error = closed / solution.omega - 1
    assert abs(error) <= 0.01, f"closed form wp tan(pi/N) misses the phase root by {error:+.2%} at N = {stages}"
    assert cmath.phase(stage.response(1j * solution.omega)) == pytest.approx(-math.pi / stages, abs=1e-9)


def test_phase_root_with_both_bridges_by_hand():
    # gm = Cgd = Cdg, no junction: at threshold h = exp(-j pi / 4), so
    # w (C_N + 2 (1 + cos(pi/4)) Cgd) = G tan(pi/4), and the loop gain is 1.
    # C = 100 fF + 3.4142 x 1 fF = 103.414 fF, w = 1 / (10 kOhm x 103.414 fF) = 9.6699e8 rad/s
    gain = math.sqrt(2)
    stage = ring.RingStage(gm=gain / 10e3, gds=0.0, r_load=10e3, r_xhigh=0.0, c_node=100e-15,
                           c_gd=1e-15, c_dg=1e-15, c_junction=0.0)
    solution = ring.phase_solution(stage, 4)
    assert solution.omega == pytest.approx(9.6699e8, rel=1e-4, abs=0)
    assert solution.loop_gain == pytest.approx(1.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("stages", [3, 6])
@pytest.mark.parametrize("order", [(-1, 1), (1, -1)])
def test_verdict_just_past_the_gain_condition(stages, order):
    threshold = ring.gain_threshold(stages)
    for side in order:
        prediction = ring.predict(one_pole(threshold * (1 + side * 1e-3)), stages)
        assert prediction.verdict == (ring.OSCILLATES if side > 0 else ring.DOES_NOT)
        assert (prediction.declared is not None) == (side > 0)


def test_two_stages_never_reach_the_phase():
    assert ring.phase_solution(one_pole(10.0), 2) is None
    assert ring.predict(one_pole(10.0), 2).verdict == ring.DOES_NOT


# ------------------------------------------------------------------------------
# Large-signal factor
# ------------------------------------------------------------------------------

def test_switching_limit_by_hand():
    # N = 4: 2 x - x^4 = 1 leaves x^3 + x^2 + x = 1, x = 0.543689, and
    # w tau = pi / (4 ln(1 / x)) = 1.28885 against tan(pi / 4) = 1
    assert ring.switching_limit(4) == pytest.approx(1.28885, rel=1e-5, abs=0)
    assert ring.tanh_ring(4, 1000.0) == pytest.approx(ring.switching_limit(4), rel=1e-4, abs=0)


def test_describing_amplitude_near_threshold_by_hand():
    # tanh(X sin) has first harmonic X - X^3 / 4 for small X, so a^2 = 4 (m - 1) / (m A^2):
    # m = 1.01, A = 1.42836, a = 0.13933
    assert ring.describing_amplitude(4, 1.01 / math.cos(math.pi / 4)) == pytest.approx(0.13933, rel=0.01, abs=0)


def test_tanh_ring_against_ngspice_in_ideal_elements(tmp_path):
    log = spice.run((CASES / "ring_tanh4.sp").read_text(), tmp_path, "ring_tanh4")
    simulated = spice.records(log)["frequency"]
    model = ring.tanh_ring(4, 2 * math.sqrt(2)) / (2 * math.pi * 1e-9)
    assert model == pytest.approx(simulated, rel=1e-3, abs=0)


def test_factor_is_one_at_threshold_and_rises_with_margin():
    assert ring.large_signal_factor(0.8) == 1.0
    assert ring.large_signal_factor(1.0) == 1.0
    rising = [ring.large_signal_factor(value) for value in (1.2, 1.5, 2.0, 3.0)]
    falling = [ring.large_signal_factor(value) for value in (3.0, 2.0, 1.5, 1.2)]
    assert rising == falling[::-1]
    assert 1.0 < rising[0] < rising[1] < rising[2] < rising[3]
    limits = [ring.switching_limit(stages) for stages in ring.MODEL_STAGES]
    assert rising[3] < sum(limits) / len(limits)


def test_factor_depends_on_the_margin_alone():
    three = ring.predict(one_pole(2.0 / math.cos(math.pi / 3)), 3)
    six = ring.predict(one_pole(2.0 / math.cos(math.pi / 6)), 6)
    assert three.margin == pytest.approx(2.0, rel=1e-6, abs=0) and six.margin == pytest.approx(2.0, rel=1e-6, abs=0)
    assert three.factor == six.factor == ring.large_signal_factor(three.margin)


# ------------------------------------------------------------------------------
# Saved stage at tt
# ------------------------------------------------------------------------------

def test_saved_stage_prediction_by_hand():
    # RL' = 11424 || (1 / 3.6645 uS = 272.89 kOhm) = 10965 Ohm, gm RL' = 3.0045
    # N = 4: tau = 10965 (140.35 + 1.8478 x 0.95606) fF = 1.5583 ns,
    # f = tan(pi/4) / (2 pi tau) = 102.13 MHz, m = 3.0045 cos(pi/4) = 2.1245
    stage = saved_stage()
    prediction = ring.predict(stage, 4)
    assert stage.rl == pytest.approx(10965, rel=1e-3, abs=0)
    assert prediction.tau == pytest.approx(1.5583e-9, rel=1e-3, abs=0)
    assert prediction.small_signal == pytest.approx(102.13e6, rel=1e-3, abs=0)
    assert prediction.margin == pytest.approx(2.1245, rel=1e-3, abs=0)
    assert prediction.declared == pytest.approx(prediction.small_signal * ring.large_signal_factor(2.1245),
                                                rel=1e-3, abs=0)
    assert prediction.verdict == ring.OSCILLATES


def test_saved_stage_two_stage_ring_does_not_oscillate():
    prediction = ring.predict(saved_stage(), 2)
    assert prediction.verdict == ring.DOES_NOT
    assert prediction.loop_gain < 0.1 and prediction.phase > 1e9


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stages", [1, 7, 3.5, "3.5", "three", True, None])
def test_bad_stage_count_fails(stages):
    with pytest.raises(LewtauError, match="stage count"):
        ring.predict(one_pole(3.0), stages)


def test_two_stages_have_no_closed_form():
    with pytest.raises(LewtauError, match="no finite oscillation frequency"):
        ring.frequency_ratio(2)


@pytest.mark.parametrize("field, value", [("gm", 0.0), ("c_node", -1e-15), ("c_dg", float("nan")),
                                          ("r_xhigh", 20e3)])
def test_bad_stage_values_fail(field, value):
    values = dict(gm=1e-4, gds=0.0, r_load=10e3, r_xhigh=1e3, c_node=1e-13, c_gd=1e-15, c_dg=1e-15, c_junction=0.0)
    values[field] = value
    with pytest.raises(LewtauError):
        ring.RingStage(**values)
