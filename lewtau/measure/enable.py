# ==============================================================================
# enable.py    ring4 enable, power-up and reltol benches and their figures
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from lewtau import LewtauError, kit, schematic, spice
from lewtau.measure import common, fill, osc, waveform
from lewtau.schematic import bias as bias_schematic

ROOT = Path(__file__).resolve().parents[2]
ENABLE_DECK = ROOT / "benches" / "study" / "enable.sp"
POWER_DECK = ROOT / "benches" / "study" / "ring_power_up.sp"
CELLS = {name: ROOT / "cells" / f"{name}.spice" for name in ("bias", "out_buffer", "delay_cell", "ring4")}
ENABLE_WAVES = "enable_waves.raw"
POWER_WAVES = "power_waves.raw"


# ------------------------------------------------------------------------------
# Lengths and bounds
# ------------------------------------------------------------------------------

ENABLE_AT_S      = 5e-9
EDGE_S           = 100e-12
LOW_S            = 1e-6
HIGH_PERIODS     = 25
RELTOL_PERIODS   = 11
STEPS_PER_PERIOD = 100
TAIL_DELAY_S     = 10e-9
TIGHT_RELTOL     = 1e-4

# A droop of 15 mV on VBN moves the tail current by 9% to 13% over the
# corners (gm/Id of the tail 6.1 to 8.5 /V). The tail current 10 ns after EN
# is held on its own.
DROOP_V = 15e-3

# The tail current 10 ns after EN must be within this share of its settled value
TAIL_SHARE = 0.10

# OUT must stay under this fraction of VDD from one period after EN falls
# until EN rises again
OUT_LOW = 0.1

# BGOOD waits for the fade of the bias start-up's injection, and rose up to
# 2.83 us after the end of a 1 us ramp on the extracted ring4 (ss, 125 C,
# 1.62 V), so a power-up run lasts the ramp, this wait and the launch periods
POWER_RAMP_S    = 1e-6
BGOOD_WAIT_S    = 3e-6
LAUNCH_PERIODS  = 100
VBN_SETTLED     = 0.9
POWER_TEMPS_C   = (-40.0, 125.0)
SUPPLIES_V      = (1.62, 1.98)


def start_limit(limits=kit.LIMITS):
    """The start-up row's maximum, in seconds."""
    _, high = kit.spec_bounds("start_up", limits)
    if high is None:
        raise LewtauError("the start_up row has no max")
    return high * 1e-9


# ------------------------------------------------------------------------------
# Deck fields
# ------------------------------------------------------------------------------

def tail_device(text):
    """ngspice name of the tail MOSFET of stage X1, from the delay cell netlist."""
    found = [(words[0].lower(), next(word for word in words if word.startswith("sky130_fd_pr__")))
             for words in schematic.body(text, "delay_cell")
             if words[0].upper().startswith("XM") and len(words) > 5 and words[2] == "VBN"]
    if len(found) != 1:
        raise LewtauError(f"the delay cell has {len(found)} devices with the gate on VBN, not one tail")
    name, model = found[0]
    return f"{common.inner(f'xdut.x1.{name}', model)}[id]"


def ring_nodeset(design, temp, vdd):
    """Nodesets of the ring's bias at the stored working point of the temperature and supply."""
    return common.stored_nodeset(design, temp, vdd, lambda net: [f"xdut.{common.port_name(net, 'xb')}"])


def zero_nodeset():
    text = CELLS["bias"].read_text()
    return ".nodeset " + " ".join(f"v(xdut.{common.port_name(net, 'xb')})=0" for net in bias_schematic.nodes(text))


def cell_fields():
    missing = [str(path) for path in CELLS.values() if not path.is_file()]
    if missing:
        raise LewtauError(f"subcircuit file {missing[0]} does not exist (run make netlists)")
    return {"bias": str(CELLS["bias"]), "buffer": str(CELLS["out_buffer"]), "delay_cell": str(CELLS["delay_cell"]),
            "ring": str(CELLS["ring4"])}


def pwl(points):
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def enable_sequence(vdd, period):
    """EN points of the study (low, high, low for LOW_S, high) and the length of the run."""
    first = ENABLE_AT_S
    fall = first + EDGE_S + HIGH_PERIODS * period
    second = fall + EDGE_S + LOW_S
    stop = second + EDGE_S + HIGH_PERIODS * period
    points = [(0, 0), (first, 0), (first + EDGE_S, vdd), (fall, vdd), (fall + EDGE_S, 0),
              (second, 0), (second + EDGE_S, vdd)]
    return points, stop


def single_rise(vdd, period):
    """EN points of the osc conditions, EN rising at 5 ns, and the length of the run."""
    return [(0, 0), (ENABLE_AT_S, 0), (ENABLE_AT_S + EDGE_S, vdd)], ENABLE_AT_S + EDGE_S + RELTOL_PERIODS * period


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def droop(time, vbn, reference=None):
    """(signed deviation of VBN with the largest magnitude, its time) from its value before the first EN edge.

    The reference is the first point of the run, the operating point, unless
    one is given.
    """
    time, (vbn,) = osc.arrays(time, vbn)
    reference = vbn[0] if reference is None else reference
    deviation = vbn - reference
    index = int(np.argmax(np.abs(deviation)))
    return float(deviation[index]), float(time[index])


def phases(time, enable, vdd):
    """(start, end, rise) of the span around each EN rise, up to the next EN fall or the end of the run."""
    rising, falling = osc.edges(time, enable, vdd / 2)
    if len(rising) == 0:
        raise LewtauError("EN never rises through VDD / 2")
    spans = []
    for rise in rising:
        later = falling[falling > rise]
        before = falling[falling < rise]

        # After a fall the span starts halfway through the low time, once OUT is held low
        start = (float(before[-1]) + float(rise)) / 2 if len(before) else float(time[0])
        spans.append((start, float(later[0]) if len(later) else float(time[-1]), float(rise)))
    return spans


def span(time, signals, start, end):
    inside = (time >= start) & (time <= end)
    return time[inside], [signal[inside] for signal in signals]


def phase_figures(time, enable, out, tail, vdd, start, end, rise):
    """Start-up time and tail current of one EN rise, within its span."""
    times, (enables, outs, tails) = span(time, (enable, out, tail), start, end)
    start_s = osc.start_time(times, enables, outs, vdd)
    settled = osc.mean_over_periods(times, tails, outs, vdd)
    if not settled > 0:
        raise LewtauError(f"the settled tail current is {settled:.3g} A, not positive")
    at = rise + TAIL_DELAY_S
    if at > end:
        raise LewtauError(f"the span after EN at {rise * 1e9:.4g} ns is shorter than {TAIL_DELAY_S * 1e9:g} ns")
    early = float(np.interp(at, time, tail))
    return {"enable_ns": rise * 1e9, "start_ns": start_s * 1e9, "tail_ua": early * 1e6, "settled_ua": settled * 1e6,
            "tail_share": early / settled - 1, "period_ns": osc.steady_period(times, outs, vdd) * 1e9}


def held_low(time, enable, out, vdd, period):
    """Highest OUT from one period after each EN fall to the next EN rise, or None without a fall."""
    rising, falling = osc.edges(time, enable, vdd / 2)
    highest = None
    for fall in falling:
        later = rising[rising > fall]
        end = float(later[0]) if len(later) else float(time[-1])
        inside = (time >= fall + period) & (time <= end)
        if not inside.any():
            raise LewtauError(f"EN is low for less than one period after {fall * 1e9:.4g} ns")
        value = float(out[inside].max())
        highest = value if highest is None else max(highest, value)
    return highest


def enable_figures(time, waves, vdd, period):
    """Figures of one enable run from its waveforms (en, out, vbn, tail)."""
    time, (enable, out, vbn, tail) = osc.arrays(time, waves["en"], waves["out"], waves["vbn"], waves["tail"])
    deviation, when = droop(time, vbn)
    rises = [phase_figures(time, enable, out, tail, vdd, *item) for item in phases(time, enable, vdd)]
    return {"vbn": float(vbn[0]), "droop_mv": deviation * 1e3, "droop_ns": when * 1e9, "rises": rises,
            "out_low": held_low(time, enable, out, vdd, period)}


def enable_failures(row, vdd, limit):
    found = []
    if abs(row["droop_mv"]) > DROOP_V * 1e3:
        found.append(f"VBN droops {row['droop_mv']:+.2f} mV at {row['droop_ns']:.4g} ns, over "
                     f"{DROOP_V * 1e3:g} mV")
    for index, rise in enumerate(row["rises"], 1):
        if rise["start_ns"] > limit * 1e9:
            found.append(f"start-up after EN rise {index} takes {rise['start_ns']:.2f} ns, over {limit * 1e9:g} ns")
        if abs(rise["tail_share"]) > TAIL_SHARE:
            found.append(f"tail current {TAIL_DELAY_S * 1e9:g} ns after EN rise {index} is {rise['tail_ua']:.2f} uA, "
                         f"{100 * rise['tail_share']:+.1f}% from its settled {rise['settled_ua']:.2f} uA, over "
                         f"{100 * TAIL_SHARE:g}%")
    if row["out_low"] is None:
        found.append("EN never falls, so OUT is not seen held low")
    elif row["out_low"] > OUT_LOW * vdd:
        found.append(f"OUT reaches {row['out_low']:.3f} V while EN is low, over {OUT_LOW * vdd:.3f} V")
    return found


def reltol_figures(default_ns, tight_ns, period_ns):
    return {"default_ns": default_ns, "tight_ns": tight_ns, "move_ns": tight_ns - default_ns,
            "period_ns": period_ns}


def reltol_failures(row):
    if not math.isfinite(row["move_ns"]) or not row["period_ns"] > 0:
        return ["the start-up times or the period are not finite"]
    if abs(row["move_ns"]) >= row["period_ns"]:
        return [f"start-up moves {row['move_ns']:+.3f} ns at reltol {TIGHT_RELTOL:g}, not less than one period "
                f"of {row['period_ns']:.3f} ns"]
    return []


def settle_time(time, signal, level, start):
    """First time at or after start from which the signal stays at or above level."""
    below = np.where((time >= start) & (signal < level))[0]
    if len(below) == 0:
        return float(start)
    index = int(below[-1])
    if index == len(time) - 1:
        raise LewtauError(f"the signal is still under {level:.4g} at the end of the run")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def high_before(time, out, vdd, end):
    """Time that OUT spends over VDD / 2 before end, in seconds."""
    inside = time <= end
    times, values = time[inside], out[inside]
    if len(times) < 2:
        return 0.0
    high = (values >= vdd / 2).astype(float)
    return float(np.sum(np.diff(times) * (high[:-1] + high[1:]) / 2))


def power_figures(time, waves, vdd):
    """Figures of one power-up run from its waveforms (out, vbn, bgood)."""
    time, (out, vbn, bgood) = osc.arrays(time, waves["out"], waves["vbn"], waves["bgood"])
    rises, _ = osc.edges(time, bgood, vdd / 2)
    row = {"bgood_rises": len(rises), "bgood_us": float(rises[0]) * 1e6 if len(rises) else None}
    if len(rises) != 1:
        return row
    release = float(rises[0])

    # The output may sit high before BGOOD, so the launch is taken from the
    # sample just before BGOOD crosses.
    first = max(0, int(np.searchsorted(time, release)) - 1)
    launch = osc.start_time(time[first:], bgood[first:], out[first:], vdd)
    final = osc.mean_over_periods(time, vbn, out, vdd)
    toggles, _ = osc.edges(time, out, vdd / 2)
    row.update({
        "first_rise_ns": (float(toggles[toggles > release][0]) - release) * 1e9,
        "launch_ns": launch * 1e9,
        "period_ns": osc.steady_period(time, out, vdd) * 1e9,
        "vbn": final,
        "vbn_late_ns": (settle_time(time, vbn, VBN_SETTLED * final, 0.0) - release) * 1e9,
        "out_high_us": high_before(time, out, vdd, release) * 1e6,
    })
    return row


def power_failures(row, limit):
    if row["bgood_rises"] != 1:
        return [f"BGOOD rises {row['bgood_rises']} times through VDD / 2, not once"]
    if row["launch_ns"] > limit * 1e9:
        return [f"the ring settles {row['launch_ns']:.1f} ns after BGOOD rises, over {limit * 1e9:g} ns"]
    return []


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_waves(path, names):
    time, traces = waveform.read_raw(path, list(names.values()))
    return time, dict(zip(names, traces))


def enable_deck(design, corner, points, stop, period, options=""):
    tail = tail_device(CELLS["delay_cell"].read_text())
    return fill(ENABLE_DECK, {
        "models": "\n".join(kit.model_lines(corner)), "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
        "options": options, **cell_fields(), "enable": pwl(points),
        "nodeset": ring_nodeset(design, corner.temp, corner.vdd), "tail": tail,
        "step": f"{period / STEPS_PER_PERIOD:.4g}", "stop": f"{stop:.6g}",
        "largest": f"{period / STEPS_PER_PERIOD:.4g}",
    }), tail


def run_enable_deck(deck, tail, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / ENABLE_WAVES
    waves.unlink(missing_ok=True)
    spice.run(deck, folder, "enable")
    return read_waves(waves, {"en": "v(en)", "out": "v(out)", "vbn": "v(xdut.vbn)", "tail": f"i({tail})"})


def enable_run(design, corner_name, period, folder):
    """One enable.sp run through the EN sequence at a corner."""
    corner = kit.corner(corner_name)
    points, stop = enable_sequence(corner.vdd, period)
    deck, tail = enable_deck(design, corner, points, stop, period)
    time, waves = run_enable_deck(deck, tail, folder)
    row = enable_figures(time, waves, corner.vdd, period)
    row.update({"corner": corner_name, "temp": corner.temp, "vdd": corner.vdd})
    return row


def start_run(design, corner_name, period, folder, reltol=None):
    """Start-up time in ns and steady period in ns of the osc conditions, at the default or a given reltol."""
    corner = kit.corner(corner_name)
    points, stop = single_rise(corner.vdd, period)
    options = "" if reltol is None else f".option reltol={reltol:g}"
    deck, tail = enable_deck(design, corner, points, stop, period, options)
    time, waves = run_enable_deck(deck, tail, folder)
    start = osc.start_time(time, waves["en"], waves["out"], corner.vdd)
    return start * 1e9, osc.steady_period(time, waves["out"], corner.vdd) * 1e9


def power_run(design, temp, vdd, period, folder, ramp=POWER_RAMP_S, seed=None, largest=None):
    """One ring_power_up.sp run; a seed turns on the kit's mismatch models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = common.point_corner("tt", temp, vdd)
    stop = ramp + BGOOD_WAIT_S + LAUNCH_PERIODS * period
    largest = period / STEPS_PER_PERIOD if largest is None else largest
    deck = fill(POWER_DECK, {
        "models": "\n".join(kit.model_lines(corner, mismatch=seed is not None)), "temp": f"{temp:g}",
        "options": "" if seed is None else f".option seed={seed}", "vdd": f"{vdd:g}", "ramp": f"{ramp:g}",
        **cell_fields(), "nodeset": zero_nodeset(),
        "step": f"{largest:.4g}", "stop": f"{stop:.6g}", "largest": f"{largest:.4g}",
    })
    waves = folder / POWER_WAVES
    waves.unlink(missing_ok=True)
    spice.run(deck, folder, "ring_power_up")
    time, traces = read_waves(waves, {"out": "v(out)", "vbn": "v(xdut.vbn)", "bgood": "v(xdut.bgood)"})
    row = power_figures(time, traces, vdd)
    row.update({"temp": temp, "vdd": vdd, "ramp_us": ramp * 1e6, "seed": seed})
    return row
