# ==============================================================================
# predict.py    predictor proof against ngspice
# ==============================================================================

import argparse
import math
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lewtau import LewtauError, analysis, files, ring, spice
from lewtau import kit as pdk
from lewtau.measure import fill
from lewtau.measure.waveform import read_raw, rising_crossings, window_mean
from lewtau.schematic.ring_core import ring_stages
from lewtau.sizing import delay_cell as sizing
from lewtau.study.delay_cell import ring_header

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "study" / "cs_stage_ac.sp"
FOLDER = ROOT / "build" / "predict" / "cs_stage"

# Names in the bench
DEVICE          = "xm1"
NEXT_GATE       = "xnext"
SOURCE_RESISTOR = "xrs"
LOAD_RESISTOR   = "xrl"
SUPPLY          = "vdd"
OUTPUT          = "out"

# Proof limits
EXACT_LIMIT  = 0.05
OCT_LIMIT    = 0.15
GAIN_LIMIT   = 0.02
MILLER_MOVE  = 2.0
SOURCE_FLOOR = 100e3
GAIN_FLOOR   = 10.0

# Sense voltage across the copy of the source resistor, V
SENSE_V = 0.01


# ------------------------------------------------------------------------------
# Bench text
# ------------------------------------------------------------------------------

def bench_text(corner, kit="sky130A", header=True):
    fields = {
        "header": "\n".join([*pdk.model_lines(corner, kit), f".temp {corner.temp:g}"]) if header else "",
        "vdd": f"{corner.vdd:g}",
    }
    return fill(BENCH, fields)


def stage_circuit(text):
    """The bench without its title line and from .control on."""
    lines = text.splitlines()[1:]
    for index, line in enumerate(lines):
        if re.match(r"^\s*\.control\b", line, re.IGNORECASE):
            return "\n".join(lines[:index]) + "\n"
    raise LewtauError(f"{BENCH.name} has no .control block")


def resistor_card(circuit, name):
    """Model and parameters of a three-terminal resistor instance."""
    found = re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$", circuit, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise LewtauError(f"{BENCH.name} has no resistor {name}")
    return found[1], found[2].strip()


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def passives(circuit, corner, folder, kit="sky130A"):
    """Source resistance and the kit resistors' parasitics on the gate and output."""
    model, parameters = resistor_card(circuit, SOURCE_RESISTOR)

    # The source resistor carries no DC current in the stage, so its value is
    # read from a copy with a small sense voltage across it.
    # The kit puts half of each resistor's parasitic at each end, xc1 at r1,
    # and ngspice 45 prints that capacitance with m = 0.5 already applied.
    names = {
        "sense": "i(vsense)",
        "c_source": f"@c.{SOURCE_RESISTOR}.xc1.c0[capacitance]",
        "c_load": f"@c.{LOAD_RESISTOR}.xc1.c0[capacitance]",
    }
    deck = "\n".join([
        "* common-source stage passives",
        *pdk.model_lines(corner, kit),
        f".temp {corner.temp:g}",
        circuit,
        f"vsense sense 0 {SENSE_V}",
        f"xsense sense 0 0 {model} {parameters}",
        ".control",
        "op",
        *[f"print {expression}" for expression in names.values()],
        ".endc",
        ".end",
    ])
    values = spice.printed_values(spice.run(deck, folder, "passives"), list(names.values()))
    current = -values[names["sense"]]
    if not current > 0:
        raise LewtauError(f"the sense copy of {SOURCE_RESISTOR} carries {current:.3e} A")
    return {
        "r_source": SENSE_V / current,
        "c_source": values[names["c_source"]],
        "c_load": values[names["c_load"]],
    }


def simulate(corner, folder, kit="sky130A"):
    """Mid-band gain and -3 dB frequency from the bench's .ac run."""
    log = spice.run(bench_text(corner, kit), folder, "cs_stage_ac", expect=(spice.BEGIN, spice.END))
    values = spice.records(log)
    missing = [key for key in ("a0", "f3db") if key not in values]
    if missing:
        raise LewtauError(f"{BENCH.name} printed no {', '.join(missing)}")
    if not (values["a0"] > 0 and values["f3db"] > 0):
        raise LewtauError(f"{BENCH.name} printed a0 = {values['a0']:g}, f3db = {values['f3db']:g}")
    return values["a0"], values["f3db"]


def stage(corner, folder, kit="sky130A"):
    """CommonSource of the bench from its .op and passives."""
    folder = Path(folder)
    circuit = stage_circuit(bench_text(corner, kit, header=False))
    point = spice.operating_point(circuit, corner, [DEVICE, NEXT_GATE], folder / "op", kit)
    values = passives(circuit, corner, folder / "passives", kit)

    supply = -point.currents.get(SUPPLY, math.nan)
    if not supply > 0 or OUTPUT not in point.nodes:
        raise LewtauError(f"the op of {BENCH.name} has no current in {SUPPLY} or no node {OUTPUT}")
    r_load = (point.nodes[SUPPLY] - point.nodes[OUTPUT]) / supply

    return analysis.common_source(
        point.devices[DEVICE], values["r_source"], r_load,
        inputs={"source_resistor": values["c_source"]},
        outputs={"next_gate": point.devices[NEXT_GATE].cgg, "load_resistor": values["c_load"]},
        name=DEVICE,
    )


# ------------------------------------------------------------------------------
# Proof
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    name: str
    value: float
    limit: str
    passed: bool


def error(predicted, simulated):
    return predicted / simulated - 1


def within(predicted, simulated, limit):
    return abs(error(predicted, simulated)) <= limit


@dataclass(frozen=True)
class Proof:
    stage: analysis.CommonSource
    gain: float
    f3db: float
    corner: str = "tt"

    def frequencies(self):
        """Predicted -3 dB frequencies in Hz, by method."""
        return {
            "exact two-pole": self.stage.response().bandwidth(),
            "OCT 1 / b1": self.stage.oct_frequency(),
            "Miller, input pole": self.stage.miller_frequency(),
            "OCT, Miller factor dropped": self.stage.unmultiplied_frequency(),
        }

    def move(self):
        """How far the OCT prediction moves when the Miller factor is dropped."""
        return self.stage.unmultiplied_frequency() / self.stage.oct_frequency()

    def checks(self):
        frequencies = self.frequencies()
        exact = frequencies["exact two-pole"]
        oct_ = frequencies["OCT 1 / b1"]
        return [
            Check("source resistance", self.stage.rs, f">= {SOURCE_FLOOR / 1e3:g} kOhm",
                  self.stage.rs >= SOURCE_FLOOR),
            Check("gm RL'", self.stage.gain, f">= {GAIN_FLOOR:g}", self.stage.gain >= GAIN_FLOOR),
            Check("gm RL' against ngspice", error(self.stage.gain, self.gain), f"{GAIN_LIMIT:.0%}",
                  within(self.stage.gain, self.gain, GAIN_LIMIT)),
            Check("exact two-pole", error(exact, self.f3db), f"{EXACT_LIMIT:.0%}",
                  within(exact, self.f3db, EXACT_LIMIT)),
            Check("OCT 1 / b1", error(oct_, self.f3db), f"{OCT_LIMIT:.0%}", within(oct_, self.f3db, OCT_LIMIT)),
            Check("Miller factor dropped", self.move(), f"> {MILLER_MOVE:g}x", self.move() > MILLER_MOVE),
        ]

    def failures(self):
        return [check.name for check in self.checks() if not check.passed]


def run(corner="tt", folder=FOLDER, kit="sky130A"):
    if isinstance(corner, str):
        corner = pdk.corner(corner)
    folder = Path(folder)
    common_source = stage(corner, folder, kit)
    gain, f3db = simulate(corner, folder / "ac", kit)
    return Proof(common_source, gain, f3db, corner.name)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def terms_table(proof):
    stage = proof.stage
    resistance = {
        "gate_source": stage.rs, "source_resistor": stage.rs,
        "gate_drain": analysis.gate_drain_resistance(stage.rs, stage.gm, stage.rl),
    }
    capacitance = {"gate_source": stage.c_gs, "gate_drain": stage.c_gd, "drain": stage.c_drain,
                   **stage.inputs, **stage.outputs}
    terms = stage.oct_terms()
    total = sum(terms.values())
    lines = [f"{'capacitor':<18}{'C fF':>9}{'R kOhm':>10}{'RC ps':>10}{'share':>8}"]
    for name, tau in sorted(terms.items(), key=lambda item: -item[1]):
        lines.append(f"{name:<18}{capacitance[name] * 1e15:>9.3f}{resistance.get(name, stage.rl) / 1e3:>10.1f}"
                     f"{tau * 1e12:>10.1f}{tau / total:>8.1%}")
    lines.append(f"{'b1':<18}{'':>9}{'':>10}{total * 1e12:>10.1f}{1:>8.1%}")
    return "\n".join(lines)


def frequency_table(proof):
    lines = [f"{'method':<28}{'f-3dB MHz':>11}{'error':>9}"]
    lines.append(f"{'ngspice .ac':<28}{proof.f3db / 1e6:>11.2f}")
    for name, frequency in proof.frequencies().items():
        lines.append(f"{name:<28}{frequency / 1e6:>11.2f}{error(frequency, proof.f3db):>+9.1%}")
    return "\n".join(lines)


def checks_table(proof):
    lines = [f"{'check':<26}{'value':>12}{'limit':>12}  verdict"]
    for check in proof.checks():
        if check.name.startswith("source"):
            value = f"{check.value / 1e3:.1f} kOhm"
        elif check.name in ("exact two-pole", "OCT 1 / b1", "gm RL' against ngspice"):
            value = f"{check.value:+.2%}"
        elif check.name.startswith("Miller"):
            value = f"{check.value:.2f}x"
        else:
            value = f"{check.value:.2f}"
        lines.append(f"{check.name:<26}{value:>12}{check.limit:>12}  {'pass' if check.passed else 'FAIL'}")
    return "\n".join(lines)


def report(proof):
    stage = proof.stage
    response = stage.response()
    near, far = response.poles()
    return "\n".join([
        f"common-source proof stage at {proof.corner} ({BENCH.relative_to(ROOT)})",
        f"Rs {stage.rs / 1e3:.1f} kOhm, RL' {stage.rl / 1e3:.1f} kOhm, gm {stage.gm * 1e6:.1f} uS, "
        f"gm RL' {stage.gain:.2f} (ngspice {proof.gain:.2f})",
        f"C_M {stage.miller_capacitance() * 1e15:.2f} fF, poles {_hertz(near)} and {_hertz(far)}, "
        f"zero {_hertz(response.zero)} (gm / Cdg), 1 / b1 {response.dominant_pole / (2 * math.pi) / 1e6:.2f} MHz",
        "",
        terms_table(proof),
        "",
        frequency_table(proof),
        "",
        checks_table(proof),
    ])


def _hertz(root):
    """An s-plane root as a signed frequency in MHz, complex roots as their magnitude."""
    if isinstance(root, complex) and abs(root.imag) > 1e-9 * abs(root):
        return f"|{abs(root) / (2 * math.pi) / 1e6:.1f}| MHz"
    value = root.real if isinstance(root, complex) else root
    return f"{value / (2 * math.pi) / 1e6:+.1f} MHz"


# ------------------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------------------

RING_BENCH  = ROOT / "benches" / "study" / "ring_ideal_tail.sp"
RING_DESIGN = ROOT / "designs" / "delay_cell.toml"
CELLS       = ROOT / "cells"
RING_DONE   = "lewtau ring run done"
RING_WAVES  = "waves.raw"

# Ring runs, counted in small-signal periods
RING_JOBS         = 2
RING_JOBS_LIMIT   = 3
RUN_PERIODS       = 20
STEPS_PER_PERIOD  = 200
MEASURED_PERIODS  = 5

# Ring table limits
RING_TARGET   = 0.20
SETTLE_LIMIT  = 0.005
STAGE_SPREAD  = 0.002
REST_LIMIT_V  = 0.005
KICK_LIMIT_V  = 0.020
SUPPLY_RANGE  = (0.8, 1.2)


@dataclass(frozen=True)
class RingRun:
    """A completed ring run: its frequency, or None when the ring came to rest."""
    stages: int
    frequency: float
    current: float
    settle: float = 0.0
    spread: float = 0.0

    @property
    def oscillates(self):
        return self.frequency is not None


def ring_outputs(stages):
    return [f"{side}{index}" for index in range(1, stages + 1) for side in "PN"]


def ring_deck(stages, step, stop):
    stages = ring_stages(stages)
    outputs = ring_outputs(stages)
    fields = {
        "core_file": f"ring_core_{stages}.spice",
        "core_name": f"ring_core_{stages}",
        "outputs": " ".join(outputs),
        "probes": " ".join(f"v({node})" for node in outputs),
        "step": f"{step:.6g}",
        "stop": f"{stop:.12g}",
    }
    return fill(RING_BENCH, fields)


def run_length(prediction):
    """Print step and stop time: the small-signal period, or 2 pi tau for two stages."""
    period = 1 / prediction.small_signal if prediction.small_signal else 2 * math.pi * prediction.tau
    return period / STEPS_PER_PERIOD, RUN_PERIODS * period


def _frequency(time, signal, periods, skip=0):
    """Frequency over the last whole periods, leaving out the last skip of them."""
    crossings = rising_crossings(time, signal)
    if len(crossings) < skip + periods + 1:
        return None
    end = len(crossings) - 1 - skip
    return periods / (crossings[end] - crossings[end - periods])


def read_ring(log, data, stages, stop, tail_current):
    """RingRun of one ring run from its log and waveform file.

    A run that did not finish, a garbled or short waveform, a stage that never
    moved, a current far from N I_T, or outputs that neither oscillate steadily
    nor rest balanced are errors, never a ring that does not oscillate.
    """
    if RING_DONE not in log:
        raise LewtauError("the ring run did not finish: its log has no end marker")
    time, signals = read_raw(data, [f"v({node})" for node in ring_outputs(stages)] + ["i(VDDR)"])
    if time[-1] < stop * (1 - 1e-6):
        raise LewtauError(f"incomplete ring run: the waveform ends at {time[-1] * 1e9:.2f} ns "
                          f"of {stop * 1e9:.2f} ns")
    outputs = [signals[2 * index] - signals[2 * index + 1] for index in range(stages)]

    # every stage must answer the kick
    responses = [float(np.max(np.abs(output))) for output in outputs]
    quiet = int(np.argmin(responses))
    if responses[quiet] < KICK_LIMIT_V:
        raise LewtauError(f"stage {quiet + 1} moved only {responses[quiet] * 1e3:.1f} mV after the kick, "
                          "so the ring is not connected")

    # ring current against N I_T
    late = time >= 0.75 * stop
    current = -window_mean(time, signals[-1], (time[late][0], time[-1]))
    ratio = current / (stages * tail_current)
    if not SUPPLY_RANGE[0] <= ratio <= SUPPLY_RANGE[1]:
        raise LewtauError(f"the ring draws {current * 1e6:.1f} uA, {ratio:.2f} times N I_T")

    # at rest, balanced
    final = time >= 0.9 * stop
    offsets = [float(np.max(np.abs(output[final]))) for output in outputs]
    if max(offsets) < REST_LIMIT_V:
        return RingRun(stages, None, float(current))

    # steady oscillation, the same on every stage
    swings = [float(np.ptp(output[final])) for output in outputs]
    weakest = int(np.argmin(swings))
    frequency = _frequency(time, outputs[0], MEASURED_PERIODS)
    earlier = _frequency(time, outputs[0], MEASURED_PERIODS, skip=MEASURED_PERIODS)
    if swings[weakest] < KICK_LIMIT_V or frequency is None or earlier is None:
        raise LewtauError(f"stage {weakest + 1} ends {offsets[weakest] * 1e3:.1f} mV from balance with a swing of "
                          f"{swings[weakest] * 1e3:.1f} mV, and stage 1 has "
                          f"{len(rising_crossings(time, outputs[0])) - 1} whole periods, "
                          "so the ring neither oscillates nor rests")
    settle = abs(frequency / earlier - 1)
    if settle > SETTLE_LIMIT:
        raise LewtauError(f"the frequency moved {settle:.2%} over the last {MEASURED_PERIODS} periods, "
                          "so the ring has not settled")
    spread = 0.0
    for index, output in enumerate(outputs[1:], start=2):
        own = _frequency(time, output, MEASURED_PERIODS)
        if own is None:
            raise LewtauError(f"stage {index} has fewer than {MEASURED_PERIODS} periods")
        spread = max(spread, abs(own / frequency - 1))
    if spread > STAGE_SPREAD:
        raise LewtauError(f"the stages differ in frequency by up to {spread:.2%}")
    return RingRun(stages, float(frequency), float(current), float(settle), float(spread))


def simulate_ring(stages, header, tail_current, step, stop, folder, cell=None):
    """One ring run in its own folder, on the schematic delay cell unless cell is given."""
    folder = files.folder(folder)
    core = CELLS / f"ring_core_{stages}.spice"
    for source in (cell or CELLS / "delay_cell.spice", core):
        if not Path(source).is_file():
            raise LewtauError(f"{source} does not exist (make netlists)")
    files.write_text(folder / "header.spice", header)
    shutil.copyfile(cell or CELLS / "delay_cell.spice", folder / "delay_cell.spice")
    shutil.copyfile(core, folder / core.name)

    # A waveform left by an earlier run must never stand in for this one.
    data = folder / RING_WAVES
    data.unlink(missing_ok=True)
    log = spice.run(ring_deck(stages, step, stop), folder, "ring")
    return read_ring(log, data, stages, stop, tail_current)


def _ring_job(stages, header, tail_current, step, stop, folder, cell):
    try:
        return simulate_ring(stages, header, tail_current, step, stop, folder, cell), None
    except LewtauError as failure:
        return None, str(failure)


@dataclass(frozen=True)
class RingRow:
    prediction: ring.Prediction
    run: RingRun = None
    failure: str = None

    @property
    def simulated(self):
        return None if self.run is None else self.run.frequency

    @property
    def error(self):
        if self.prediction.declared is None or self.simulated is None:
            return None
        return error(self.prediction.declared, self.simulated)

    @property
    def outcome(self):
        if self.failure is not None or self.run is None:
            return "error"
        if self.prediction.oscillates != self.run.oscillates:
            return "disagrees"
        if not self.prediction.oscillates:
            return "agrees"
        return "pass" if abs(self.error) <= RING_TARGET else "miss"


def worst_ring(rows):
    """The row whose declared prediction misses its simulation furthest."""
    measured = [row for row in rows if row.error is not None]
    return max(measured, key=lambda row: abs(row.error)) if measured else None


def ring_failures(rows):
    return [f"ring{row.prediction.stages} {row.outcome}" for row in rows
            if row.outcome not in ("pass", "agrees")]


@dataclass(frozen=True)
class RingProof:
    corner: str
    stage: ring.RingStage
    tail_current: float
    rows: list


def ring_proof(corner="tt", folder=None, design=RING_DESIGN, jobs=RING_JOBS, stages=ring.STAGES, cell=None):
    """Declare every ring's prediction, then simulate the rings and tabulate."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= RING_JOBS_LIMIT:
        raise LewtauError(f"ring jobs must be a whole number from 1 to {RING_JOBS_LIMIT}, not {jobs!r}")
    if isinstance(corner, str):
        corner = pdk.corner(corner)
    folder = Path(folder or FOLDER.parent / "rings")
    design = files.read_design(design)
    stages = [ring_stages(count) for count in stages]

    cell_stage, tail_current = sizing.predict(design, corner, folder / "stage")
    stage = ring.RingStage.from_stage(cell_stage)
    predictions = [ring.predict(stage, count) for count in stages]

    header = ring_header(corner, design, tail_current)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_ring_job, prediction.stages, header, tail_current, *run_length(prediction),
                               folder / f"ring{prediction.stages}", cell) for prediction in predictions]
        rows = [RingRow(prediction, *future.result()) for prediction, future in zip(predictions, futures)]
    return RingProof(corner.name, stage, tail_current, rows)


def ring_table(rows):
    lines = [f"{'N':>2}  {'verdict':<20}{'small-signal MHz':>17}{'declared MHz':>14}{'simulated MHz':>15}"
             f"{'error':>9}  outcome"]
    for row in rows:
        prediction = row.prediction
        if row.run is None:
            simulated = "failed"
        elif row.run.oscillates:
            simulated = f"{row.simulated / 1e6:.1f}"
        else:
            simulated = "at rest"
        error_text = "-" if row.error is None else f"{row.error:+.1%}"
        small = "-" if prediction.small_signal is None else f"{prediction.small_signal / 1e6:.1f}"
        declared = "-" if prediction.declared is None else f"{prediction.declared / 1e6:.1f}"
        lines.append(f"{prediction.stages:>2}  {prediction.verdict:<20}{small:>17}{declared:>14}{simulated:>15}"
                     f"{error_text:>9}  {row.outcome}")
    return "\n".join(lines)


def ring_report(proof):
    stage = proof.stage
    lines = [
        f"ring table at {proof.corner} ({RING_BENCH.relative_to(ROOT)}, schematic delay cell)",
        f"I_T {proof.tail_current * 1e6:.2f} uA, RL' {stage.rl / 1e3:.2f} kOhm, gm {stage.gm * 1e6:.1f} uS, "
        f"gm RL' {stage.gain:.3f}, C_N {stage.c_node * 1e15:.2f} fF, Cgd {stage.c_gd * 1e15:.3f} fF, "
        f"Cdg {stage.c_dg * 1e15:.3f} fF",
        "",
        ring.prediction_table([row.prediction for row in proof.rows]),
        "",
        ring_table(proof.rows),
    ]
    worst = worst_ring(proof.rows)
    if worst is not None:
        lines += ["", f"worst error {worst.error:+.1%} at N = {worst.prediction.stages}, "
                      f"target {RING_TARGET:.0%}"]
    for row in proof.rows:
        if row.failure is not None:
            lines.append(f"ring{row.prediction.stages}: {row.failure}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lewtau predict", formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Print the common-source proof against an ngspice .ac run and "
                                                 "the ring table for N = 2 to 6 on the schematic delay cell.")
    parser.add_argument("--corner", default="tt", help="corner of signoff/ring.limits.toml: tt, ss, ff, sf or fs")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder of the common-source proof")
    parser.add_argument("--ring-folder", help="run folder of the ring runs (default: rings beside --folder)")
    parser.add_argument("--design", default=str(RING_DESIGN), help="sized delay cell design file")
    parser.add_argument("--jobs", type=int, default=RING_JOBS, help=f"parallel ring runs, 1 to {RING_JOBS_LIMIT}")
    arguments = parser.parse_args(argv)

    proof = run(arguments.corner, arguments.folder)
    print(report(proof))
    rings = ring_proof(arguments.corner, arguments.ring_folder or Path(arguments.folder).parent / "rings",
                       arguments.design, arguments.jobs)
    print()
    print(ring_report(rings))

    messages = []
    if proof.failures():
        messages.append(f"common-source proof failed: {', '.join(proof.failures())}")
    if ring_failures(rings.rows):
        messages.append(f"ring table failed: {', '.join(ring_failures(rings.rows))}")
    if messages:
        raise LewtauError("; ".join(messages))
    return 0


def declare(argv=None):
    """The declared ring predictions at a corner, before any ring is simulated."""
    parser = argparse.ArgumentParser(prog="lewtau ring predict", formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Print the verdict and declared frequency of every ring, "
                                                 "N = 2 to 6, from the delay cell's operating point at a corner.")
    parser.add_argument("--design", default=str(RING_DESIGN), help="sized delay cell design file")
    parser.add_argument("--corner", default="tt", help="corner of signoff/ring.limits.toml: tt, ss, ff, sf or fs")
    parser.add_argument("--folder", default="build/ring/predict", help="run folder of the operating points")
    arguments = parser.parse_args(argv)
    stage, _ = sizing.predict(files.read_design(arguments.design), pdk.corner(arguments.corner),
                              Path(arguments.folder))
    ring_stage = ring.RingStage.from_stage(stage)
    print(ring.prediction_table([ring.predict(ring_stage, stages) for stages in ring.STAGES]))
    return 0


def declared_period(design, corner, folder, stages=4):
    """1 / the declared frequency of an N-stage ring at a corner, in seconds."""
    stage, _ = sizing.predict(design, corner, Path(folder))
    prediction = ring.predict(ring.RingStage.from_stage(stage), stages)
    if not prediction.oscillates:
        raise LewtauError(f"the predictor finds that a {stages}-stage ring does not oscillate at {corner.name}")
    return 1 / prediction.declared
