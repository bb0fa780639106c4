# ==============================================================================
# waveform.py    waveform files and the measurements made on them
# ==============================================================================

import math
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException

from lewtau import LewtauError

MEASURED_PERIODS = 5

# What spicelib raises on a file that is not a whole raw file
RAW_ERRORS = (SpiceReadException, ValueError, KeyError, IndexError, AssertionError, RuntimeError)


def read_raw(path, names):
    """Axis and the named traces of an ngspice raw file, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise LewtauError(f"waveform file {path} does not exist")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        if raw.get_nr_plots() != 1:
            raise SpiceReadException(f"it holds {raw.get_nr_plots()} plots, not one")
        found = {name.lower(): name for name in raw.get_trace_names()[1:]}
        axis = np.array(raw.get_axis())
        waves = {name: np.array(raw.get_wave(name)) for name in found.values()}
    except RAW_ERRORS as error:
        raise LewtauError(f"waveform file {path} is garbled: {error}") from error
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise LewtauError(f"waveform file {path} holds no trace {', '.join(missing)}")
    traces = [waves[found[name.lower()]] for name in names]

    if len(axis) < 2:
        raise LewtauError(f"waveform file {path} has {len(axis)} points, fewer than two")
    if not all(np.all(np.isfinite(values)) for values in (axis, *traces)):
        raise LewtauError(f"waveform file {path} holds a value that is not finite")

    # ngspice stores the frequency of an .ac plot as complex numbers
    if np.iscomplexobj(axis):
        if np.any(axis.imag != 0):
            raise LewtauError(f"waveform file {path} has an axis that is not real")
        axis = axis.real
    if np.any(np.diff(axis) <= 0):
        raise LewtauError(f"waveform file {path} has an axis that does not rise")
    return axis, traces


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
