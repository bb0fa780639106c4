# ==============================================================================
# test_measure_osc.py    ring output measurements on written waveforms
# ==============================================================================

import numpy as np
import pytest

from lewtau import LewtauError
from lewtau.measure import osc
from waves import truncate, write_transient

VDD = 1.8
RAMP = 0.1e-9
NS = 1e-9

# EN ramps over 2 ns, so that its 10% and 50% points lie 0.8 ns apart
EN_START, EN_END = 4e-9, 6e-9
EN_HALF = 5e-9


# ------------------------------------------------------------------------------
# Written waveforms
# ------------------------------------------------------------------------------

def logic(crossings, high=VDD, ramp=RAMP):
    """Vertices of a signal that starts low and crosses high / 2 at each given time."""
    times, values, level = [0.0], [0.0], 0.0
    for crossing in crossings:
        times += [crossing - ramp / 2, crossing + ramp / 2]
        values += [level, high - level]
        level = high - level
    return np.array(times), np.array(values)


def sampled(stop, *signals, step=0.37e-9):
    """One time axis holding every vertex and a plain grid, each signal interpolated onto it."""
    time = np.unique(np.concatenate([np.arange(0, stop, step), [stop], *[vertices for vertices, _ in signals]]))
    time = time[time <= stop]
    return time, [np.interp(time, vertices, values) for vertices, values in signals]


def enable():
    return np.array([0.0, EN_START, EN_END]), np.array([0.0, 0.0, VDD])


def ring(rising, falling):
    return logic(sorted([*rising, *falling]))


def steady_ring(first=7e-9, period=10e-9, high=3e-9, count=10):
    rising = [first + index * period for index in range(count)]
    return rising, [edge + high for edge in rising]


def written(folder, time, traces):
    return write_transient(folder / "osc.raw", time, traces)


# The hand case: the first rising edge at 7 ns is followed by a 1 ns runt, so
# the falling period from 8 ns to 20 ns is 20% long. Every period from the
# rising edge at 17 ns on is 10 ns, with 3 ns high.
HAND_RISING = [7e-9 + index * 10e-9 for index in range(10)]
HAND_FALLING = [8e-9] + [edge + 3e-9 for edge in HAND_RISING[1:9]]
HAND_STOP = 99e-9
HAND_START_NS = 17 - 5


def hand_case(folder=None, current=None, vref=None):
    time, (en, out) = sampled(HAND_STOP, enable(), ring(HAND_RISING, HAND_FALLING))
    if folder is None:
        return time, en, out
    current = -(100e-6 + 1e-6 * time / NS) if current is None else current
    vref = np.full_like(time, VDD - 0.4) if vref is None else vref
    written(folder, time, {"v(vdd)": np.full_like(time, VDD), "v(en)": en, "v(out)": out, "i(vdd)": current,
                           "v(xdut.vref)": vref})
    return time, en, out


# ------------------------------------------------------------------------------
# Edges, start time and duty against a hand calculation
# ------------------------------------------------------------------------------

def test_edges_by_linear_interpolation():
    time = np.array([0, 1, 2, 3, 4]) * NS
    signal = np.array([0.0, 0.0, 1.2, 1.8, 0.0])
    rising, falling = osc.edges(time, signal, 0.9)
    assert rising == pytest.approx([1.75 * NS], rel=1e-12, abs=0)
    assert falling == pytest.approx([3.5 * NS], rel=1e-12, abs=0)


def test_start_time_and_duty_by_hand_from_a_written_file(tmp_path):
    hand_case(tmp_path)
    figures = dict(osc.osc_figures(tmp_path))

    # From EN at VDD/2 (5 ns, not its 10% point at 4.2 ns) to the rising edge at
    # 17 ns. Rising edges alone would give 2 ns and falling edges alone 15 ns.
    assert figures["t_start_ns"] == pytest.approx(HAND_START_NS, rel=1e-9, abs=0)

    # 3 ns high in each 10 ns period; the low time would give 70%
    assert figures["duty_pct"] == pytest.approx(30.0, rel=1e-9, abs=0)
    assert figures["freq_mhz"] == pytest.approx(100.0, rel=1e-9, abs=0)

    # The current rises 1 uA/ns from 100 uA, and the window is 47 ns to 97 ns
    assert figures["idd_ua"] == pytest.approx(100 + 72, rel=1e-9, abs=0)

    # Standby span from 0 to EN's 10% point at 4.2 ns
    assert figures["bias_ua"] == pytest.approx(100 + 2.1, rel=1e-9, abs=0)
    assert figures["swing_mv"] == pytest.approx(400.0, rel=1e-9, abs=0)


def test_start_time_on_the_arrays():
    time, en, out = hand_case()
    assert osc.start_time(time, en, out, VDD) == pytest.approx(HAND_START_NS * NS, rel=1e-9, abs=0)
    assert osc.enable_time(time, en, VDD) == pytest.approx(EN_HALF, rel=1e-12, abs=0)


def test_settled_ring_starts_at_its_first_edge():
    rising, falling = steady_ring()
    time, (en, out) = sampled(HAND_STOP, enable(), ring(rising, falling))
    assert osc.start_time(time, en, out, VDD) == pytest.approx(2 * NS, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# The 10% bound
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("off", [0.099, 0.101])
def test_first_period_on_either_side_of_the_bound(off):
    # The first edge pair moves, so that both first periods are off by the fraction
    rising, falling = steady_ring()
    rising[0] = rising[1] - 10e-9 * (1 + off)
    falling[0] = rising[0] + 3e-9
    time, (en, out) = sampled(HAND_STOP, enable(), ring(rising, falling))
    settling = rising[0] if off < osc.SETTLED else rising[1]
    assert osc.start_time(time, en, out, VDD) == pytest.approx(settling - EN_HALF, rel=1e-9, abs=0)


def window_period(off, period=10e-9):
    """The last of five periods that lies the fraction off from their mean, the other four being period."""
    return 4 * period * (1 + off) / (4 - off)


@pytest.mark.parametrize("off", [0.099, 0.101])
def test_last_period_on_either_side_of_the_bound(off):
    rising, falling = steady_ring()
    rising[-1] = rising[-2] + window_period(off)
    falling[-1] = rising[-1] + 3e-9
    time, (en, out) = sampled(rising[-1] + 5e-9, enable(), ring(rising, falling))
    lengths = np.diff(rising[-6:])
    assert abs(lengths[-1] / lengths.mean() - 1) == pytest.approx(off, rel=1e-6, abs=0)
    if off < osc.SETTLED:
        assert osc.steady_period(time, out, VDD) == pytest.approx(lengths.mean(), rel=1e-9, abs=0)
    else:
        with pytest.raises(LewtauError, match="not steady"):
            osc.steady_period(time, out, VDD)


@pytest.mark.parametrize("gap, stops", [(0.99, False), (1.01, True)])
def test_output_that_stops_before_the_end(gap, stops):
    rising, falling = steady_ring()
    stop = falling[-1] + gap * 10e-9
    time, (en, out) = sampled(stop, enable(), ring(rising, falling))
    if stops:
        with pytest.raises(LewtauError, match="stops"):
            osc.frequency(time, out, VDD)
    else:
        assert osc.frequency(time, out, VDD) == pytest.approx(1e8, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Rings that never settle
# ------------------------------------------------------------------------------

def test_ring_that_alternates_never_settles():
    rising = list(np.cumsum([7e-9] + [8e-9, 12e-9] * 5))
    falling = [edge + 3e-9 for edge in rising]
    time, (en, out) = sampled(rising[-1] + 5e-9, enable(), ring(rising, falling))
    with pytest.raises(LewtauError, match="not steady"):
        osc.start_time(time, en, out, VDD)


def test_ring_that_settles_too_late_is_undecided():
    # The rising periods are steady, but the high time changes until 3 periods
    # before the end, so fewer than five periods follow the settling edge.
    rising, falling = steady_ring(count=10)
    for index in range(6):
        falling[index] = rising[index] + (1 + index % 2 * 5) * 1e-9
    time, (en, out) = sampled(rising[-1] + 5e-9, enable(), ring(rising, falling))
    osc.frequency(time, out, VDD)
    with pytest.raises(LewtauError, match="never settles"):
        osc.start_time(time, en, out, VDD)


def test_no_oscillation_fails():
    time, (en, out) = sampled(HAND_STOP, enable(), logic([7e-9, 12e-9, 20e-9]))
    with pytest.raises(LewtauError, match="no oscillation"):
        osc.start_time(time, en, out, VDD)
    with pytest.raises(LewtauError, match="no oscillation"):
        osc.duty(time, out, VDD)


def test_output_before_enable_fails():
    rising, falling = steady_ring(first=2e-9)
    time, (en, out) = sampled(HAND_STOP, enable(), ring(rising, falling))
    with pytest.raises(LewtauError, match="before EN"):
        osc.start_time(time, en, out, VDD)


def test_enable_that_never_rises_fails():
    rising, falling = steady_ring()
    time, (out,) = sampled(HAND_STOP, ring(rising, falling))
    with pytest.raises(LewtauError, match="EN never rises"):
        osc.start_time(time, np.zeros_like(time), out, VDD)
    with pytest.raises(LewtauError, match="standby"):
        osc.standby_mean(time, np.ones_like(time), np.full_like(time, VDD), VDD)


def test_runt_inside_a_measured_period_fails_the_duty():
    rising, falling = steady_ring()
    crossings = sorted([*rising, *falling, 82e-9, 82.5e-9])
    time, (out,) = sampled(HAND_STOP, logic(crossings))
    with pytest.raises(LewtauError):
        osc.duty(time, out, VDD)


# ------------------------------------------------------------------------------
# The last periods, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("early, late", [(8e-9, 10e-9), (10e-9, 8e-9)])
def test_frequency_and_duty_come_from_the_last_periods(early, late):
    rising = list(np.cumsum([7e-9] + [early] * 5 + [late] * 6))
    falling = [edge + 0.4 * (late if index >= 5 else early) for index, edge in enumerate(rising)]
    time, (en, out) = sampled(rising[-1] + late / 2, enable(), ring(rising, falling))
    assert osc.frequency(time, out, VDD) == pytest.approx(1 / late, rel=1e-9, abs=0)
    assert osc.duty(time, out, VDD) == pytest.approx(0.4, rel=1e-9, abs=0)
    current = np.where(time < rising[-6] - late / 2, 1.0, 2.0)
    assert osc.mean_over_periods(time, current, out, VDD) == pytest.approx(2.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_period_of_the_window_in_either_order(order):
    # One period 15% long, first or last in the window
    lengths = [11.5e-9, 10e-9, 10e-9, 10e-9, 10e-9][::order]
    rising = list(np.cumsum([7e-9] + [10e-9] * 4 + lengths))
    falling = [edge + 3e-9 for edge in rising]
    time, (en, out) = sampled(rising[-1] + 5e-9, enable(), ring(rising, falling))
    with pytest.raises(LewtauError, match="not steady"):
        osc.frequency(time, out, VDD)


# ------------------------------------------------------------------------------
# Drift and supply sensitivity
# ------------------------------------------------------------------------------

def test_drift_by_hand():
    assert osc.drift_pct(104e6, 111e6) == pytest.approx(100 * (104 / 111 - 1), rel=1e-12, abs=0)
    assert osc.drift_pct(111e6, 104e6) == pytest.approx(100 * (111 / 104 - 1), rel=1e-12, abs=0)
    with pytest.raises(LewtauError):
        osc.drift_pct(0.0, 104e6)


def test_supply_slopes_by_hand():
    low, high = osc.supply_slopes([99e6, 100e6, 100.5e6])
    assert low == pytest.approx(100 * 1e6 / (100e6 * 0.18), rel=1e-9, abs=0)
    assert high == pytest.approx(100 * 0.5e6 / (100e6 * 0.18), rel=1e-9, abs=0)


@pytest.mark.parametrize("frequencies, expected", [
    ([99e6, 100e6, 100.5e6], 100 / 18),
    ([99.5e6, 100e6, 101e6], 100 / 18),
    ([101e6, 100e6, 99.5e6], -100 / 18),
    ([100.5e6, 100e6, 101e6], 100 / 18),
    ([99e6, 100e6, 99.5e6], 100 / 18),
    ([100.5e6, 100e6, 99e6], -100 / 18),
])
def test_kvdd_picks_the_larger_slope_with_its_sign(frequencies, expected):
    assert osc.kvdd(frequencies) == pytest.approx(expected, rel=1e-9, abs=0)


def test_supply_slopes_refuse_bad_input():
    with pytest.raises(LewtauError):
        osc.supply_slopes([100e6, 100e6])
    with pytest.raises(LewtauError):
        osc.supply_slopes([100e6, -1.0, 100e6])
    with pytest.raises(LewtauError):
        osc.supply_slopes([100e6, 100e6, 100e6], supplies=(1.98, 1.80, 1.62))


# ------------------------------------------------------------------------------
# Bench files
# ------------------------------------------------------------------------------

def write_run(path, vdd, period):
    rising, falling = steady_ring(first=3e-9, period=period, high=period / 2, count=12)
    en = (np.array([0.0, 0.9e-9, 1.1e-9]), np.array([0.0, 0.0, vdd]))
    time, (en, out) = sampled(rising[-1] + period / 3, en, logic(sorted([*rising, *falling]), high=vdd))
    write_transient(path, time, {"v(vdd)": np.full_like(time, vdd), "v(en)": en, "v(out)": out,
                                 "i(vdd)": np.full_like(time, -2e-4), "v(xdut.vref)": np.full_like(time, vdd - 0.4)})


def analysis_log(folder, temperatures):
    lines = [f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000" for value in temperatures]
    (folder / "run.log").write_text("\n".join(["Circuit: * run", *lines, ""]))


def test_drift_figures_from_written_files(tmp_path):
    write_run(tmp_path / "drift_run.raw", 1.62, 9e-9)
    write_run(tmp_path / "drift_27.raw", 1.62, 10e-9)
    analysis_log(tmp_path, [125, 27])
    figures = dict(osc.drift_figures(tmp_path, vdd=1.62, temp=125.0))
    assert figures["f_run_mhz"] == pytest.approx(1e3 / 9, rel=1e-9, abs=0)
    assert figures["drift_pct"] == pytest.approx(100 * (10 / 9 - 1), rel=1e-9, abs=0)


@pytest.mark.parametrize("temperatures", [[125, 125, 27, 27], [125, 125, 125, 27], [-40, 27, 27]])
def test_drift_with_operating_points_before_each_transient(tmp_path, temperatures):
    write_run(tmp_path / "drift_run.raw", 1.62, 9e-9)
    write_run(tmp_path / "drift_27.raw", 1.62, 10e-9)
    analysis_log(tmp_path, temperatures)
    figures = dict(osc.drift_figures(tmp_path, vdd=1.62, temp=float(temperatures[0])))
    assert figures["drift_pct"] == pytest.approx(100 * (10 / 9 - 1), rel=1e-9, abs=0)


@pytest.mark.parametrize("temperatures", [[125, 125], [125], [27, 27, 27], [], [125, 27, 125, 27], [27, 125],
                                          [-40, 27]])
def test_drift_that_never_ran_at_27_c_fails(tmp_path, temperatures):
    write_run(tmp_path / "drift_run.raw", 1.62, 9e-9)
    write_run(tmp_path / "drift_27.raw", 1.62, 10e-9)
    analysis_log(tmp_path, temperatures)
    figures = dict(osc.drift_figures(tmp_path, vdd=1.62, temp=125.0))
    assert isinstance(figures["drift_pct"], LewtauError)


def test_drift_without_its_log_fails(tmp_path):
    write_run(tmp_path / "drift_run.raw", 1.62, 9e-9)
    write_run(tmp_path / "drift_27.raw", 1.62, 10e-9)
    with pytest.raises(LewtauError, match="does not exist"):
        osc.drift_figures(tmp_path)


def test_supply_figures_from_written_files(tmp_path):
    for supply, period in zip(osc.SUPPLIES, (10.1e-9, 10e-9, 9.95e-9)):
        write_run(tmp_path / f"supply_{round(supply * 100)}.raw", supply, period)
    figures = dict(osc.supply_figures(tmp_path))
    frequencies = [1 / 10.1e-9, 1 / 10e-9, 1 / 9.95e-9]
    assert figures["f_180_mhz"] == pytest.approx(100.0, rel=1e-9, abs=0)
    assert figures["kvdd_pct_per_v"] == pytest.approx(osc.kvdd(frequencies), rel=1e-9, abs=0)
    assert figures["kvdd_pct_per_v"] == pytest.approx(figures["kvdd_low_pct_per_v"], rel=1e-12, abs=0)


def test_supply_run_at_the_wrong_supply_fails(tmp_path):
    for supply in osc.SUPPLIES:
        write_run(tmp_path / f"supply_{round(supply * 100)}.raw", 1.80, 10e-9)
    figures = dict(osc.supply_figures(tmp_path))
    assert isinstance(figures["f_162_mhz"], LewtauError)
    assert "asks for 1.62" in str(figures["f_162_mhz"])
    assert isinstance(figures["kvdd_pct_per_v"], LewtauError)


def test_osc_run_at_the_wrong_supply_fails(tmp_path):
    hand_case(tmp_path)
    with pytest.raises(LewtauError, match="asks for 1.62"):
        osc.osc_figures(tmp_path, vdd=1.62)


@pytest.mark.parametrize("error, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_supply_just_past_its_match(error, fails):
    trace = np.full(10, 1.62 + error)
    if fails:
        with pytest.raises(LewtauError, match="asks for"):
            osc.supply_level(trace, 1.62)
    else:
        assert osc.supply_level(trace, 1.62) == pytest.approx(1.62 + error, rel=1e-12, abs=0)


def test_supply_that_moves_fails():
    with pytest.raises(LewtauError, match="moves"):
        osc.supply_level(np.linspace(1.8, 1.79, 10))


def test_current_taken_back_is_printed_with_its_sign(tmp_path):
    # The res_xhigh_po spurious state: the supply takes 5 mA back and the ring never runs
    time, (en, out) = sampled(HAND_STOP, enable(), logic([20e-9]))
    written(tmp_path, time, {"v(vdd)": np.full_like(time, VDD), "v(en)": en, "v(out)": out,
                             "i(vdd)": np.full_like(time, 5e-3), "v(xdut.vref)": np.full_like(time, VDD - 0.41)})
    figures = dict(osc.osc_figures(tmp_path))
    assert figures["bias_ua"] == pytest.approx(-5000.0, rel=1e-9, abs=0)
    assert figures["swing_mv"] == pytest.approx(410.0, rel=1e-9, abs=0)
    for name in ("t_start_ns", "freq_mhz", "duty_pct", "idd_ua"):
        assert isinstance(figures[name], LewtauError)


# ------------------------------------------------------------------------------
# Missing and garbled waveforms
# ------------------------------------------------------------------------------

def run_main(capsys, folder, bench="osc"):
    status = osc.main([bench, "--folder", str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_command_prints_every_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    hand_case(tmp_path)
    status, out, err = run_main(capsys, tmp_path)
    assert status == 0 and err == ""
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["swing_mv", "bias_ua", "t_start_ns", "freq_mhz", "duty_pct", "idd_ua"]
    assert "t_start_ns = 12\n" in out


def test_missing_waveform_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    status, out, err = run_main(capsys, tmp_path)
    assert status == 1 and out == ""
    assert "does not exist" in err


def test_empty_waveform_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (tmp_path / "osc.raw").write_bytes(b"")
    status, out, err = run_main(capsys, tmp_path)
    assert status == 1 and out == ""


def test_garbled_waveform_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    hand_case(tmp_path)
    truncate(tmp_path / "osc.raw", 4000)
    status, out, err = run_main(capsys, tmp_path)
    assert status == 1 and out == ""
    assert "garbled" in err


def test_waveform_without_a_trace_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    time, en, out = hand_case()
    written(tmp_path, time, {"v(vdd)": np.full_like(time, VDD), "v(en)": en, "v(out)": out})
    status, printed, err = run_main(capsys, tmp_path)
    assert status == 1 and printed == ""
    assert "no trace" in err


def test_missing_supply_waveform_fails(tmp_path, capsys):
    write_run(tmp_path / "supply_162.raw", 1.62, 10e-9)
    write_run(tmp_path / "supply_180.raw", 1.80, 10e-9)
    status, out, err = run_main(capsys, tmp_path, "supply")
    assert status == 0 and "kvdd_pct_per_v" not in out
    assert "supply.f_198_mhz is not measured" in err


def test_command_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert osc.main(["osc"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_garbled_supply_variable_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "one point eight")
    hand_case(tmp_path)
    assert osc.main(["osc", "--folder", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_nonuniform_input_fails():
    with pytest.raises(LewtauError, match="does not rise"):
        osc.edges(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)
    with pytest.raises(LewtauError, match="not finite"):
        osc.edges(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0]), 0.5)
    with pytest.raises(LewtauError, match="does not match"):
        osc.edges(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0]), 0.5)
