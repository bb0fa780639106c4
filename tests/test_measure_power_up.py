# ==============================================================================
# test_measure_power_up.py    power-up figures of ring4 on written waveforms
# ==============================================================================

import numpy as np
import pytest

from lewtau import LewtauError
from lewtau.measure import osc
from waves import truncate, write_transient

VDD = 1.8
US = 1e-6
STOP = 8 * US

# Case layout: VDD ramps over the first 1 us and settles at 1 us; the last
# 3 us over which VBN is measured start at 5 us
RAMP = (np.array([0.0, 1 * US, STOP]), np.array([0.0, VDD, VDD]))
VBN_FINAL = 0.87
VREF_END = VDD - 0.41


# ------------------------------------------------------------------------------
# Written waveforms
# ------------------------------------------------------------------------------

def grid(*signals, step=0.01 * US):
    """One time axis holding every vertex and a plain grid, each signal interpolated onto it."""
    time = np.unique(np.concatenate([np.arange(0, STOP, step), [STOP], *[vertices for vertices, _ in signals]]))
    return time, [np.interp(time, vertices, values) for vertices, values in signals]


def vertices(*points):
    times, values = zip(*points)
    return np.array(times) * US, np.array(values)


def steady_vbn(*bumps):
    """VBN up to its final value by 2 us, with triangular bumps of (start us, height V, 0.4 us wide)."""
    points = [(0.0, 0.0), (1.2, 0.0), (2.0, VBN_FINAL)]
    for start, height in bumps:
        points += [(start, VBN_FINAL), (start + 0.2, VBN_FINAL + height), (start + 0.4, VBN_FINAL)]
    return vertices(*points, (8.0, VBN_FINAL))


def write_case(folder, bgood, vbn=None, supply=RAMP, vref_end=VREF_END):
    vbn = steady_vbn() if vbn is None else vbn
    vref = (np.array([0.0, 1 * US, 2 * US, STOP]), np.array([0.0, VDD, vref_end, vref_end]))
    time, traces = grid(supply, bgood, vbn, vref)
    names = ("v(vdd)", "v(xdut.bgood)", "v(xdut.vbn)", "v(xdut.vref)")
    write_transient(folder / "power_up.raw", time, dict(zip(names, traces)))


def figures(folder, vdd=VDD):
    return dict(osc.power_up_figures(folder, vdd=vdd))


# The hand case: BGOOD follows VDD to 0.7 V early in the ramp and falls back,
# which is before VDD settles. It rises at 2 us with a wobble to 0.6 VDD, so
# it first exceeds 0.9 VDD = 1.62 V on the segment from 1.08 V at 2.015 us
# to 1.8 V at 2.030 us: 2.015 + 0.015 * 0.54 / 0.72 = 2.02625 us. It falls
# through VDD/2 once, at 3.005 us, and rises again at 3.5 us. VBN carries a
# 4 mV bump at 6 us, inside the last 3 us, and a 20 mV bump at 4.5 us, which
# ends before them. The swing at the end is 410 mV.
HAND_BGOOD = vertices((0.0, 0.0), (0.39, 0.7), (0.45, 0.0), (2.0, 0.0), (2.01, 0.8 * VDD), (2.015, 0.6 * VDD),
                      (2.03, VDD), (3.0, VDD), (3.01, 0.0), (3.5, 0.0), (3.51, VDD), (8.0, VDD))
HAND_VBN = steady_vbn((4.5, 0.020), (6.0, 0.004))


# ------------------------------------------------------------------------------
# Figures against a hand calculation
# ------------------------------------------------------------------------------

def test_power_up_figures_by_hand(tmp_path):
    write_case(tmp_path, HAND_BGOOD, HAND_VBN)
    found = figures(tmp_path)
    assert found["bgood_rise_us"] == pytest.approx(2.02625, rel=1e-6, abs=0)
    assert found["bgood_falls"] == 1
    assert found["vbn_wander_mv"] == pytest.approx(4.0, rel=1e-6, abs=0)
    assert found["swing_end_mv"] == pytest.approx(410.0, rel=1e-9, abs=0)


def test_settling_time_of_the_ramp():
    time, (supply,) = grid(RAMP)
    final, settled = osc.supply_settled(time, supply, VDD)
    assert final == pytest.approx(VDD, rel=1e-12, abs=0)
    # The ramp is within 0.1% of 1.8 V from 0.999 us on; the grid point after it is the first settled one
    assert 0.999 * US < settled <= 1.0 * US


def test_relaxing_bias_counts_every_fall(tmp_path):
    points = [(0.0, 0.0), (1.5, 0.0)]
    for index in range(10):
        start = 1.5 + 0.4 * index
        points += [(start + 0.01, VDD), (start + 0.2, VDD), (start + 0.21, 0.0), (start + 0.4, 0.0)]
    write_case(tmp_path, vertices(*points, (8.0, 0.0)))
    found = figures(tmp_path)
    assert found["bgood_falls"] == 10
    assert found["bgood_rise_us"] == pytest.approx(1.5 + 0.01 * 0.9, rel=1e-6, abs=0)


# ------------------------------------------------------------------------------
# Each threshold from both sides
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dip, falls", [(0.499, 1), (0.501, 0)])
def test_dip_on_either_side_of_half_vdd(tmp_path, dip, falls):
    write_case(tmp_path, vertices((0.0, 0.0), (2.0, 0.0), (2.01, VDD), (5.0, VDD), (5.01, dip * VDD),
                                  (5.02, VDD), (8.0, VDD)))
    assert figures(tmp_path)["bgood_falls"] == falls


@pytest.mark.parametrize("peak, rises", [(0.899, False), (0.901, True)])
def test_rise_on_either_side_of_nine_tenths(tmp_path, peak, rises):
    write_case(tmp_path, vertices((0.0, 0.0), (2.0, 0.0), (2.01, peak * VDD), (8.0, peak * VDD)))
    found = figures(tmp_path)
    if rises:
        assert found["bgood_falls"] == 0
    else:
        assert isinstance(found["bgood_rise_us"], LewtauError)
        assert isinstance(found["bgood_falls"], LewtauError)
        assert "never exceeds" in str(found["bgood_falls"])


@pytest.mark.parametrize("start, counted", [(4.55, False), (4.65, True)])
def test_vbn_bump_on_either_side_of_the_window(tmp_path, start, counted):
    # A 0.4 us bump peaks 0.2 us after its start; the window opens at 5 us
    write_case(tmp_path, vertices((0.0, 0.0), (2.0, 0.0), (2.01, VDD), (8.0, VDD)), steady_vbn((start, 0.010)))
    wander = figures(tmp_path)["vbn_wander_mv"]
    if counted:
        assert wander == pytest.approx(10 * (start + 0.4 - 5.0) / 0.2, rel=1e-6, abs=0)
    else:
        assert wander == pytest.approx(0.0, rel=0, abs=1e-9)


@pytest.mark.parametrize("order", ["up first", "down first"])
def test_vbn_wander_in_both_orders(tmp_path, order):
    bumps = [(5.5, 0.006), (6.5, -0.003)] if order == "up first" else [(5.5, -0.003), (6.5, 0.006)]
    write_case(tmp_path, vertices((0.0, 0.0), (2.0, 0.0), (2.01, VDD), (8.0, VDD)), steady_vbn(*bumps))
    assert figures(tmp_path)["vbn_wander_mv"] == pytest.approx(9.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("settles_us, rise_us, falls", [(1.0, 2.009, 0), (0.9, 0.959, 1)])
def test_rise_before_and_after_the_supply_settles(tmp_path, settles_us, rise_us, falls):
    # BGOOD crosses 0.9 VDD at 0.959 us, falls at 1.2 us and rises again at 2 us. With VDD
    # settled at 1 us the first crossing is part of the ramp; settled at 0.9 us, it is the rise.
    bgood = vertices((0.0, 0.0), (0.95, 0.0), (0.96, VDD), (1.2, VDD), (1.21, 0.0), (2.0, 0.0), (2.01, VDD),
                     (8.0, VDD))
    write_case(tmp_path, bgood, supply=vertices((0.0, 0.0), (settles_us, VDD), (8.0, VDD)))
    found = figures(tmp_path)
    assert found["bgood_falls"] == falls
    assert found["bgood_rise_us"] == pytest.approx(rise_us, rel=1e-6, abs=0)


def test_bgood_high_when_vdd_settles(tmp_path):
    write_case(tmp_path, vertices((0.0, 0.0), (0.5, 0.0), (1.0, VDD), (8.0, VDD)))
    found = figures(tmp_path)
    assert found["bgood_falls"] == 0
    assert 0.999 < found["bgood_rise_us"] <= 1.0


# ------------------------------------------------------------------------------
# Supply and run length
# ------------------------------------------------------------------------------

def test_supply_that_does_not_start_from_zero_fails(tmp_path):
    write_case(tmp_path, HAND_BGOOD, supply=vertices((0.0, 0.1 * VDD), (1.0, VDD), (8.0, VDD)))
    with pytest.raises(LewtauError, match="not from 0 V"):
        figures(tmp_path)


def test_run_at_the_wrong_supply_fails(tmp_path):
    write_case(tmp_path, HAND_BGOOD)
    with pytest.raises(LewtauError, match="asks for 1.98"):
        figures(tmp_path, vdd=1.98)


@pytest.mark.parametrize("step, settles_late", [(0.0009, False), (0.0011, True)])
def test_supply_step_on_either_side_of_the_settled_band(step, settles_late):
    supply = vertices((0.0, 0.0), (1.0, VDD * (1 - step)), (4.0, VDD * (1 - step)), (4.001, VDD), (8.0, VDD))
    time, (trace,) = grid(supply)
    _, settled = osc.supply_settled(time, trace)
    assert (settled > 4 * US) == settles_late


def test_run_too_short_for_the_vbn_window_fails():
    time = np.linspace(0, 3.5 * US, 351)
    supply = np.interp(time, *RAMP)
    with pytest.raises(LewtauError, match="under the 3 us"):
        osc.late_wander(time, np.full_like(time, VBN_FINAL), osc.supply_settled(time, supply)[1])


# ------------------------------------------------------------------------------
# Missing and garbled waveforms
# ------------------------------------------------------------------------------

def run_main(capsys, folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", f"{VDD}")
    status = osc.main(["power_up", "--folder", str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_command_prints_every_figure(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, HAND_BGOOD, HAND_VBN)
    status, out, err = run_main(capsys, tmp_path, monkeypatch)
    assert status == 0 and err == ""
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["bgood_rise_us", "bgood_falls", "vbn_wander_mv",
                                                                   "swing_end_mv"]
    assert "bgood_falls = 1\n" in out


def test_bgood_that_never_rises_prints_the_rest(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, vertices((0.0, 0.0), (8.0, 0.0)))
    status, out, err = run_main(capsys, tmp_path, monkeypatch)
    assert status == 0
    assert "bgood_falls" not in out and "vbn_wander_mv" in out
    assert "power_up.bgood_falls is not measured" in err


def test_missing_waveform_fails(tmp_path, capsys, monkeypatch):
    status, out, err = run_main(capsys, tmp_path, monkeypatch)
    assert status == 1 and out == ""
    assert "does not exist" in err


def test_garbled_waveform_fails(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, HAND_BGOOD)
    truncate(tmp_path / "power_up.raw", 4000)
    status, out, err = run_main(capsys, tmp_path, monkeypatch)
    assert status == 1 and out == ""
    assert "garbled" in err


def test_waveform_without_bgood_fails(tmp_path, capsys, monkeypatch):
    time, (supply,) = grid(RAMP)
    write_transient(tmp_path / "power_up.raw", time, {"v(vdd)": supply, "v(xdut.vbn)": supply / 2,
                                                      "v(xdut.vref)": supply})
    status, out, err = run_main(capsys, tmp_path, monkeypatch)
    assert status == 1 and out == ""
    assert "no trace v(xdut.bgood)" in err
