# ==============================================================================
# osc.py    start-up, period, duty and current of a ring's output
# ==============================================================================

import numpy as np

from lewtau import LewtauError

MEASURED_PERIODS = 5

# A period is settled within this fraction of the steady period
SETTLED = 0.10

# The output counts as stopped when no edge follows the last one within this
# many steady periods before the end of the run
STOPPED_PERIODS = 1.0


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def arrays(time, *signals):
    """time and signals as float arrays of one length, time rising and every value finite."""
    time = np.asarray(time, dtype=float)
    found = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or len(time) < 2:
        raise LewtauError(f"a waveform needs at least two time points, not {time.size}")
    for signal in found:
        if signal.shape != time.shape:
            raise LewtauError(f"a trace of {signal.size} points does not match {time.size} time points")
    if not all(np.all(np.isfinite(values)) for values in (time, *found)):
        raise LewtauError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise LewtauError("waveform time does not rise")
    return time, found


def edges(time, signal, level):
    """(rising, falling) crossing times of level, each by linear interpolation."""
    time, (signal,) = arrays(time, signal)
    above = signal >= level
    found = []
    for index in (np.where(~above[:-1] & above[1:])[0], np.where(above[:-1] & ~above[1:])[0]):
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found[0], found[1]


def enable_time(time, enable, vdd):
    """First rise of the enable through VDD/2."""
    rising, _ = edges(time, enable, vdd / 2)
    if len(rising) == 0:
        raise LewtauError(f"EN never rises through {vdd / 2:.3g} V")
    return float(rising[0])


# ------------------------------------------------------------------------------
# Steady oscillation
# ------------------------------------------------------------------------------

def window(time, output, vdd, periods=MEASURED_PERIODS):
    """Rising edges that bound the last whole periods, checked steady and still running."""
    rising, falling = edges(time, output, vdd / 2)
    if len(rising) < periods + 1:
        raise LewtauError(f"the output rises {len(rising)} times, fewer than the {periods + 1} needed for "
                          f"{periods} periods: no oscillation")
    bounds = rising[-(periods + 1):]
    lengths = np.diff(bounds)
    steady = float(np.mean(lengths))
    worst = float(np.max(np.abs(lengths / steady - 1)))
    if worst > SETTLED:
        raise LewtauError(f"the last {periods} periods are not steady: one departs {100 * worst:.1f}% from their "
                          f"mean {steady * 1e9:.4g} ns")
    last = max(rising[-1], falling[-1] if len(falling) else rising[-1])
    if time[-1] - last > STOPPED_PERIODS * steady:
        raise LewtauError(f"the output stops: its last edge is {(time[-1] - last) * 1e9:.4g} ns before the end of "
                          f"the run, over {STOPPED_PERIODS:g} steady period of {steady * 1e9:.4g} ns")
    return bounds


def steady_period(time, output, vdd, periods=MEASURED_PERIODS):
    """Mean period over the last whole periods, in seconds."""
    bounds = window(time, output, vdd, periods)
    return float((bounds[-1] - bounds[0]) / periods)


def frequency(time, output, vdd, periods=MEASURED_PERIODS):
    """1 / mean period over the last whole periods, in Hz."""
    return 1 / steady_period(time, output, vdd, periods)


def duty(time, output, vdd, periods=MEASURED_PERIODS):
    """High time over period of the output, summed over the last whole periods."""
    bounds = window(time, output, vdd, periods)
    _, falling = edges(time, output, vdd / 2)
    high = 0.0
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if len(inside) != 1:
            raise LewtauError(f"the output falls {len(inside)} times in the period from {start * 1e9:.4g} ns, "
                              "not once")
        high += inside[0] - start
    return float(high / (bounds[-1] - bounds[0]))


def interpolate_mean(time, signal, start, end):
    """Mean of a sampled signal from start to end, its ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise LewtauError(f"the interval {start:.4g} s to {end:.4g} s is not inside the waveform")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return float(np.trapezoid(values, points) / (end - start))


def mean_over_periods(time, signal, output, vdd, periods=MEASURED_PERIODS):
    """Mean of signal (a supply current, a reference) over the last whole periods of the output."""
    time, (signal, output) = arrays(time, signal, output)
    bounds = window(time, output, vdd, periods)
    return interpolate_mean(time, signal, bounds[0], bounds[-1])


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def start_time(time, enable, output, vdd, periods=MEASURED_PERIODS, settled=SETTLED):
    """Seconds from EN crossing VDD/2 to the first output edge after which every period is settled.

    Periods are taken between edges of the same sense, rising and falling
    alike, and are settled within the fraction settled of the steady period.
    A ring that never reaches a steady period raises LewtauError, as does an
    output that toggles before EN rises.
    """
    time, (enable, output) = arrays(time, enable, output)
    start = enable_time(time, enable, vdd)
    steady = steady_period(time, output, vdd, periods)
    rising, falling = edges(time, output, vdd / 2)
    early = np.concatenate((rising[rising < start], falling[falling < start]))
    if len(early):
        raise LewtauError(f"the output toggles at {early.min() * 1e9:.4g} ns, before EN rises at "
                          f"{start * 1e9:.4g} ns")

    # The settling edge must be followed by the measured periods in both senses
    every = np.sort(np.concatenate((rising, falling)))
    lengths = every[2:] - every[:-2]
    off = np.where(np.abs(lengths / steady - 1) > settled)[0]
    first = int(off[-1]) + 1 if len(off) else 0
    if len(every) - 1 - first < 2 * periods:
        raise LewtauError(f"the output never settles: the last period off by over {100 * settled:g}% starts at "
                          f"{every[first - 1] * 1e9:.4g} ns, fewer than {periods} periods before the end")
    return float(every[first] - start)
