# ==============================================================================
# budget.py    ring4 supply current by block against the budget
# ==============================================================================

import argparse
import re
from pathlib import Path

from lewtau import LewtauError, files, kit, spice
from lewtau.measure import fill, osc
from lewtau.measure.waveform import read_raw

ROOT = files.ROOT
DECK = ROOT / "benches" / "study" / "budget.sp"
CELLS = {name: ROOT / "cells" / f"{name}.spice" for name in ("bias", "out_buffer", "delay_cell", "ring4")}
NODESET = ROOT / "benches" / "ring4_nodeset.spice"
WAVES = "budget_waves.raw"

STEP_S   = 50e-12
PERIOD_S = 14e-9
PERIODS  = 7
ENABLE_S = 5e-9

# The hold must sink about one tail current with EN low
HOLD_RANGE = (0.7, 1.3)

# Points of the budget: tt, and ss with low passives at 1.98 V
POINTS = (("tt", 27.0, 1.80), ("ss", -40.0, 1.98))

# The budget by block, uA, at tt and at the worst point
BUDGET = {
    "tails":  (140.0, 165.0),
    "bias":   (47.0, 57.0),
    "buffer": (30.0, 40.0),
    "total":  (217.0, 262.0),
}

SUPPLIES = {"tails": "i(vdd)", "bias": "i(vddb)", "buffer": "i(vddo)"}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def split_ring(text):
    """ring4 with the bias on VDDB and the buffer on VDDO, as ring4_budget."""
    header = ".subckt ring4 VDD VSS EN OUT"
    if header not in text or ".ends ring4" not in text:
        raise LewtauError("the ring netlist holds no .subckt ring4 VDD VSS EN OUT")
    body = text.split(header)[1].split(".ends ring4")[0]
    lines, moved = [], {"bias": 0, "out_buffer": 0}
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] in moved:
            if words[1] != "VDD":
                raise LewtauError(f"{words[0]} takes {words[1]} as its first port, not VDD")
            words[1] = "VDDB" if words[-1] == "bias" else "VDDO"
            moved[words[-1]] += 1
            line = " ".join(words)
        lines.append(line)
    if moved != {"bias": 1, "out_buffer": 1}:
        raise LewtauError(f"the ring netlist must hold one bias and one out_buffer, not {moved}")
    return "\n".join([".subckt ring4_budget VDD VSS EN OUT VDDB VDDO", *lines, ".ends ring4_budget", ""])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(corner_name, temp, vdd, folder):
    """Mean current of each block over the last whole periods, uA."""
    folder = files.folder(Path(folder).resolve())
    ring = folder / "ring4_budget.spice"
    ring.write_text(split_ring(CELLS["ring4"].read_text()))
    corner = kit.Corner(corner_name, kit.corner(corner_name).process, vdd, temp,
                        kit.corner(corner_name).res, kit.corner(corner_name).cap)
    deck = fill(DECK, {
        "models": "\n".join(kit.model_lines(corner)), "temp": f"{temp:g}", "vdd": f"{vdd:g}",
        "bias": CELLS["bias"], "buffer": CELLS["out_buffer"], "delay_cell": CELLS["delay_cell"], "ring": ring,
        "nodeset": NODESET, "step": f"{STEP_S:g}", "stop": f"{ENABLE_S + PERIODS * PERIOD_S:g}",
        "enable": f"{ENABLE_S:g}", "enable_end": f"{ENABLE_S + 100e-12:g}",
    })
    spice.run(deck, folder, "budget")
    return figures(folder / WAVES, vdd)


def figures(path, vdd):
    names = ["v(en)", "v(out)", *SUPPLIES.values()]
    time, waves = read_raw(path, names)
    traces = dict(zip(names, waves))
    currents = {block: -osc.mean_over_periods(time, traces[name], traces["v(out)"], vdd) * 1e6
                for block, name in SUPPLIES.items()}
    # With EN low the tails are open, so the stages' supply carries only the
    # hold current, through the first stage's load into N1.
    currents["hold"] = -osc.standby_mean(time, traces[SUPPLIES["tails"]], traces["v(en)"], vdd) * 1e6
    for block, value in currents.items():
        if not value > 0:
            raise LewtauError(f"the {block} draw {value:.3g} uA, not a positive current")
    currents["total"] = sum(currents[block] for block in SUPPLIES)
    return currents


def hold_failures(measured, stages=4):
    """The hold's standby current against one tail current, the tails' mean."""
    for block in ("hold", "tails"):
        if block not in measured:
            raise LewtauError(f"no measured current for {block}")
    ratio = measured["hold"] / (measured["tails"] / stages)
    low, high = HOLD_RANGE
    if low <= ratio <= high:
        return []
    return [f"the hold sinks {measured['hold']:.1f} uA with EN low, {ratio:.2f} times one tail, "
            f"outside {low:g} to {high:g}"]


def over_budget(measured, column):
    """Blocks whose measured current passes the budget's column (0 tt, 1 worst)."""
    missing = [block for block in BUDGET if block not in measured]
    if missing:
        raise LewtauError(f"no measured current for {', '.join(missing)}")
    return [block for block in BUDGET if measured[block] > BUDGET[block][column]]


def table(rows):
    lines = ["| block | tt (uA) | budget tt (uA) | ss -40 C 1.98 V (uA) | budget worst (uA) |",
             "|---|---|---|---|---|"]
    for block, (typical, worst) in BUDGET.items():
        lines.append(f"| {block} | {rows[0][block]:.1f} | {typical:g} | {rows[1][block]:.1f} | {worst:g} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau study budget",
                                     description="Supply current of ring4's tails, bias and buffer at tt and at "
                                                 "ss, -40 C, 1.98 V, against the budget.")
    parser.add_argument("--folder", default="build/study/budget", help="run folder")
    arguments = parser.parse_args(argv)
    rows = [run(corner, temp, vdd, Path(arguments.folder) / re.sub(r"\W", "_", f"{corner}_{temp:g}_{vdd:g}"))
            for corner, temp, vdd in POINTS]
    print(table(rows))
    for row, (corner, temp, vdd) in zip(rows, POINTS):
        print(f"hold with EN low at {corner} {temp:g} C {vdd:g} V: {row['hold']:.1f} uA, "
              f"one tail {row['tails'] / 4:.1f} uA")
    failures = [f"{corner} {temp:g} C {vdd:g} V: {text}" for row, (corner, temp, vdd) in zip(rows, POINTS)
                for text in hold_failures(row)]
    for column, row in enumerate(rows):
        for block in over_budget(row, column):
            print(f"note: {block} {row[block]:.1f} uA is over its budget of {BUDGET[block][column]:g} uA "
                  f"at {' '.join(str(part) for part in POINTS[column])}")
    if failures:
        raise LewtauError("; ".join(failures))
    return 0
