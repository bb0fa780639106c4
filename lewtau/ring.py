# ==============================================================================
# ring.py    ring predictor for two to six stages
# ==============================================================================

import argparse
import cmath
import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad, solve_ivp
from scipy.optimize import brentq

from lewtau import LewtauError, analysis
from lewtau.schematic.ring_core import RING_STAGES, ring_stages

STAGES = tuple(RING_STAGES)

OSCILLATES      = "oscillates"
DOES_NOT        = "does not oscillate"

# Phase solver sweep, in decades of the ring stage pole
SWEEP_DECADES   = (-3.0, 4.0)
SWEEP_POINTS    = 2801

# Large-signal model of the pair
MODEL_STAGES    = (3, 4, 5, 6)
MODEL_PERIODS   = 12
MODEL_CHUNKS    = 80
MODEL_SETTLE    = 1e-7


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def _one_pole_ring(stages):
    stages = ring_stages(stages)
    if stages < 3:
        raise LewtauError(f"a ring of {stages} one-pole stages has no finite oscillation frequency")
    return stages


def frequency_ratio(stages):
    """w / wp of N one-pole stages at the oscillation, tan(pi / N)."""
    return math.tan(math.pi / _one_pole_ring(stages))


def gain_threshold(stages):
    """Least gm RL' for N one-pole stages to oscillate, 1 / cos(pi / N)."""
    return 1.0 / math.cos(math.pi / _one_pole_ring(stages))


def small_signal_frequency(tau, stages):
    """Oscillation frequency in Hz of N identical one-pole stages of time constant tau."""
    if not isinstance(tau, (int, float)) or isinstance(tau, bool) or not tau > 0 or math.isinf(tau):
        raise LewtauError(f"tau must be a positive number, not {tau!r}")
    return frequency_ratio(stages) / (2 * math.pi * tau)


def margin(gain, stages):
    """Gain margin m = gm RL' cos(pi / N), zero for two stages."""
    stages = ring_stages(stages)
    return 0.0 if stages == 2 else gain * math.cos(math.pi / stages)


# ------------------------------------------------------------------------------
# Ring node
# ------------------------------------------------------------------------------

def _value(name, value, allow_zero=True):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise LewtauError(f"{name} of the ring stage must be a finite {'non-negative' if allow_zero else 'positive'} "
                          f"number, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class RingStage:
    """Half circuit of one ring node at the balanced operating point.

    The node carries R_L (res_high_po from the node to the junction, then
    res_xhigh_po to VDD), ro, C_N with the next gate counted once, the
    junction capacitance C_J, the driving device and two bridges Cgd: one to
    its own gate and one to the drain of the next stage's device.
    """
    gm: float
    gds: float
    r_load: float
    r_xhigh: float
    c_node: float
    c_gd: float
    c_dg: float
    c_junction: float

    def __post_init__(self):
        for name in ("gm", "r_load", "c_node"):
            _value(name, getattr(self, name), allow_zero=False)
        for name in ("gds", "r_xhigh", "c_gd", "c_dg", "c_junction"):
            _value(name, getattr(self, name))
        if self.r_xhigh >= self.r_load:
            raise LewtauError(f"r_xhigh {self.r_xhigh:.4g} Ohm is not a part of r_load {self.r_load:.4g} Ohm")

    @classmethod
    def from_stage(cls, stage):
        """From the sizing Stage of one half circuit."""
        if stage.c_dg is None:
            raise LewtauError("the stage has no Cdg, so the zero of the ring node is unknown")
        return cls(gm=stage.gm, gds=stage.gds, r_load=stage.r_load, r_xhigh=stage.r_xhigh,
                   c_node=stage.c_node, c_gd=stage.c_gd, c_dg=stage.c_dg, c_junction=stage.c_res_mid)

    @property
    def rl(self):
        return analysis.load_resistance(self.r_load, self.gds)

    @property
    def gain(self):
        return self.gm * self.rl

    def tau(self, stages):
        """Per-node time constant RL' (C_N + 2 cos(pi / 2N) Cgd)."""
        return analysis.ring_tau(self.rl, self.c_node, self.c_gd, ring_stages(stages))

    def load_admittance(self, s):
        """ro and the series load with its junction capacitor, seen from the node."""
        junction = self.r_xhigh / (1 + s * self.r_xhigh * self.c_junction)
        return self.gds + 1 / (self.r_load - self.r_xhigh + junction)

    def response(self, s):
        """Stage ratio h = u_k / u_(k-1) of the ring mode at s.

        h solves s Cgd h^2 + Y h - (gm - s Cdg) = 0 with Y = Y_L + s (C_N + 2 Cgd),
        taking the root that tends to (gm - s Cdg) / Y as Cgd vanishes.
        """
        y = self.load_admittance(s) + s * (self.c_node + 2 * self.c_gd)
        drive = self.gm - s * self.c_dg
        bridge = s * self.c_gd
        if bridge == 0:
            return drive / y
        root = cmath.sqrt(y * y + 4 * bridge * drive)
        if (root * y.conjugate()).real < 0:
            root = -root
        return 2 * drive / (y + root)


# ------------------------------------------------------------------------------
# Phase solver
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PhaseSolution:
    omega: float
    loop_gain: float


def phase_solution(stage, stages):
    """w with N arg h(jw) = -pi and the loop gain |h|^N there, or None without a crossing."""
    stages = ring_stages(stages)
    pole = 1 / stage.tau(stages)
    target = -math.pi / stages
    omegas = pole * np.logspace(*SWEEP_DECADES, SWEEP_POINTS)
    phases = np.unwrap([cmath.phase(stage.response(1j * omega)) for omega in omegas])
    if not phases[0] > target:
        raise LewtauError(f"the stage is past {target:.3f} rad already at {omegas[0]:.3e} rad/s")

    past = np.nonzero(phases <= target)[0]
    if past.size == 0:
        return None
    index = past[0]
    # The phase is unwrapped up to the crossing, which lies above -pi / 2.
    if abs(phases[index] - cmath.phase(stage.response(1j * omegas[index]))) > 1e-9:
        raise LewtauError("the stage phase wraps before the crossing")
    omega = brentq(lambda x: cmath.phase(stage.response(1j * x)) - target, omegas[index - 1], omegas[index],
                   xtol=1e-12 * omegas[index], rtol=1e-13)
    return PhaseSolution(omega, abs(stage.response(1j * omega)) ** stages)


# ------------------------------------------------------------------------------
# Large-signal factor
# ------------------------------------------------------------------------------
# Model: each pair steers its tail as tanh of its input into the node RC, so a
# node obeys tau du_k/dt = -u_k + tanh(A u_(k-1)) in units of the limit, with
# u_0 = -u_N. The first-harmonic describing function of tanh is a real gain, so
# it sets the amplitude only and leaves w at wp tan(pi / N). The rise in w comes
# from the clipped waveform, so the periodic solution is integrated in time.

def describing_amplitude(stages, gain):
    """Node amplitude from the first harmonic of tanh, where the loop gain is 1."""
    attenuation = math.cos(math.pi / stages)

    def first_harmonic(amplitude):
        value, _ = quad(lambda theta: math.tanh(gain * amplitude * math.sin(theta)) * math.sin(theta), 0, math.pi)
        return 2 * value / math.pi

    return brentq(lambda a: first_harmonic(a) * attenuation - a, 1e-6, 2.0)


@functools.lru_cache(maxsize=256)
def tanh_ring(stages, gain):
    """w tau / tan(pi / N) of the tanh ring at small-signal gain A = gain."""
    stages = _one_pole_ring(stages)
    gain = _value("gain", gain, allow_zero=False)
    if margin(gain, stages) <= 1:
        raise LewtauError(f"the tanh ring does not oscillate at gm RL' {gain:.4g} with {stages} stages")
    period = 2 * math.pi / math.tan(math.pi / stages)

    def slope(_, u):
        previous = np.empty_like(u)
        previous[1:] = u[:-1]
        previous[0] = -u[-1]
        return np.tanh(gain * previous) - u

    def crossing(_, u):
        return u[0]

    crossing.direction = 1

    # start on the rotating wave at the describing-function amplitude
    amplitude = describing_amplitude(stages, gain)
    state = amplitude * np.sin(-np.arange(stages) * math.pi / stages + 0.3)
    start, times, last = 0.0, [], None
    for _ in range(MODEL_CHUNKS):
        solution = solve_ivp(slope, (start, start + MODEL_PERIODS * period), state, method="DOP853",
                             rtol=1e-8, atol=1e-12, events=crossing)
        if solution.status != 0:
            raise LewtauError(f"tanh ring integration failed: {solution.message}")
        times += list(solution.t_events[0])
        start, state = solution.t[-1], solution.y[:, -1]
        if len(times) < MODEL_PERIODS:
            continue
        measured = (times[-1] - times[-MODEL_PERIODS]) / (MODEL_PERIODS - 1)
        if last is not None and abs(measured / last - 1) < MODEL_SETTLE:
            return float(2 * math.pi / measured / math.tan(math.pi / stages))
        last = measured
    raise LewtauError(f"tanh ring of {stages} stages at gain {gain:.4g} did not settle "
                      f"in {MODEL_CHUNKS * MODEL_PERIODS} periods")


@functools.lru_cache(maxsize=64)
def large_signal_factor(gain_margin):
    """F(m), the mean over N = 3 to 6 of the tanh ring's w over wp tan(pi / N) at margin m."""
    gain_margin = _value("gain margin", gain_margin)
    if gain_margin <= 1:
        return 1.0
    ratios = [tanh_ring(stages, gain_margin / math.cos(math.pi / stages)) for stages in MODEL_STAGES]
    return float(sum(ratios) / len(ratios))


def switching_limit(stages):
    """F as the gain grows without bound: hard switching into the node RC.

    Each stage switches when the one before it crosses zero, and its node then
    crosses zero after tau ln(1 / x), where x solves 2 x - x^N = 1 below 1.
    """
    stages = _one_pole_ring(stages)
    x = brentq(lambda value: 2 * value - value ** stages - 1, 0.3, 1 - 1e-9)
    return math.pi / (stages * -math.log(x)) / math.tan(math.pi / stages)


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    """One ring's verdict and declared frequency, fixed before any ring is simulated."""
    stages: int
    gain: float
    margin: float
    tau: float
    verdict: str
    small_signal: float = None
    factor: float = None
    declared: float = None
    phase: float = None
    loop_gain: float = None

    @property
    def oscillates(self):
        return self.verdict == OSCILLATES


def predict(stage, stages):
    """Prediction of a ring of N identical stages from one RingStage."""
    stages = ring_stages(stages)
    tau = stage.tau(stages)
    gain_margin = margin(stage.gain, stages)
    solution = phase_solution(stage, stages)
    common = dict(stages=stages, gain=stage.gain, margin=gain_margin, tau=tau,
                  phase=None if solution is None else solution.omega / (2 * math.pi),
                  loop_gain=None if solution is None else solution.loop_gain)
    small_signal = frequency_ratio(stages) / (2 * math.pi * tau) if stages >= 3 else None

    if solution is None or solution.loop_gain < 1:
        return Prediction(verdict=DOES_NOT, small_signal=small_signal, **common)
    if small_signal is None:
        raise LewtauError(f"the phase solver finds a {stages}-stage ring oscillating, "
                          "which the one-pole closed form cannot predict")
    factor = large_signal_factor(gain_margin)
    return Prediction(verdict=OSCILLATES, small_signal=small_signal, factor=factor,
                      declared=small_signal * factor, **common)


def _mhz(value, digits=1):
    return "-" if value is None else f"{value / 1e6:.{digits}f}"


def prediction_table(predictions):
    lines = [f"{'N':>2}{'gm RL':>8}{'m':>7}  {'verdict':<20}{'small-signal MHz':>17}{'F(m)':>8}"
             f"{'declared MHz':>14}{'phase MHz':>11}{'loop gain':>11}"]
    for row in predictions:
        factor = "-" if row.factor is None else f"{row.factor:.4f}"
        loop = "-" if row.loop_gain is None else f"{row.loop_gain:.3g}"
        lines.append(f"{row.stages:>2}{row.gain:>8.3f}{row.margin:>7.3f}  {row.verdict:<20}"
                     f"{_mhz(row.small_signal):>17}{factor:>8}{_mhz(row.declared):>14}"
                     f"{_mhz(row.phase):>11}{loop:>11}")
    return "\n".join(lines)


def factor_table(margins):
    """F(m) and the tanh ring ratio of every model stage count at each margin."""
    lines = [f"{'m':>6}{'F(m)':>9}" + "".join(f"{f'N = {stages}':>9}" for stages in MODEL_STAGES)]
    for value in margins:
        if value <= 1:
            ratios = ["-"] * len(MODEL_STAGES)
        else:
            ratios = [f"{tanh_ring(stages, value / math.cos(math.pi / stages)):.4f}" for stages in MODEL_STAGES]
        lines.append(f"{value:>6.2f}{large_signal_factor(value):>9.4f}" + "".join(f"{ratio:>9}" for ratio in ratios))
    lines.append(f"{'limit':>6}{'':>9}" + "".join(f"{switching_limit(stages):>9.4f}" for stages in MODEL_STAGES))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau ring factor",
                                     description="Print the large-signal factor F(m) of the tanh ring model.")
    parser.add_argument("margins", nargs="+", type=float,
                        help="gain margins m = gm RL' cos(pi / N) at which F(m) is printed")
    arguments = parser.parse_args(argv)
    print(factor_table(arguments.margins))
    return 0
