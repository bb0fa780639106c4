# ==============================================================================
# waveform.py    waveform files and the measurements made on them
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from lewtau import LewtauError

MEASURED_PERIODS = 5


def read_wrdata(path, signals):
    """Columns of an ngspice wrdata file: time, then one array a signal."""
    path = Path(path)
    if not path.is_file():
        raise LewtauError(f"waveform file {path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LewtauError(f"waveform file {path} is garbled: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * signals:
        raise LewtauError(f"waveform file {path} has {data.shape[1]} columns, expected {2 * signals}")
    if not np.all(np.isfinite(data)):
        raise LewtauError(f"waveform file {path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise LewtauError(f"waveform file {path} has time that does not rise")
    return time, [data[:, 2 * index + 1] for index in range(signals)]

def rising_crossings(time, signal, level=0.0):
    """Times at which signal rises through level, by linear interpolation."""
    above = signal >= level
    index = np.where(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])

def oscillation(time, differential, periods=MEASURED_PERIODS):
    """Frequency in Hz and the window (start, end) of the last whole periods."""
    crossings = rising_crossings(time, differential)
    if len(crossings) < periods + 1:
        raise LewtauError(f"{len(crossings)} rising crossings, fewer than the {periods + 1} needed: no oscillation")
    window = crossings[-(periods + 1):]
    return periods / (window[-1] - window[0]), (window[0], window[-1])

def window_mean(time, signal, window):
    start, end = window
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise LewtauError("measurement window holds fewer than two points")
    return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])

def window_swing(time, signal, window):
    start, end = window
    inside = (time >= start) & (time <= end)
    return float(signal[inside].max() - signal[inside].min())


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def phase_margin(frequencies, values):
    """(unity-gain frequency, phase margin) of a loop gain sampled in frequency.

    The loop gain is positive at DC for negative feedback, so the margin is
    180 degrees plus its unwrapped phase where its magnitude falls through 1.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=complex)
    if len(frequencies) < 2 or len(values) != len(frequencies) or not np.all(np.isfinite(values)):
        raise LewtauError("loop gain data are missing, short or not finite")
    if np.any(np.diff(frequencies) <= 0):
        raise LewtauError("loop gain frequencies do not rise")
    if values[0].real <= 0:
        raise LewtauError(f"loop gain at {frequencies[0]:.3g} Hz is {values[0]:.3g}, not positive: "
                          "the loop is broken or of the wrong sign")
    magnitude = np.abs(values)
    phase = np.degrees(np.unwrap(np.angle(values)))
    crossing = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossing) == 0:
        raise LewtauError(f"loop gain never falls through 1 (from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    index = crossing[0]
    fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    log_f = math.log(frequencies[index]) + fraction * (math.log(frequencies[index + 1]) - math.log(frequencies[index]))
    unity = math.exp(log_f)
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return unity, margin
