# ==============================================================================
# mim.py    MiM set on a transient of the extracted ring
# ==============================================================================

import argparse
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lewtau import LewtauError, files, kit, spice
from lewtau.measure import osc
from lewtau.sizing import delay_cell

ROOT      = files.ROOT
DECK      = ROOT / "benches" / "osc.sp"
NODESET   = ROOT / "benches" / "ring4_nodeset.spice"
CONFIG    = ROOT / "signoff" / "ring.toml"
STAGES    = 4
CORNER    = "tt"
TOLERANCE = 0.03

# A coupling capacitor between the two outputs of one stage sees twice the
# node swing, because the outputs move in opposite senses. Coupling to the
# other ring nodes is counted once.
COMPLEMENT_FACTOR = 2.0

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


# ------------------------------------------------------------------------------
# Extracted wiring
# ------------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise LewtauError(f"{text!r} is not a SPICE number")
    unit = match.group(2).lower()
    scale = SCALE.get(unit[:1], None) if unit[:3] != "meg" else 1e6
    if scale is None:
        raise LewtauError(f"{text!r} has an unknown scale {match.group(2)!r}")
    return float(match.group(1)) * scale


def ring_nodes(stages):
    return [f"{side}{index}" for side in "pn" for index in range(1, stages + 1)]


def complement(node):
    return ("n" if node[0] == "p" else "p") + node[1:]


@dataclass
class Wiring:
    """Extracted capacitance of each ring node, in F."""
    ground: dict
    coupling: dict

    def effective(self, node):
        total = self.ground[node]
        for (first, second), value in self.coupling.items():
            if node in (first, second):
                other = second if node == first else first
                total += value * (COMPLEMENT_FACTOR if other == complement(node) else 1.0)
        return total

    def table(self):
        return {node: self.effective(node) for node in self.ground}

    def mean(self):
        values = self.table().values()
        return sum(values) / len(values)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise LewtauError(f"line {number} continues no line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))
    return lines


def wiring(text, stages=STAGES):
    """Capacitance on each ring node of an extracted netlist, to ground and between ring nodes.

    Magic names the pieces of a net split by its resistors NET__SUFFIX, so a
    piece counts for the net before the double underscore.
    """
    nodes = ring_nodes(stages)
    ground = {node: 0.0 for node in nodes}
    coupling = {}
    found = set()
    for number, line in logical_lines(text):
        if line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise LewtauError(f"capacitor on line {number} has no value: {line}")
        try:
            value = spice_number(words[3])
        except LewtauError as error:
            raise LewtauError(f"capacitor on line {number}: {error}") from None
        if value < 0:
            raise LewtauError(f"capacitor on line {number} is negative: {line}")
        ends = [word.split("__")[0].lower() for word in words[1:3]]
        ends = [end if end in nodes else None for end in ends]
        first, second = ends
        if first and second:
            found.update(ends)
            if first != second:
                key = tuple(sorted(ends))
                coupling[key] = coupling.get(key, 0.0) + value
        elif first or second:
            node = first or second
            found.add(node)
            ground[node] += value
    missing = [node for node in nodes if node not in found]
    if missing:
        raise LewtauError(f"the extracted netlist holds no capacitance on {', '.join(missing)}")
    return Wiring(ground, coupling)


# ------------------------------------------------------------------------------
# Transient on the extracted ring
# ------------------------------------------------------------------------------

def spice_settings(config=CONFIG):
    """The [spice] options and init lines of the sign-off configuration."""
    try:
        table = tomllib.loads(Path(config).read_text()).get("spice", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LewtauError(f"cannot read the ngspice settings of {config}: {error}") from None
    options, init = table.get("options", ""), table.get("init", [])
    if not isinstance(options, str) or not isinstance(init, list) or \
            not all(isinstance(line, str) for line in init):
        raise LewtauError(f"[spice] of {config} needs options as a string and init as a list of lines")
    return options, init


def osc_deck(extracted, corner, options, init=()):
    """The sign-off osc bench on the extracted ring at one corner.

    The init lines, which signoff writes to .spiceinit, open the bench's
    control block, since lewtau's own .spiceinit is fixed.
    """
    bench = DECK.read_text().splitlines()
    controls = [index for index, line in enumerate(bench) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise LewtauError(f"{DECK} needs one .control line, not {len(controls)}")
    body = bench[1:controls[0] + 1] + list(init) + bench[controls[0] + 1:]
    return "\n".join([
        f"* MiM step: {DECK.name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C on {extracted.name}",
        *kit.model_lines(corner),
        *([f".option {options}"] if options else []),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f'.include "{extracted}"',
        *body,
        "",
    ])


NODESET_LINE = re.compile(r"^(\.nodeset\s+v\()([^.)\s]+)\.([^)\s]+)(\).*)$", re.IGNORECASE)


def flat_nodesets(text):
    """Nodesets of the schematic hierarchy renamed for the flat extracted ring.

    Magic's extraction names a net inside an instance X of the ring X_NET, so
    only the bench's own instance keeps its dot.
    """
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.lower().startswith(".nodeset"):
            match = NODESET_LINE.match(line)
            if not match:
                raise LewtauError(f"nodeset line {number} is not .nodeset v(X.NET) = VALUE: {line}")
            top, net = match.group(2), match.group(3).replace(".", "_")
            line = f"{match.group(1)}{top}.{net}{match.group(4)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def measured_frequency(extracted, folder):
    corner = kit.corner(CORNER)
    folder = files.folder(Path(folder).resolve())
    (folder / NODESET.name).write_text(flat_nodesets(NODESET.read_text()))
    spice.run(osc_deck(Path(extracted).resolve(), corner, *spice_settings()), folder, "run")
    figures = dict(osc.osc_figures(folder, corner.vdd))
    value = figures.get("freq_mhz")
    if not isinstance(value, float):
        raise LewtauError(f"the extracted ring gave no frequency at {CORNER}: {value}")
    return value * 1e6


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def met(frequency):
    return abs(frequency - delay_cell.FREQUENCY_HZ) <= TOLERANCE * delay_cell.FREQUENCY_HZ


def commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return result.stdout.strip()


def run_entry(design, wires, predicted, measured, source):
    table = wires.table()
    return {
        "commit": source,
        "side_um": float(design["cap"]["w"]),
        "c_wire_mean_ff": wires.mean() * 1e15,
        "c_wire_min_ff": min(table.values()) * 1e15,
        "c_wire_max_ff": max(table.values()) * 1e15,
        "predicted_mhz": predicted / 1e6,
        "measured_mhz": measured / 1e6,
        "error_pct": 100 * (measured / delay_cell.FREQUENCY_HZ - 1),
        "met": met(measured),
    }, {node: value * 1e15 for node, value in table.items()}


def record_text(runs, nodes):
    """runs: (entry, wire table) pairs, oldest first."""
    sections = [("aim", {
        "frequency_mhz": delay_cell.FREQUENCY_HZ / 1e6,
        "tolerance_pct": TOLERANCE * 100,
        "corner": CORNER,
        "bench": "benches/osc.sp",
        "runs": len(runs),
        "met": bool(runs) and runs[-1][0]["met"],
    })]
    for number, (entry, table) in enumerate(runs, 1):
        sections.append((f"run.{number}", entry))
        sections.append((f"run.{number}.wire_ff", {node: table[node] for node in nodes}))
    return files.design_text("ring4_mim.toml", "MiM runs on the extracted ring4", "lewtau size mim (make mim)",
                             sections)


def read_runs(path, nodes):
    path = Path(path)
    if not path.exists():
        return []
    record = files.read_design(path)
    delay_cell.calibration(record)
    runs = []
    for number in range(1, len(record["run"]) + 1):
        entry = dict(record["run"][str(number)])
        table = entry.pop("wire_ff", None)
        if not isinstance(table, dict) or sorted(table) != sorted(nodes):
            raise LewtauError(f"MiM run {number} has no wiring of every node {', '.join(nodes)}")
        runs.append((entry, table))
    return runs


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau size mim",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Run the osc bench at tt on the extracted ring4, read the "
                                                 "wiring capacitance of each ring node, and add the run to the "
                                                 "MiM record that lewtau size delay-cell --extracted reads.")
    parser.add_argument("extracted", help="extracted ring4 netlist, such as build/extracted/ring4_sim.spice")
    parser.add_argument("--design", default="designs/delay_cell.toml", help="sized delay cell of the layout")
    parser.add_argument("--record", default="designs/ring4_mim.toml", help="MiM record to add the run to")
    parser.add_argument("--folder", default="build/mim", help="run folder of the ngspice runs")
    arguments = parser.parse_args(argv)

    nodes = ring_nodes(STAGES)
    extracted = Path(arguments.extracted)
    if not extracted.is_file():
        raise LewtauError(f"extracted netlist {extracted} does not exist")
    files.writable(arguments.record)
    runs = read_runs(arguments.record, nodes)
    design = files.read_design(arguments.design)
    if design["cap"]["w"] != design["cap"]["l"]:
        raise LewtauError(f"the MiM of {arguments.design} is not square")

    wires = wiring(extracted.read_text(), STAGES)
    folder = Path(arguments.folder) / f"run_{len(runs) + 1}"
    stage = delay_cell.typical_stage(design, folder / "stage", wires.mean())
    predicted = stage.frequency()
    measured = measured_frequency(extracted, folder / "osc")

    runs.append(run_entry(design, wires, predicted, measured, commit()))
    files.write_text(arguments.record, record_text(runs, nodes))
    entry = runs[-1][0]
    verdict = "meets" if entry["met"] else "misses"
    print(f"run {len(runs)}: side {entry['side_um']:g} um, wiring {entry['c_wire_mean_ff']:.1f} fF a node "
          f"({entry['c_wire_min_ff']:.1f} to {entry['c_wire_max_ff']:.1f} fF), predicted "
          f"{entry['predicted_mhz']:.2f} MHz, measured {entry['measured_mhz']:.2f} MHz, "
          f"{verdict} {delay_cell.FREQUENCY_HZ / 1e6:g} MHz +/-{TOLERANCE * 100:g}%")
    return 0 if entry["met"] else 3
