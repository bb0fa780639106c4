# ==============================================================================
# test_study.py    waveform measurements of the own studies
# ==============================================================================

import math

import numpy as np
import pytest

from lewtau import LewtauError, spice
from lewtau.measure import waveform
from lewtau.study import delay_cell as study
from waves import truncate, write_ac, write_transient

RC_DECK = """* rc low-pass
v1 in 0 pulse(0 1 0 1p 1p 1 2) ac 1
r1 in out 1k
c1 out 0 1n
.control
tran 10n 5u
write rc_tran.raw v(out) i(v1)
ac dec 10 1k 100meg
let h = v(out) / v(in)
write rc_ac.raw h
.endc
.end
"""


@pytest.fixture
def sine():
    time = np.linspace(0, 100e-9, 20001)
    return time, 0.3 * np.sin(2 * np.pi * 100e6 * time + 0.4)


def test_frequency_of_a_sine(sine):
    frequency, (start, end) = waveform.oscillation(*sine)
    assert frequency == pytest.approx(100e6, rel=1e-5, abs=0)
    assert end - start == pytest.approx(50e-9, rel=1e-5, abs=0)


def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    assert waveform.rising_crossings(time, np.array([-1.0, 3.0, 4.0])) == pytest.approx([0.25], rel=1e-6, abs=0)
    assert len(waveform.rising_crossings(time, np.array([1.0, -1.0, -2.0]))) == 0


def test_too_few_periods_is_no_oscillation(sine):
    time, signal = sine
    short = time < 45e-9
    with pytest.raises(LewtauError, match="no oscillation"):
        waveform.oscillation(time[short], signal[short])


def test_flat_signal_is_no_oscillation():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(LewtauError, match="no oscillation"):
        waveform.oscillation(time, np.full_like(time, 1e-3))


def test_window_mean_and_swing(sine):
    time, signal = sine
    _, window = waveform.oscillation(time, signal)
    assert waveform.window_mean(time, 1.5 + signal, window) == pytest.approx(1.5, abs=1e-5)
    assert waveform.window_swing(time, 1.5 + signal, window) == pytest.approx(0.6, rel=1e-4, abs=0)


def test_window_without_points_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(LewtauError, match="fewer than two"):
        waveform.window_mean(time, time, (0.31, 0.35))


def test_read_raw(tmp_path, sine):
    time, signal = sine
    path = write_transient(tmp_path / "waves.raw", time, {"v(p1)": signal, "v(n1)": -signal})
    read_time, (first, second) = waveform.read_raw(path, ["v(P1)", "v(N1)"])
    assert np.array_equal(read_time, time)
    assert np.array_equal(first, signal) and np.array_equal(second, -signal)


def test_read_raw_of_an_ngspice_run(tmp_path):
    spice.run(RC_DECK, tmp_path, "rc")
    time, (output, current) = waveform.read_raw(tmp_path / "rc_tran.raw", ["v(OUT)", "i(V1)"])
    late = time > 1e-9
    assert time[-1] == pytest.approx(5e-6, rel=1e-9, abs=0)
    assert output[late] == pytest.approx(1 - np.exp(-time[late] / 1e-6), rel=0, abs=1e-3)
    assert current[late] * 1e3 == pytest.approx(output[late] - 1, rel=0, abs=1e-9)

    frequency, (gain,) = waveform.read_raw(tmp_path / "rc_ac.raw", ["h"])
    assert frequency.dtype == float and gain.dtype == complex
    assert frequency[[0, -1]] == pytest.approx([1e3, 1e8], rel=1e-9, abs=0)
    assert gain == pytest.approx(1 / (1 + 2j * math.pi * frequency * 1e-6), rel=1e-6, abs=0)


def test_read_raw_missing(tmp_path):
    with pytest.raises(LewtauError, match="does not exist"):
        waveform.read_raw(tmp_path / "absent.raw", ["v(p1)"])


@pytest.mark.parametrize("damage", ["text", "truncated", "header"])
def test_read_raw_garbled(tmp_path, sine, damage):
    path = write_transient(tmp_path / "waves.raw", sine[0], {"v(p1)": sine[1]})
    if damage == "text":
        path.write_text("0 1\n1e-9 not-a-number\n")
    elif damage == "truncated":
        truncate(path)
    else:
        path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Points: many", 1))
    with pytest.raises(LewtauError, match="garbled"):
        waveform.read_raw(path, ["v(p1)"])


def test_read_raw_missing_trace(tmp_path, sine):
    path = write_transient(tmp_path / "waves.raw", sine[0], {"v(p1)": sine[1]})
    with pytest.raises(LewtauError, match="no trace v\\(n1\\)"):
        waveform.read_raw(path, ["v(p1)", "v(n1)"])


def test_read_raw_not_finite(tmp_path, sine):
    time, signal = sine
    signal = signal.copy()
    signal[5] = np.nan
    with pytest.raises(LewtauError, match="not finite"):
        waveform.read_raw(write_transient(tmp_path / "waves.raw", time, {"v(p1)": signal}), ["v(p1)"])


def test_read_raw_needs_two_points(tmp_path):
    path = write_transient(tmp_path / "two.raw", [0.0, 1e-9], {"v(p1)": [0.0, 0.1]})
    assert len(waveform.read_raw(path, ["v(p1)"])[0]) == 2
    with pytest.raises(LewtauError, match="fewer than two"):
        waveform.read_raw(write_transient(tmp_path / "one.raw", [0.0], {"v(p1)": [0.0]}), ["v(p1)"])


def test_read_raw_time_must_rise(tmp_path, sine):
    time, signal = sine
    time = time.copy()
    time[10] = time[9]
    with pytest.raises(LewtauError, match="does not rise"):
        waveform.read_raw(write_transient(tmp_path / "waves.raw", time, {"v(p1)": signal}), ["v(p1)"])


def test_read_raw_frequency_must_be_real(tmp_path):
    frequency = np.logspace(2, 4, 5).astype(complex)
    gain = 1 / (1 + 1j * frequency.real / 1e3)
    path = write_ac(tmp_path / "loop_gain.raw", frequency, {"t": gain})
    read_frequency, (read_gain,) = waveform.read_raw(path, ["t"])
    assert np.array_equal(read_frequency, frequency.real) and np.array_equal(read_gain, gain)
    frequency[2] += 1j
    with pytest.raises(LewtauError, match="not real"):
        waveform.read_raw(write_ac(tmp_path / "loop_gain.raw", frequency, {"t": gain}), ["t"])


def test_ring_table_error_sign():
    row = dict(corner="tt", tail_ua=35.0, gain=3.0, predicted_mhz=90.0, freq_mhz=100.0, swing_mv=400, ring_ua=140)
    assert "-10.0" in study.ring_table([row]).splitlines()[1]
