# ==============================================================================
# osc.py    start-up, period, duty and current of a ring's output
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from lewtau import LewtauError
from lewtau.measure.waveform import read_raw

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
        raise LewtauError(f"the output never settles: a period off by over {100 * settled:g}% starts at "
                          f"{every[max(first - 1, 0)] * 1e9:.4g} ns, fewer than {periods} periods before the end")
    return float(every[first] - start)


# ------------------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------------------

# EN counts as low until it first rises through this fraction of VDD
ENABLE_LOW = 0.10


def standby_mean(time, signal, enable, vdd):
    """Mean of signal while EN is still low at the start of the run."""
    time, (signal, enable) = arrays(time, signal, enable)
    rising, _ = edges(time, enable, ENABLE_LOW * vdd)
    if enable[0] >= ENABLE_LOW * vdd or len(rising) == 0:
        raise LewtauError(f"EN does not start below {ENABLE_LOW * vdd:.3g} V and then rise, so the run has no "
                          "standby span")
    return interpolate_mean(time, signal, time[0], float(rising[0]))


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

SUPPLIES = (1.62, 1.80, 1.98)
NOMINAL_VDD = 1.80

# The supply source must hold its value within this many volts
SUPPLY_FLAT_V = 1e-6
SUPPLY_MATCH_V = 1e-3

# The drift bench's second transient runs at this temperature
DRIFT_REFERENCE_C = 27.0
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)

TRACES = ("v(vdd)", "v(en)", "v(out)", "i(vdd)", "v(xdut.vref)")


def drift_pct(f_run, f_27):
    """100 (f(T) / f(27 C) - 1)."""
    if f_run <= 0 or f_27 <= 0:
        raise LewtauError(f"frequencies {f_run:.4g} Hz and {f_27:.4g} Hz must both be positive")
    return 100 * (f_run / f_27 - 1)


def supply_slopes(frequencies, supplies=SUPPLIES, nominal=NOMINAL_VDD):
    """The two half-range slopes in %/V, each referred to the frequency at the nominal supply."""
    if len(frequencies) != 3 or len(supplies) != 3:
        raise LewtauError("supply sensitivity needs exactly three frequencies at three supplies")
    if list(supplies) != sorted(supplies) or supplies[1] != nominal:
        raise LewtauError(f"supplies {supplies} must rise through the nominal {nominal} V in the middle")
    if any(frequency <= 0 for frequency in frequencies):
        raise LewtauError(f"frequencies {frequencies} must all be positive")
    middle = frequencies[1]
    return tuple(100 * (frequencies[index + 1] - frequencies[index]) / (middle * (supplies[index + 1] -
                                                                                 supplies[index]))
                 for index in (0, 1))


def kvdd(frequencies, supplies=SUPPLIES, nominal=NOMINAL_VDD):
    """The half-range slope of larger magnitude, with its sign."""
    low, high = supply_slopes(frequencies, supplies, nominal)
    return low if abs(low) > abs(high) else high


def supply_level(trace, expected=None):
    trace = np.asarray(trace, dtype=float)
    if trace.max() - trace.min() > SUPPLY_FLAT_V:
        raise LewtauError(f"VDD moves from {trace.min():.6g} V to {trace.max():.6g} V during the run")
    level = float(trace[0])
    if level <= 0:
        raise LewtauError(f"VDD is {level:.4g} V, not positive")
    if expected is not None and abs(level - expected) > SUPPLY_MATCH_V:
        raise LewtauError(f"VDD is {level:.4g} V where the run asks for {expected:.4g} V")
    return level


def read_run(path, expected_vdd=None):
    time, traces = read_raw(path, TRACES)
    waves = dict(zip(("vdd", "en", "out", "idd", "vref"), traces))
    waves["idd"] = -waves["idd"]
    return time, waves, supply_level(waves["vdd"], expected_vdd)


def settled_frequency(time, waves, vdd):
    """Frequency of a run whose start-up is decided, so that the measured periods are steady."""
    start_time(time, waves["en"], waves["out"], vdd)
    return frequency(time, waves["out"], vdd)


def analysis_temperatures(folder):
    """Temperatures of the analyses in the deck's log, in order."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise LewtauError(f"deck log {log} does not exist")
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    try:
        return [float(value) for value in found]
    except ValueError as error:
        raise LewtauError(f"deck log {log} has an analysis temperature that is not a number") from error


def attempt(name, function, *arguments):
    """(name, value), or (name, LewtauError) when the figure cannot be measured."""
    try:
        return name, function(*arguments)
    except LewtauError as error:
        return name, error


def osc_figures(folder, vdd=None, temp=None):
    """Figures of the osc bench; the standby ones are measured even when the ring never runs.

    Currents keep their sign, so that a supply that takes current back (the
    res_xhigh_po spurious state) fails the rows' bounds.
    """
    time, waves, vdd = read_run(Path(folder) / "osc.raw", vdd)
    en, out = waves["en"], waves["out"]
    return [
        attempt("swing_mv", lambda: 1000 * standby_mean(time, waves["vdd"] - waves["vref"], en, vdd)),
        attempt("bias_ua", lambda: 1e6 * standby_mean(time, waves["idd"], en, vdd)),
        attempt("t_start_ns", lambda: 1e9 * start_time(time, en, out, vdd)),
        attempt("freq_mhz", lambda: 1e-6 * frequency(time, out, vdd)),
        attempt("duty_pct", lambda: 100 * duty(time, out, vdd)),
        attempt("idd_ua", lambda: 1e6 * mean_over_periods(time, waves["idd"], out, vdd)),
    ]


def two_temperatures(temperatures, temp=None):
    """Whether the analyses ran at the run's temperature and then at 27 C.

    Each transient may follow one or more operating points of its own, so an
    analysis can repeat its temperature, but the temperature changes once.
    """
    if not temperatures or abs(temperatures[-1] - DRIFT_REFERENCE_C) > 1e-6:
        return False
    if temp is not None and abs(temperatures[0] - temp) > 1e-6:
        return False
    changes = sum(1 for before, after in zip(temperatures, temperatures[1:]) if abs(after - before) > 1e-6)
    if abs(temperatures[0] - DRIFT_REFERENCE_C) > 1e-6:
        return changes == 1
    return changes == 0 and len(temperatures) >= 2


def drift_figures(folder, vdd=None, temp=None):
    """Frequencies at the run's temperature and at 27 C, from the deck's two transients."""
    temperatures = analysis_temperatures(folder)
    if not two_temperatures(temperatures, temp):
        asked = f"{temp:g}" if temp is not None else "the run's"
        return [("drift_pct", LewtauError(f"the deck ran analyses at {temperatures} C, not at {asked} and then "
                                          f"{DRIFT_REFERENCE_C:g} C"))]
    found = []
    for name in ("drift_run", "drift_27"):
        found.append(attempt(f"f_{name.split('_')[1]}_mhz", lambda name=name: 1e-6 * settled_frequency(
            *read_run(Path(folder) / f"{name}.raw", vdd))))
    measured = [value for _, value in found if not isinstance(value, LewtauError)]
    if len(measured) == 2:
        found.append(attempt("drift_pct", drift_pct, *measured))
    else:
        found.append(("drift_pct", LewtauError("a frequency is missing")))
    return found


def supply_figures(folder, vdd=None, temp=None):
    """Frequencies at the three supplies and the half-range slopes."""
    found = []
    for supply in SUPPLIES:
        label = f"{round(supply * 100):d}"
        found.append(attempt(f"f_{label}_mhz", lambda label=label, supply=supply: 1e-6 * settled_frequency(
            *read_run(Path(folder) / f"supply_{label}.raw", supply))))
    measured = [value for _, value in found if not isinstance(value, LewtauError)]
    if len(measured) != 3:
        return found + [("kvdd_pct_per_v", LewtauError("a frequency is missing"))]
    try:
        low, high = supply_slopes(measured)
    except LewtauError as error:
        return found + [("kvdd_pct_per_v", error)]
    return found + [("kvdd_low_pct_per_v", low), ("kvdd_high_pct_per_v", high), ("kvdd_pct_per_v", kvdd(measured))]


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

# The ramp starts below this fraction of the final supply, and VDD counts as
# settled once it stays within SUPPLY_SETTLED of its final value
SUPPLY_START = 0.05
SUPPLY_SETTLED = 1e-3

# BGOOD has risen once it exceeds this fraction of VDD, and falls when it then
# crosses half of VDD downwards; a rising edge that wobbles below 0.9 VDD is
# part of the rise
BGOOD_RISEN = 0.9

# VBN is held still over this last part of the run
VBN_LATE_S = 3e-6

POWER_TRACES = ("v(vdd)", "v(xdut.bgood)", "v(xdut.vbn)", "v(xdut.vref)")


def supply_settled(time, supply, expected=None):
    """Final supply and the time from which it stays within SUPPLY_SETTLED of it; the ramp starts from 0 V."""
    time, (supply,) = arrays(time, supply)
    final = float(supply[-1])
    if final <= 0:
        raise LewtauError(f"VDD ends at {final:.4g} V, not positive")
    if expected is not None and abs(final - expected) > SUPPLY_MATCH_V:
        raise LewtauError(f"VDD ends at {final:.4g} V where the run asks for {expected:.4g} V")
    if supply[0] > SUPPLY_START * final:
        raise LewtauError(f"VDD starts at {supply[0]:.4g} V, not from 0 V")
    off = np.where(np.abs(supply - final) > SUPPLY_SETTLED * final)[0]
    return final, float(time[off[-1] + 1])


def bgood_after_settling(time, bgood, vdd, settled):
    """(rise, falls): when BGOOD first exceeds 0.9 VDD once VDD has settled, and its falls through VDD/2 after that.

    BGOOD that is already above 0.9 VDD when VDD settles and never crosses it
    upwards again has risen at that moment. A fall before the first rise,
    such as BGOOD following VDD up the ramp, is not counted.
    """
    time, (bgood,) = arrays(time, bgood)
    high = BGOOD_RISEN * vdd
    up, _ = edges(time, bgood, high)
    up = up[up > settled]
    if len(up):
        rise = float(up[0])
    elif np.interp(settled, time, bgood) >= high:
        rise = settled
    else:
        raise LewtauError(f"BGOOD never exceeds {high:.4g} V after VDD settles at {settled * 1e6:.4g} us")
    _, down = edges(time, bgood, vdd / 2)
    return rise, down[down > rise]


def late_wander(time, signal, settled, late=VBN_LATE_S):
    """Peak-to-peak of signal over the last late seconds of the run, which must start after settled."""
    time, (signal,) = arrays(time, signal)
    start = time[-1] - late
    if start < settled:
        raise LewtauError(f"the run ends {(time[-1] - settled) * 1e6:.4g} us after VDD settles, under the "
                          f"{late * 1e6:g} us over which VBN is measured")
    inside = time > start
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return float(values.max() - values.min())


def power_up_figures(folder, vdd=None, temp=None):
    """BGOOD rise and falls once VDD has settled, the late movement of VBN and the final swing."""
    time, (supply, bgood, vbn, vref) = read_raw(Path(folder) / "power_up.raw", POWER_TRACES)
    vdd, settled = supply_settled(time, supply, vdd)
    _, events = attempt("bgood", bgood_after_settling, time, bgood, vdd, settled)
    if isinstance(events, LewtauError):
        found = [("bgood_rise_us", events), ("bgood_falls", events)]
    else:
        found = [("bgood_rise_us", 1e6 * events[0]), ("bgood_falls", len(events[1]))]
    return found + [
        attempt("vbn_wander_mv", lambda: 1e3 * late_wander(time, vbn, settled)),
        attempt("swing_end_mv", lambda: 1e3 * (vdd - float(vref[-1]))),
    ]


BENCHES = {"osc": osc_figures, "drift": drift_figures, "supply": supply_figures, "power_up": power_up_figures}


def environment_number(name):
    text = os.environ.get(name)
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise LewtauError(f"{name} is {text!r}, not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lewtau.measure.osc",
                                     description="Print the figures of a ring bench as 'name = value' lines from "
                                                 "the waveforms that its deck wrote. A figure that cannot be "
                                                 "measured is left out with its reason on stderr, and the command "
                                                 "exits with 1 when it measured nothing.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder that holds the waveforms (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.folder:
            raise LewtauError("no run folder: give --folder or set SIGNOFF_DIR")
        vdd, temp = environment_number("SIGNOFF_VDD"), environment_number("SIGNOFF_TEMP")
    except LewtauError as error:
        print(f"lewtau: error: {error}", file=sys.stderr)
        return 1

    # The supply bench sets its own three supplies
    try:
        figures = BENCHES[arguments.bench](arguments.folder, None if arguments.bench == "supply" else vdd, temp)
    except LewtauError as error:
        print(f"lewtau: error: {arguments.bench} bench: {error}", file=sys.stderr)
        return 1
    printed = 0
    for name, value in figures:
        if isinstance(value, LewtauError):
            print(f"lewtau: error: {arguments.bench}.{name} is not measured: {value}", file=sys.stderr, flush=True)
        else:
            print(f"{name} = {value:.6g}", flush=True)
            printed += 1
    return 0 if printed else 1


if __name__ == "__main__":
    sys.exit(main())
