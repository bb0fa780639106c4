# ==============================================================================
# test_derive.py    closed forms against their sympy derivations
# ==============================================================================

import math
import random

import pytest
import sympy as sp

from lewtau import analysis
from lewtau.analysis import derive as d

SEED = 20
POINTS = 5


def points(count=POINTS, seed=SEED):
    """Random rational element values of the usual magnitudes, the same every run."""
    generator = random.Random(seed)

    def value(scale):
        return sp.Rational(generator.randint(100, 9999), 1000) * scale

    for _ in range(count):
        yield {
            d.Rs: value(sp.Integer(10) ** generator.randint(3, 5)),
            d.RL: value(sp.Integer(10) ** generator.randint(3, 5)),
            d.gm: value(sp.Rational(1, 10 ** generator.randint(4, 6))),
            d.Cgs: value(sp.Rational(1, 10 ** 15)),
            d.Cgd: value(sp.Rational(1, 10 ** 16)),
            d.Cdg: value(sp.Rational(1, 10 ** 15)),
            d.CL: value(sp.Rational(1, 10 ** 14)),
            d.ro: value(sp.Integer(10) ** 5),
            d.Ctail: value(sp.Rational(1, 10 ** 14)),
            d.RD: value(sp.Integer(10) ** 4),
        }


def number(expression, point):
    return complex(sp.N(expression.subs(point), 30))


def arguments(point):
    return dict(rs=float(point[d.Rs]), c_gs=float(point[d.Cgs]), c_gd=float(point[d.Cgd]),
                gm=float(point[d.gm]), rl=float(point[d.RL]), c_load=float(point[d.CL]))


# ------------------------------------------------------------------------------
# Open-circuit time constants
# ------------------------------------------------------------------------------

def test_open_circuit_resistances():
    assert sp.simplify(d.open_circuit_resistance("g", d.GROUND) - d.Rs) == 0
    assert sp.simplify(d.open_circuit_resistance("g", "d") - (d.Rs + d.RL + d.gm * d.Rs * d.RL)) == 0
    assert sp.simplify(d.open_circuit_resistance("d", d.GROUND) - d.RL) == 0


def test_b1_of_exact_response_is_the_oct_sum():
    # Lecture 17: Frequency Response of Amplifiers, "Calculating OCTs": b1 is exact
    assert sp.simplify(d.cs_coefficients()["b1"] - d.oct_sum()) == 0


def test_code_oct_terms_equal_derived():
    derived = d.oct_terms()
    for point in points():
        code = analysis.cs_oct_terms(**arguments(point))
        for name, expression in derived.items():
            assert code[name] == pytest.approx(number(expression, point).real, rel=1e-12, abs=0), name


def test_ring_gate_drain_term_equals_derived_with_rs_at_rl():
    derived = d.oct_terms()["gate_drain"].subs(d.Rs, d.RL)
    for point in points():
        code = analysis.oct_terms(float(point[d.RL]), float(point[d.gm]), 1e-13, float(point[d.Cgd]))
        assert code["gate_drain"] == pytest.approx(number(derived, point).real, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Miller's theorem
# ------------------------------------------------------------------------------

def test_miller_gain_and_capacitance():
    assert sp.simplify(d.miller_gain() + d.gm * d.RL) == 0
    assert sp.simplify(d.miller_capacitance() - (d.Cgs + d.Cgd * (1 + d.gm * d.RL))) == 0


def test_code_miller_equals_derived():
    derived = d.miller_capacitance()
    for point in points():
        code = analysis.miller_capacitance(float(point[d.Cgs]), float(point[d.Cgd]), float(point[d.gm]),
                                           float(point[d.RL]))
        assert code == pytest.approx(number(derived, point).real, rel=1e-12, abs=0)
        assert analysis.miller_factor(float(point[d.gm]), float(point[d.RL])) == pytest.approx(
            number(1 - d.miller_gain(), point).real, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Exact response
# ------------------------------------------------------------------------------

def test_reciprocal_response_is_the_lecture_form_with_no_load():
    # Lecture 17: Frequency Response of Amplifiers, "High-Frequency Response of CS Amplifier"
    derived = d.cs_transfer(transcapacitance=False).subs(d.CL, 0)
    lecture = -d.gm * d.RL * (1 - d.s / (d.gm / d.Cgd)) / (
        1 + d.s * (d.Rs * d.Cgs + d.Rs * d.Cgd * (1 + d.gm * d.RL) + d.Cgd * d.RL)
        + d.s ** 2 * d.Cgs * d.Cgd * d.Rs * d.RL)
    assert sp.simplify(derived - lecture) == 0


def test_zero_is_gm_over_cdg():
    assert sp.simplify(d.cs_coefficients()["zero"] - d.gm / d.Cdg) == 0
    assert sp.simplify(d.cs_coefficients(transcapacitance=False)["zero"] - d.gm / d.Cgd) == 0


@pytest.mark.parametrize("transcapacitance", [False, True])
def test_code_response_equals_derived(transcapacitance):
    derived = d.cs_coefficients(transcapacitance)
    for point in points():
        c_dg = float(point[d.Cdg]) if transcapacitance else None
        code = analysis.cs_response(**arguments(point), c_dg=c_dg)
        for name in ("a0", "b1", "b2", "zero"):
            assert getattr(code, name) == pytest.approx(number(derived[name], point).real, rel=1e-12, abs=0), name


def test_code_poles_are_roots_of_derived_denominator():
    _, denominator = sp.fraction(d.cs_transfer())
    for point in points():
        code = analysis.cs_response(**arguments(point), c_dg=float(point[d.Cdg]))
        scale = abs(number(denominator.subs(d.s, 0), point))
        for pole in code.poles():
            value = number(denominator, point | {d.s: sp.nsimplify(pole.real) + sp.I * sp.nsimplify(pole.imag)})
            assert abs(value) < 1e-9 * scale


def test_code_bandwidth_equals_derived_root():
    derived = d.bandwidth_squared()
    for point in points():
        code = analysis.cs_response(**arguments(point), c_dg=float(point[d.Cdg]))
        values = {d.b1: sp.nsimplify(code.b1), d.b2: sp.nsimplify(code.b2), d.zero: sp.nsimplify(code.zero)}
        expected = math.sqrt(number(derived, values).real) / (2 * math.pi)
        assert code.bandwidth() == pytest.approx(expected, rel=1e-9, abs=0)


def test_code_bandwidth_is_where_derived_gain_falls_3db():
    transfer = d.cs_transfer()
    for point in points():
        code = analysis.cs_response(**arguments(point), c_dg=float(point[d.Cdg]))
        low = abs(number(transfer, point | {d.s: 0}))
        edge = abs(number(transfer, point | {d.s: sp.I * 2 * sp.pi * sp.nsimplify(code.bandwidth())}))
        assert edge / low == pytest.approx(1 / math.sqrt(2), rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Common-mode half circuit
# ------------------------------------------------------------------------------

def test_tail_zero_is_one_over_ro_ctail():
    # Lecture 17: Frequency Response of Amplifiers, "High-Frequency CMRR"
    assert sp.simplify(d.tail_zero() + 1 / (d.ro * d.Ctail)) == 0


def test_code_tail_equals_derived():
    transfer = d.tail_transfer()
    ratio = d.cmrr()
    for point in points():
        gm, ro, c_tail, rd = (float(point[key]) for key in (d.gm, d.ro, d.Ctail, d.RD))
        assert analysis.tail_zero(ro, c_tail) == pytest.approx(number(d.tail_zero(), point).real, rel=1e-12, abs=0)
        for frequency in (1e6, 1e8, 1e10):
            s = {d.s: sp.I * 2 * sp.pi * sp.Integer(int(frequency))}
            expected = number(transfer, point | s)
            code = analysis.common_mode_gain(gm, rd, ro, c_tail, frequency)
            assert abs(code - expected) <= 1e-12 * abs(expected)
            assert analysis.cmrr(gm, ro, c_tail, frequency) == pytest.approx(
                abs(number(ratio, point | s)), rel=1e-12, abs=0)
