# ==============================================================================
# test_study.py    waveform measurements of the own studies
# ==============================================================================

import numpy as np
import pytest

from lewtau import LewtauError
from lewtau.measure import waveform
from lewtau.study import delay_cell as study


def write(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))
    return path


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


def test_read_wrdata(tmp_path, sine):
    time, signal = sine
    path = write(tmp_path / "ring.dat", time, signal, -signal)
    read_time, (first, second) = waveform.read_wrdata(path, 2)
    assert read_time == pytest.approx(time, rel=1e-6, abs=0)
    assert second == pytest.approx(-signal, rel=1e-6, abs=0)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(LewtauError, match="does not exist"):
        waveform.read_wrdata(tmp_path / "absent.dat", 1)


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "ring.dat"
    path.write_text("0 1\n1e-9 not-a-number\n")
    with pytest.raises(LewtauError, match="garbled"):
        waveform.read_wrdata(path, 1)


def test_read_wrdata_wrong_columns(tmp_path, sine):
    path = write(tmp_path / "ring.dat", sine[0], sine[1])
    with pytest.raises(LewtauError, match="columns"):
        waveform.read_wrdata(path, 2)


def test_read_wrdata_not_finite(tmp_path, sine):
    time, signal = sine
    signal = signal.copy()
    signal[5] = np.nan
    with pytest.raises(LewtauError, match="not finite"):
        waveform.read_wrdata(write(tmp_path / "ring.dat", time, signal), 1)


def test_read_wrdata_time_must_rise(tmp_path, sine):
    time, signal = sine
    time = time.copy()
    time[10] = time[9]
    with pytest.raises(LewtauError, match="does not rise"):
        waveform.read_wrdata(write(tmp_path / "ring.dat", time, signal), 1)


def test_ring_table_error_sign():
    row = dict(corner="tt", tail_ua=35.0, gain=3.0, predicted_mhz=90.0, freq_mhz=100.0, swing_mv=400, ring_ua=140)
    assert "-10.0" in study.ring_table([row]).splitlines()[1]
