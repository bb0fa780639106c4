# ==============================================================================
# out_buffer.py    output buffer sizing against the ring frequency
# ==============================================================================

import argparse
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lewtau import LewtauError, analysis, files, kit, ring, spice
from lewtau.measure import osc
from lewtau.measure.waveform import read_raw
from lewtau.schematic import body
from lewtau.schematic import out_buffer as schematic
from lewtau.sizing import delay_cell as cell_sizing

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

STAGES            = 4
SWING_V           = cell_sizing.SWING_V
MIRROR_RATIO      = 4.0
BANDWIDTH_RATIO   = 5.0
SLEW_SHARE        = 0.10
MARGIN_V          = 0.15
SWITCH_DROP_V     = 0.030
FINGER_LIMIT      = 12
LOAD_F            = 20e-15
SUPPLIES_V        = (1.62, 1.98)
JOBS              = 3
SETTLE_PERIODS    = 2
DUTY_PERIODS      = 5
STEPS_PER_PERIOD  = 400
DUTY_WAVES        = "duty_waves.raw"
RATIO_FINGERS     = 4

DELAY_DESIGN = files.ROOT / "designs" / "delay_cell.toml"

# Converter devices held to the saturation margin, and every device whose
# operating point the sizing reads; the gates and the hold stay out because
# an off logic device can show a small negative capacitance.
# The input pair and the tail are held to the margin. At the balanced point
# X sits at D's level, so the mirror's margin is the pfet_01v8_lvt threshold,
# near zero at ff, 125 C; it is printed but not held, because X is the high
# gain node and swings between the rails once the input is steered.
CONVERTER = ("xma", "xmb", "xmt")
MIRROR    = ("xmpd", "xmpo")
READ      = CONVERTER + MIRROR + ("xmda", "xmdb", "xms", "xmcp", "xmcq", "xmcw", "xmcn", "xmck")


# ------------------------------------------------------------------------------
# Ring frequency at every corner
# ------------------------------------------------------------------------------

@dataclass
class RingCorner:
    corner: kit.Corner
    frequency: float
    tail_current: float
    amplitude: float


def ring_corner(delay_design, corner, folder):
    """Declared four-stage frequency, tail current and differential node amplitude at a corner."""
    stage, tail_current = cell_sizing.predict(delay_design, corner, Path(folder))
    ring_stage = ring.RingStage.from_stage(stage)
    prediction = ring.predict(ring_stage, STAGES)
    if not prediction.oscillates:
        raise LewtauError(f"the four-stage ring is predicted at rest at {corner.name}")
    amplitude = SWING_V * ring.describing_amplitude(STAGES, ring_stage.gain)
    return RingCorner(corner, prediction.declared, tail_current, amplitude)


def _ring_job(arguments):
    return ring_corner(*arguments)


def fastest(rings):
    """The corner with the highest declared ring frequency."""
    if not rings:
        raise LewtauError("no ring corner to choose from")
    return max(rings, key=lambda entry: entry.frequency)


# ------------------------------------------------------------------------------
# Buffer operating point
# ------------------------------------------------------------------------------

def devices_of(design):
    """Instance names of the rendered buffer that the sizing reads, lower case, under xdut."""
    return [f"xdut.{words[0].lower()}" for words in body(schematic.text(design), "out_buffer")
            if words[0].lower().rstrip("0123456789") in READ]


def buffer_circuit(cell_path, delay_design, corner, tail_current, vdd=None):
    """The buffer with both inputs at the ring's common mode, VBN from a copy of the ring's tail."""
    vdd = corner.vdd if vdd is None else vdd
    common_mode = vdd - SWING_V / 2
    return "\n".join([
        f'.include "{cell_path}"',
        cell_sizing.replica_subcircuit(delay_design),
        f"VDD VDD 0 {vdd}",
        f"VEN EN 0 {vdd}",
        f"VBG BGOOD 0 {vdd}",
        f"VIP INP 0 {common_mode}",
        f"VIN INN 0 {common_mode}",
        f"VHOLD HOLD 0 {vdd - SWING_V}",
        f"IREF VDD VBN {tail_current}",
        "XREF VBN VBN 0 VDD delay_cell_replica",
        "XDUT VDD 0 EN BGOOD VBN INP INN HOLD OUT out_buffer",
        f"COUT OUT 0 {LOAD_F}",
    ])


def operating_point(design, delay_design, corner, tail_current, folder, vdd=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / "out_buffer.spice"
    cell_path.write_text(schematic.text(design))
    circuit = buffer_circuit(cell_path, delay_design, corner, tail_current, vdd)
    return spice.operating_point(circuit, corner, devices_of(design), folder)


def group(point, prefix):
    """Fingers of one device, by instance prefix with a finger number."""
    found = [device for name, device in point.devices.items()
             if name.startswith(f"xdut.{prefix}") and name[len(prefix) + 5:].isdigit()]
    if not found:
        raise LewtauError(f"the buffer has no device {prefix}")
    return found


# ------------------------------------------------------------------------------
# Converter time constants
# ------------------------------------------------------------------------------

@dataclass
class Converter:
    """Open-circuit time constants of the converter at its balanced point."""
    r_mirror: float
    c_mirror: float
    r_output: float
    c_output: float
    terms: dict
    gm: float
    current: float

    @property
    def tau(self):
        return sum(self.terms.values())

    @property
    def gain(self):
        return self.gm * self.r_output

    @property
    def mirror_pole(self):
        return 1.0 / (2 * math.pi * self.r_mirror * self.c_mirror)

    @property
    def oct_pole(self):
        return 1.0 / (2 * math.pi * self.tau)

    @property
    def bandwidth(self):
        """Gain-bandwidth product from the OCT pole, Hz."""
        return self.gain * self.oct_pole

    def delay(self, frequency, amplitude, step):
        """Time for the output to move by step after the input crosses zero.

        A sine input of the ring's amplitude crosses with slope 2 pi f A, and a
        one-pole stage of this bandwidth integrates it, so the output grows as
        pi GBW slope t^2.
        """
        slope = 2 * math.pi * frequency * amplitude
        return math.sqrt(step / (math.pi * self.bandwidth * slope))

    def slew(self, step):
        return self.c_output * step / self.current


def converter(point):
    """Converter time constants: node D (mirror diode), node X (output), the bridging Cgd."""
    pair_a, pair_b = group(point, "xma"), group(point, "xmb")
    dummy_a, dummy_b = group(point, "xmda"), group(point, "xmdb")
    diode, output = group(point, "xmpd"), group(point, "xmpo")
    gain_stage = point.devices["xdut.xmcp"]
    sink = [*group(point, "xmcn"), point.devices["xdut.xmck"]]

    r_mirror = 1.0 / sum(d.gm + d.gds for d in diode) if diode else math.inf
    r_mirror = analysis.parallel(r_mirror, 1.0 / sum(d.gds for d in pair_a))
    copy = point.devices["xdut.xmcq"]
    c_mirror = sum(d.cgs + d.cgb + d.cdb for d in diode) + sum(d.cgs + d.cgb for d in output) \
        + copy.cgs + copy.cgb + copy.cgd \
        + sum(d.cdd for d in pair_a) + sum(d.cdb + d.csb + d.cgd + d.cgs for d in dummy_a)

    r_output = 1.0 / (sum(d.gds for d in output) + sum(d.gds for d in pair_b))
    r_gain = 1.0 / (gain_stage.gds + sum(d.gds for d in sink))
    c_output = sum(d.cdd - d.cgd for d in output) + sum(d.cdd for d in pair_b) \
        + sum(d.cdb + d.csb + d.cgd + d.cgs for d in dummy_b) + gain_stage.cgs + gain_stage.cgb

    c_bridge = sum(d.cgd for d in output)
    terms = {
        "mirror": r_mirror * c_mirror,
        "output": r_output * c_output,
        "mirror_bridge": analysis.gate_drain_resistance(r_mirror, sum(d.gm for d in output), r_output) * c_bridge,
        "gain_bridge": analysis.gate_drain_resistance(r_output, gain_stage.gm, r_gain) * gain_stage.cgd,
    }
    return Converter(r_mirror=r_mirror, c_mirror=c_mirror, r_output=r_output, c_output=c_output, terms=terms,
                     gm=sum(d.gm for d in pair_b), current=sum(d.id for d in group(point, "xmt")))


def duty_circuit(cell_path, delay_design, entry):
    """The buffer driven by a sine pair of the ring's amplitude and frequency at one corner."""
    vdd = entry.corner.vdd
    common_mode = vdd - SWING_V / 2
    half = entry.amplitude / 2
    return "\n".join([
        f'.include "{cell_path}"',
        cell_sizing.replica_subcircuit(delay_design),
        f"VDD VDD 0 {vdd}",
        f"VEN EN 0 {vdd}",
        f"VBG BGOOD 0 {vdd}",
        f"VIP INP 0 SIN({common_mode} {half} {entry.frequency})",
        f"VIN INN 0 SIN({common_mode} {-half} {entry.frequency})",
        f"VHOLD HOLD 0 {vdd - SWING_V}",
        f"IREF VDD VBN {entry.tail_current}",
        "XREF VBN VBN 0 VDD delay_cell_replica",
        "XDUT VDD 0 EN BGOOD VBN INP INN HOLD OUT out_buffer",
        f"COUT OUT 0 {LOAD_F}",
    ])


def duty_run(design, delay_design, entry, folder):
    """Duty cycle at OUT for a sine input at one ring corner."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / "out_buffer.spice"
    cell_path.write_text(schematic.text(design))
    period = 1.0 / entry.frequency
    stop = (SETTLE_PERIODS + DUTY_PERIODS + 1) * period
    control = [f"tran {period / STEPS_PER_PERIOD:.4g} {stop:.4g}", f"write {DUTY_WAVES} v(out)", "quit"]
    deck = spice._deck(f"buffer duty at {entry.corner.name}", duty_circuit(cell_path, delay_design, entry),
                       entry.corner, "sky130A", control)
    spice.run(deck, folder, "duty")
    time, (output,) = read_raw(folder / DUTY_WAVES, ["v(out)"])
    return osc.duty(time, output, entry.corner.vdd, DUTY_PERIODS)


def _duty_job(arguments):
    return duty_run(*arguments)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margins(point, prefixes=CONVERTER):
    """VDS - VDSAT of the named converter devices at the balanced point."""
    result = {}
    for name, device in point.devices.items():
        prefix = name.split(".")[-1].rstrip("0123456789")
        if prefix in prefixes:
            result[name.split(".")[-1]] = device.vds - device.vdsat
    return result


def worst_margin(values):
    if not values:
        raise LewtauError("no converter margin to judge")
    name = min(values, key=values.get)
    return name, values[name]


def judge_margins(rows):
    """Worst converter margin as (corner, temp, vdd, device, margin) and the least mirror margin over the rows."""
    worst = min(((name, temp, vdd, *worst_margin(values)) for name, temp, vdd, values, _ in rows),
                key=lambda row: row[4])
    mirror = min(row[4] for row in rows)
    if worst[4] < MARGIN_V:
        raise LewtauError(f"{worst[3]} keeps {worst[4]:.3f} V over saturation at {worst[0]} {worst[1]:g} C "
                          f"{worst[2]:g} V, under {MARGIN_V} V")
    return worst, mirror


def margin_points(corners):
    """Every corner at both supplies with its own temperature, plus the two named extremes."""
    points = [(corner, vdd) for corner in corners for vdd in SUPPLIES_V]
    points.append((cell_sizing.HEADROOM_HOT, cell_sizing.HEADROOM_HOT.vdd))
    points.append((cell_sizing.GAIN_CORNER, cell_sizing.GAIN_CORNER.vdd))
    return points


def _margin_job(arguments):
    design, delay_design, corner, vdd, folder = arguments
    fits = cell_sizing.fit_resistors(corner, Path(folder) / "fit")
    r_load = fits["xhigh"].head + fits["xhigh"].per_um * delay_design["load"]["xhigh_l"] \
        + fits["high"].head + fits["high"].per_um * delay_design["load"]["high_l"]
    point = operating_point(design, delay_design, corner, SWING_V / r_load, Path(folder) / "op", vdd)
    return corner.name, corner.temp, vdd, margins(point), worst_margin(margins(point, MIRROR))[1]


# ------------------------------------------------------------------------------
# Sizing loop
# ------------------------------------------------------------------------------

def meets(stage, target):
    """Reasons the converter misses the target ring; empty when it meets it."""
    period = 1.0 / target.frequency
    reasons = []
    if stage.mirror_pole < MIRROR_RATIO * target.frequency:
        reasons.append(f"mirror pole {stage.mirror_pole / 1e6:.0f} MHz under {MIRROR_RATIO:g} x the ring")
    if stage.bandwidth < BANDWIDTH_RATIO * target.frequency:
        reasons.append(f"gain-bandwidth {stage.bandwidth / 1e6:.0f} MHz under {BANDWIDTH_RATIO:g} x the ring")
    if stage.slew(SWING_V) > SLEW_SHARE * period:
        reasons.append(f"slew time {stage.slew(SWING_V) * 1e12:.0f} ps over {SLEW_SHARE:.0%} of the period")
    return reasons


def converter_tail(stage_at, target, log=print):
    """Fewest converter tail fingers, up to FINGER_LIMIT, whose stage meets the target ring, and that stage."""
    for fingers in range(1, FINGER_LIMIT + 1):
        stage = stage_at(fingers)
        reasons = meets(stage, target)
        log(f"converter tail {fingers} fingers: {stage.current * 1e6:.1f} uA, "
            f"mirror pole {stage.mirror_pole / 1e6:.0f} MHz, GBW {stage.bandwidth / 1e9:.2f} GHz"
            + (f" ({'; '.join(reasons)})" if reasons else ""))
        if not reasons:
            return fingers, stage
    raise LewtauError(f"the converter misses the ring up to {FINGER_LIMIT} tail fingers: {reasons[0]}")


def ratio_choices():
    """Pull-down mirror finger counts as (diode, sink), each from 1 to RATIO_FINGERS."""
    return [(diode, sink) for diode in range(1, RATIO_FINGERS + 1) for sink in range(1, RATIO_FINGERS + 1)]


def pick_ratio(choices, duties):
    """Choice whose worse duty error of the two corners is least, fewer fingers on a tie, with its two duties.

    duties holds the fastest and then the slowest corner's duty of each choice in turn.
    """
    errors = {choice: max(abs(duties[2 * index] - 0.5), abs(duties[2 * index + 1] - 0.5))
              for index, choice in enumerate(choices)}
    best = min(choices, key=lambda choice: (round(errors[choice], 4), sum(choice)))
    chosen = choices.index(best)
    return best, (duties[2 * chosen], duties[2 * chosen + 1])


def switch_drop(point):
    """Drop across the converter switch, held to SWITCH_DROP_V."""
    drop = point.nodes["xdut.st"]
    if drop > SWITCH_DROP_V:
        raise LewtauError(f"the converter switch drops {drop * 1e3:.1f} mV, over {SWITCH_DROP_V * 1e3:.0f} mV")
    return drop


def size(design, folder, jobs=JOBS, log=print):
    """Size the buffer in place and return (design, report)."""
    folder = Path(folder)
    delay_design = files.read_design(DELAY_DESIGN)
    corners = kit.corners()

    # ring at every corner
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        rings = list(pool.map(_ring_job, [(delay_design, corner, folder / "ring" / corner.name)
                                          for corner in corners]))
    target = fastest(rings)
    period = 1.0 / target.frequency
    for entry in rings:
        log(f"ring at {entry.corner.name}: {entry.frequency / 1e6:.1f} MHz, I_T {entry.tail_current * 1e6:.1f} uA")
    log(f"fastest corner {target.corner.name}: {target.frequency / 1e6:.1f} MHz, "
        f"amplitude {target.amplitude * 1e3:.0f} mV")

    # hold sinks one tail current
    unit = design["unit"]
    design["hold"]["tail_fingers"] = round(delay_design["tail"]["w"] / unit["w"])
    if unit["l"] != delay_design["tail"]["l"]:
        raise LewtauError(f"the unit finger length {unit['l']} um must equal the tail's {delay_design['tail']['l']} um")

    # converter current for its poles
    def stage_at(fingers):
        design["converter"]["tail_fingers"] = fingers
        return converter(operating_point(design, delay_design, target.corner, target.tail_current,
                                         folder / "converter"))

    design["converter"]["tail_fingers"], stage = converter_tail(stage_at, target, log)

    # pull-down mirror ratio for the duty cycle nearest 50% at the fastest and the slowest corner
    slowest = min(rings, key=lambda entry: entry.frequency)
    choices = ratio_choices()
    jobs_list = []
    for diode, sink in choices:
        trial = {**design, "gain": {**design["gain"], "diode_fingers": diode, "sink_fingers": sink}}
        jobs_list += [(trial, delay_design, entry, folder / "duty" / f"{diode}_{sink}_{entry.corner.name}")
                      for entry in (target, slowest)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        duties = list(pool.map(_duty_job, jobs_list))
    for index, (diode, sink) in enumerate(choices):
        log(f"pull-down {sink}:{diode} fingers: duty {duties[2 * index]:.1%} at {target.corner.name}, "
            f"{duties[2 * index + 1]:.1%} at {slowest.corner.name}")
    best, duty = pick_ratio(choices, duties)
    design["gain"]["diode_fingers"], design["gain"]["sink_fingers"] = best
    point = operating_point(design, delay_design, target.corner, target.tail_current, folder / "sized")

    # switch drop at the fastest corner
    drop = switch_drop(point)

    # saturation margins at every corner and both supplies
    points = margin_points(corners)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(_margin_job, [(design, delay_design, corner, vdd,
                                            folder / "margin" / f"{corner.name}_{vdd:g}")
                                           for corner, vdd in points]))
    for name, temp, vdd, values, mirror_margin in rows:
        device, value = worst_margin(values)
        log(f"margin at {name} {temp:g} C {vdd:g} V: {value:.3f} V ({device}), mirror {mirror_margin:.3f} V")
    worst, mirror = judge_margins(rows)

    report = {
        "rings": rings, "target": target, "slowest": slowest, "stage": stage, "duty": duty,
        "drop": drop, "worst": worst, "mirror": mirror, "period": period,
    }
    return design, report


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def design_text(design, report):
    stage, target = report["stage"], report["target"]
    sections = [("cell", {"name": "out_buffer"})]
    for section in schematic.SECTIONS:
        keys = schematic.SECTIONS[section][0]
        sections.append((section, {key: design[section][key] for key in keys}))
    prediction = {
        "corner": target.corner.name,
        "ring_mhz": target.frequency / 1e6,
        "ring_amplitude_mv": target.amplitude * 1e3,
        "converter_ua": stage.current * 1e6,
        "converter_gain": stage.gain,
        "mirror_pole_mhz": stage.mirror_pole / 1e6,
        "oct_pole_mhz": stage.oct_pole / 1e6,
        "bandwidth_mhz": stage.bandwidth / 1e6,
        "delay_ps": stage.delay(target.frequency, target.amplitude, SWING_V) * 1e12,
        "period_ps": report["period"] * 1e12,
        "slew_ps": stage.slew(SWING_V) * 1e12,
        "c_output_ff": stage.c_output * 1e15,
        "c_mirror_ff": stage.c_mirror * 1e15,
        "duty_fastest_pct": report["duty"][0] * 100,
        "slowest_corner": report["slowest"].corner.name,
        "duty_slowest_pct": report["duty"][1] * 100,
        "switch_drop_mv": report["drop"] * 1e3,
        "worst_margin_v": report["worst"][4],
        "worst_margin_device": report["worst"][3],
        "worst_margin_at": f"{report['worst'][0]} {report['worst'][1]:g} C {report['worst'][2]:g} V",
        "mirror_margin_v": report["mirror"],
    }
    prediction.update({f"oct_{name}_ps": value * 1e12 for name, value in stage.terms.items()})
    sections.append(("prediction", prediction))
    sections.append(("ring", {f"{entry.corner.name}_mhz": entry.frequency / 1e6 for entry in report["rings"]}))
    return files.design_text("out_buffer.toml", "sized output buffer, enable gating and hold",
                               "lewtau.sizing (make size-buffer)", sections)


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau size out-buffer",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Size the output buffer's converter and gain stage from ngspice "
                                                 "operating points against the ring frequency at the fastest "
                                                 "corner, with the converter's saturation margins checked at "
                                                 "every corner and both supplies.")
    parser.add_argument("design", help="start design file, such as designs/out_buffer.start.toml")
    parser.add_argument("output", help="sized design file to write, such as designs/out_buffer.toml")
    parser.add_argument("--folder", default="build/buffer/sizing", help="run folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    files.writable(arguments.output)
    design, report = size(files.read_design(arguments.design), arguments.folder, arguments.jobs)
    files.write_text(arguments.output, design_text(design, report))
    print(f"wrote {arguments.output}: converter {report['stage'].current * 1e6:.1f} uA, "
          f"{design['gain']['sink_fingers']} sink fingers, worst margin {report['worst'][4]:.3f} V")
    return 0
