# ==============================================================================
# buffer.py    output buffer bench and its figures
# ==============================================================================

import re
from pathlib import Path

import numpy as np

from lewtau import LewtauError, kit, schematic, spice
from lewtau.measure import common, fill, osc, waveform

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "study" / "buffer.sp"
BIAS_CELL = ROOT / "cells" / "bias.spice"
BUFFER_CELL = ROOT / "cells" / "out_buffer.spice"
WAVES = "buffer_waves.raw"


# ------------------------------------------------------------------------------
# Points and bounds
# ------------------------------------------------------------------------------

SWING_V          = 0.4
MARGIN_V         = common.MARGIN_V
SETTLE_PERIODS   = 2
MEASURED_PERIODS = 8
STEPS_PER_PERIOD = 200
SUPPLIES_V       = (1.62, 1.98)

# Full-swing levels of OUT, as fractions of VDD
LOW_LEVEL  = 0.1
HIGH_LEVEL = 0.9

# Converter devices whose margin is held: pair, tail and mirror
CONVERTER = re.compile(r"^xm(a|b|t|pd|po)\d+$")


def points(limits=kit.LIMITS):
    """(corner, temperature, supply): each corner at its own supply and at both ends of the range."""
    found = []
    for corner in kit.corners(limits):
        for vdd in sorted({corner.vdd, *SUPPLIES_V}):
            found.append((corner.name, corner.temp, vdd))
    return found


def duty_bounds(limits=kit.LIMITS):
    """(min, max) in percent of the specification's duty cycle row."""
    low, high = kit.spec_bounds("duty_cycle", limits)
    if low is None or high is None:
        raise LewtauError("the duty_cycle row must have both a min and a max")
    return low, high


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def converter_devices(text):
    """(instance, model) of the converter devices of the out_buffer subcircuit, from its netlist."""
    found = []
    for words in schematic.body(text, "out_buffer"):
        if CONVERTER.match(words[0].lower()):
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise LewtauError(f"{words[0]} in the out_buffer subcircuit names no kit device")
            found.append((words[0].lower(), model))
    kinds = {CONVERTER.match(name).group(1) for name, _ in found}
    missing = sorted({"a", "b", "t", "pd", "po"} - kinds)
    if missing:
        raise LewtauError(f"the out_buffer subcircuit has no converter device XM{', XM'.join(missing).upper()}")
    return found


def value_name(device, model, key, prefix="xo"):
    return f"{common.inner(f'{prefix}.{device}', model)}[{key}]"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def full_swing_edges(time, signal, vdd, low=LOW_LEVEL, high=HIGH_LEVEL):
    """(rises, falls): times at which the signal completes a swing from under low VDD to over high VDD, and back.

    A rise is dated where it crosses the high level and a fall where it
    crosses the low level. A run that starts between the levels counts no
    edge until it first reaches one of them.
    """
    time, (signal,) = osc.arrays(time, signal)
    up, _ = osc.edges(time, signal, high * vdd)
    _, down = osc.edges(time, signal, low * vdd)
    events = sorted([(moment, "rise") for moment in up] + [(moment, "fall") for moment in down])
    state = "low" if signal[0] <= low * vdd else "high" if signal[0] >= high * vdd else None
    rises, falls = [], []
    for moment, kind in events:
        if kind == "rise":
            if state == "low":
                rises.append(moment)
            state = "high"
        else:
            if state == "high":
                falls.append(moment)
            state = "low"
    return np.array(rises), np.array(falls)


def toggles(time, signal, vdd, start, end):
    """Full-swing rises and falls dated inside start to end."""
    return tuple(int(np.sum((moments >= start) & (moments <= end))) for moments in full_swing_edges(time, signal, vdd))


def margins(records, devices, prefix="xo"):
    """VDS - VDSAT of every converter device at the operating point."""
    found = {}
    for device, model in devices:
        values = []
        for key in ("vds", "vdsat"):
            name = value_name(device, model, key, prefix)
            if name not in records:
                raise LewtauError(f"ngspice printed no value for {name}")
            values.append(records[name])
        vds, vdsat = values
        if vds < -1e-3:
            raise LewtauError(f"{device} runs with source and drain swapped (VDS = {vds:.3g} V)")
        found[device] = vds - vdsat
    return found


def least(values):
    """(name, value) of the least value; ties keep the first."""
    if not values:
        raise LewtauError("no values to pick the least from")
    pick = None
    for name, value in values.items():
        if not np.isfinite(value):
            raise LewtauError(f"{name} has a value that is not finite")
        if pick is None or value < pick[1]:
            pick = (name, value)
    return pick


def check_bias(records, vdd):
    """The bias cell must be at its working point before the buffer is judged."""
    for key in ("v(vbn)", "v(vref)", "v(bgood)"):
        if key not in records:
            raise LewtauError(f"ngspice printed no value for {key}")
        if not -common.RAIL_V <= records[key] <= vdd + common.RAIL_V:
            raise LewtauError(f"{key} is {records[key]:.4g} V, outside the rails: the bias is in a spurious state")
    if not common.within(records["v(vbn)"], common.VBN_V) or records["v(bgood)"] < common.BGOOD_FRACTION * vdd:
        raise LewtauError(f"the bias is not at its working point (VBN {records['v(vbn)']:.3f} V, "
                          f"BGOOD {records['v(bgood)']:.3f} V)")


def figures(records, devices, time, out, vdd, period):
    """Margins, toggles and duty of one run, from its records and waveforms."""
    check_bias(records, vdd)
    found = margins(records, devices)
    device, margin = least(found)
    end = float(time[-1])
    rises, falls = toggles(time, out, vdd, end - MEASURED_PERIODS * period, end)
    duty, duty_error = None, None
    try:
        duty = 100 * osc.duty(time, out, vdd, MEASURED_PERIODS - 1)
    except LewtauError as error:
        duty_error = str(error)
    return {"vbn": records["v(vbn)"], "margins": found, "worst_device": device, "worst_margin": margin,
            "rises": rises, "falls": falls, "duty_pct": duty, "duty_error": duty_error}


def failures(row, bounds):
    found = []
    low, high = MEASURED_PERIODS - 1, MEASURED_PERIODS + 1
    for kind in ("rises", "falls"):
        if not low <= row[kind] <= high:
            found.append(f"OUT {kind} {row[kind]} times full swing in {MEASURED_PERIODS} periods, "
                         f"not {low} to {high}")
    if row["duty_pct"] is None:
        found.append(f"no duty cycle: {row['duty_error']}")
    elif not bounds[0] <= row["duty_pct"] <= bounds[1]:
        found.append(f"duty cycle {row['duty_pct']:.2f}% outside {bounds[0]:g} to {bounds[1]:g}%")
    if row["worst_margin"] < MARGIN_V:
        found.append(f"{row['worst_device']} margin {row['worst_margin']:.3f} V < {MARGIN_V} V")
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def nodeset(design, temp, vdd):
    return common.stored_nodeset(design, temp, vdd, lambda net: [common.port_name(net, "xb")])


def run(design, corner_name, temp, vdd, period, folder):
    """One buffer.sp run at a corner, temperature and supply, driven at the given period."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = common.point_corner(corner_name, temp, vdd)
    text = BUFFER_CELL.read_text()
    devices = converter_devices(text)
    prints = ["print v(vbn) v(vref) v(bgood)"]
    prints += [f"print {value_name(device, model, key)}" for device, model in devices for key in ("vds", "vdsat")]
    deck = fill(DECK, {
        "models": "\n".join(kit.model_lines(corner)), "temp": f"{temp:g}",
        "bias": str(BIAS_CELL), "buffer": str(BUFFER_CELL), "vdd": f"{vdd:g}",
        "common": f"{vdd - SWING_V / 2:g}", "amplitude": f"{SWING_V / 2:g}", "frequency": f"{1 / period:.6g}",
        "nodeset": nodeset(design, temp, vdd), "prints": "\n".join(prints),
        "step": f"{period / STEPS_PER_PERIOD:.4g}", "stop": f"{(SETTLE_PERIODS + MEASURED_PERIODS) * period:.6g}",
    })

    # Waveforms left by an earlier run must never stand in for this one
    waves = folder / WAVES
    waves.unlink(missing_ok=True)
    log = spice.run(deck, folder, "buffer", expect=(spice.BEGIN, spice.END))
    time, (out,) = waveform.read_raw(waves, ["v(out)"])
    row = figures(spice.records(log), devices, time, out, vdd, period)
    row.update({"corner": corner_name, "temp": temp, "vdd": vdd, "period_ns": period * 1e9})
    return row
