# ==============================================================================
# resistor_tc.py    ring4 drift with the stated res_xhigh_po coefficients
# ==============================================================================

import argparse
import re
from pathlib import Path

from lewtau import LewtauError, files, kit, spice
from lewtau.measure import common, fill, osc
from lewtau.sizing import mim, resistors

ROOT      = files.ROOT
DECK      = ROOT / "benches" / "study" / "resistor_tc.sp"
EXTRACTED = ROOT / "build" / "extracted" / "ring4_sim.spice"
NODESET   = ROOT / "benches" / "ring4_nodeset.spice"
CORNER    = "tt"

TEMPERATURES_C = (-40.0, 125.0)
SUPPLIES_V     = (1.62, 1.98)
READINGS       = ("kit", "stated")

# Longest period expected, as in the drift bench
PERIOD_S = 14e-9

# The deck's own test of an operating point, with EN low
STANDBY_A = (20e-6, 400e-6)
SWING_V   = (0.3, 0.5)
WAVES     = ("drift_run", "drift_27")

KIT_CELL    = "sky130_fd_pr__res_xhigh_po"
STATED      = "_stated"
BODY_MODEL  = "resstated"
CELL_NAME   = re.compile(rf"^{KIT_CELL}(?:_(\d+)p(\d+))?$", re.IGNORECASE)
BODY_LINE   = re.compile(r"^rbody\s+t1\s+t2\s+resbody\s+r\s*=", re.IGNORECASE)
RING_HEADER = re.compile(r"^\.subckt\s+ring4\s", re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# Stated body
# ------------------------------------------------------------------------------

def body_factor(coefficient, temp=resistors.REFERENCE_TEMP_C):
    """1 + tc1 (T - tnom) + tc2 (T - tnom)^2 of one model card."""
    step = temp - coefficient.tnom
    return 1 + coefficient.tc1 * step + coefficient.tc2 * step ** 2


def kit_cell(text):
    """The kit's res_xhigh_po subcircuit, from .subckt to .ends."""
    found = re.search(rf"^\.subckt\s+{KIT_CELL}\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not found:
        raise LewtauError(f"the kit's resistor models define no {KIT_CELL}")
    return found[0]


def stated_cell(text, coefficient):
    """The kit's res_xhigh_po with its body swapped for a linear resistor.

    The linear body keeps the kit's tc1, tc2 and tnom = 25 C in a model card of
    its own, and its value is rbody over the card's factor at 27 C, so that it
    equals the kit's body at 27 C and zero bias. The voltage and substrate terms
    of the kit's body equation are left out.
    """
    if not body_factor(coefficient) > 0:
        raise LewtauError(f"the stated coefficients {coefficient} give no positive resistance at 27 C")
    lines = kit_cell(text).splitlines()
    starts = [index for index, line in enumerate(lines) if BODY_LINE.match(line.strip())]
    if len(starts) != 1:
        raise LewtauError(f"{KIT_CELL} holds {len(starts)} rbody t1 t2 resbody lines, not one")
    end = starts[0] + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    body = [f"rbody t1 t2 {BODY_MODEL} r = {{rbody / {body_factor(coefficient):.10g}}}",
            f".model {BODY_MODEL} r tc1 = {coefficient.tc1:.10g} tc2 = {coefficient.tc2:.10g} "
            f"tnom = {coefficient.tnom:g}"]
    lines = lines[:starts[0]] + body + lines[end:]
    lines[0] = re.sub(rf"^(\.subckt\s+){KIT_CELL}\b", rf"\g<1>{KIT_CELL}{STATED}", lines[0], flags=re.I)
    lines[-1] = f".ends {KIT_CELL}{STATED}"
    return "\n".join(lines)


def width_cell(width_text):
    """A fixed-width cell of the stated body, as the kit's _0p69 style cells."""
    name = f"{KIT_CELL}_{width_text}{STATED}"
    width = float(width_text.replace("p", "."))
    return "\n".join([f".subckt {name} r0 r1 sub mult=1 l=1",
                      f"x0 r0 r1 sub {KIT_CELL}{STATED} l=l w={width:g} mult=mult",
                      f".ends {name}"])


# ------------------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------------------

def swap_bodies(text):
    """The extracted ring with each res_xhigh_po instance on the stated cell.

    Returns the rewritten text and the widths found, as written in the cell
    names (0p69). A bare res_xhigh_po instance gives the width "".
    """
    if not RING_HEADER.search(text) or not re.search(r"^\.ends\s+ring4\b", text, re.I | re.M):
        raise LewtauError("the netlist holds no .subckt ring4 ... .ends ring4")
    lines, widths, count = [], [], 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0].startswith("+") and "xhigh_po" in line.lower():
            raise LewtauError(f"line {number} continues a res_xhigh_po instance, which the rewrite does not join")
        if words and words[0][0] in "Xx" and any("xhigh_po" in word.lower() for word in words[1:]):
            names = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
            cell = words[names[-1]] if names else ""
            match = CELL_NAME.match(cell)
            if not match or len(names) != 4 or any("xhigh_po" in words[index].lower() for index in names[:-1]):
                raise LewtauError(f"line {number} is no res_xhigh_po instance of three ports: {line.strip()}")
            width = f"{match[1]}p{match[2]}" if match[1] else ""
            if width and width not in widths:
                widths.append(width)
            words[names[-1]] = f"{cell}{STATED}"
            line = " ".join(words)
            count += 1
        lines.append(line)
    if count == 0:
        raise LewtauError(f"the netlist holds no {KIT_CELL} instance")
    return "\n".join(lines) + "\n", widths, count


def stated_netlist(extracted_text, models_text, coefficient):
    ring, widths, count = swap_bodies(extracted_text)
    cells = [stated_cell(models_text, coefficient), *(width_cell(width) for width in widths)]
    header = f"* ring4 with {count} res_xhigh_po bodies on linear resistors with the stated coefficients"
    return "\n".join([header, *cells, ring]), count


def kit_models(kit_name="sky130A"):
    path = kit.combined(kit_name) / "continuous" / "models_resistors.spice"
    if not path.is_file():
        raise LewtauError(f"the kit's resistor models {path} do not exist")
    return path.read_text()


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def point_label(reading, temp, vdd):
    return re.sub(r"\W", "_", f"{reading}_{temp:g}_{vdd:g}".replace("-", "m"))


def deck(ring, nodeset, temp, vdd, options):
    corner = common.point_corner(CORNER, temp, vdd)
    return fill(DECK, {
        "models": "\n".join(kit.model_lines(corner)), "options": options, "temp": f"{temp:g}",
        "vdd": f"{vdd:g}", "ring": ring, "nodeset": nodeset, "period": f"{PERIOD_S:g}",
    })


def point_failures(name, draw, swing):
    """The standby draw (A) and VDD - V(VREF) (V) of one transient against the deck's test."""
    found = []
    if not STANDBY_A[0] <= draw <= STANDBY_A[1]:
        found.append(f"{name} draws {draw * 1e6:.1f} uA with EN low, outside {STANDBY_A[0] * 1e6:g} uA to "
                     f"{STANDBY_A[1] * 1e6:g} uA")
    if not SWING_V[0] <= swing <= SWING_V[1]:
        found.append(f"{name} holds VDD - V(VREF) at {swing * 1e3:.1f} mV, outside {SWING_V[0] * 1e3:g} mV to "
                     f"{SWING_V[1] * 1e3:g} mV")
    return found


def operating_points(folder, vdd):
    """Standby draw and swing of both transients; a point that fails the test is an error."""
    found = {}
    for name in WAVES:
        time, waves, level = osc.read_run(Path(folder) / f"{name}.raw", vdd)
        draw = osc.standby_mean(time, waves["idd"], waves["en"], level)
        swing = osc.standby_mean(time, waves["vdd"] - waves["vref"], waves["en"], level)
        problems = point_failures(name, draw, swing)
        if problems:
            raise LewtauError("; ".join(problems))
        found[f"standby_ua_{name.split('_')[1]}"] = draw * 1e6
        found[f"swing_mv_{name.split('_')[1]}"] = swing * 1e3
    return found


def run(arguments):
    """One drift run; returns its row, with a LewtauError for a figure that failed."""
    reading, temp, vdd, ring, folder, options = arguments
    folder = files.folder(Path(folder).resolve())
    nodeset = folder / NODESET.name
    nodeset.write_text(mim.flat_nodesets(NODESET.read_text()))
    row = {"reading": reading, "temp": temp, "vdd": vdd}
    try:
        spice.run(deck(ring, nodeset, temp, vdd, options), folder, "run")
        row.update(osc.drift_figures(folder, vdd, temp))
        row.update(operating_points(folder, vdd))
    except LewtauError as error:
        row["drift_pct"] = error
    return row


def prepare(extracted, folder):
    """The two ring netlists of the study, written into folder."""
    extracted = Path(extracted)
    if not extracted.is_file():
        raise LewtauError(f"extracted netlist {extracted} does not exist; run make {EXTRACTED.relative_to(ROOT)}")
    coefficient = resistors.stated_coefficients()["xhigh_body"]
    text, count = stated_netlist(extracted.read_text(), kit_models(), coefficient)
    stated = files.folder(folder) / "ring4_stated.spice"
    stated.write_text(text)
    return {"kit": extracted.resolve(), "stated": stated.resolve()}, coefficient, count


def failures(rows):
    found = []
    for row in rows:
        for key in ("f_run_mhz", "f_27_mhz", "drift_pct", "standby_ua_run", "standby_ua_27"):
            if not isinstance(row.get(key), float):
                found.append(f"{row['reading']} {row['temp']:g} C {row['vdd']:g} V: {key} {row.get(key)}")
                break
    return found


def table(rows):
    def cell(value, form):
        return format(value, form) if isinstance(value, float) else "none"

    lines = ["| reading | temp (C) | vdd (V) | f(T) (MHz) | f(27 C) (MHz) | drift (%) | standby, T / 27 C (uA) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['reading']} | {row['temp']:g} | {row['vdd']:g} | {cell(row.get('f_run_mhz'), '.2f')} | "
                     f"{cell(row.get('f_27_mhz'), '.2f')} | {cell(row.get('drift_pct'), '+.2f')} | "
                     f"{cell(row.get('standby_ua_run'), '.1f')} / {cell(row.get('standby_ua_27'), '.1f')} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau study resistor-tc",
                                     description="Drift of the extracted ring4 at tt with the res_xhigh_po body as "
                                                 "ngspice simulates the kit model and with the stated tc1 and tc2 "
                                                 "on an equal linear resistor, at -40 C and 125 C, 1.62 V and 1.98 V.")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="extracted ring4 netlist with joined supplies")
    parser.add_argument("--folder", default="build/study/resistor_tc", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help=f"parallel ngspice runs, at most {common.JOBS}")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    rings, coefficient, count = prepare(arguments.extracted, folder)
    options, _ = mim.spice_settings()
    print(f"stated body: tc1 {coefficient.tc1:.4g} /K, tc2 {coefficient.tc2:.4g} /K2, tnom {coefficient.tnom:g} C, "
          f"value rbody / {body_factor(coefficient):.6f} on {count} res_xhigh_po instances")

    items = [(reading, temp, vdd, rings[reading], folder / point_label(reading, temp, vdd), options)
             for reading in READINGS for temp in TEMPERATURES_C for vdd in SUPPLIES_V]
    rows = common.map_jobs(run, max(1, min(arguments.jobs, common.JOBS)), items)
    print(table(rows))

    low, high = kit.spec_bounds("temperature_drift")
    for row in rows:
        value = row.get("drift_pct")
        if isinstance(value, float) and not low <= value <= high:
            print(f"note: {row['reading']} {row['temp']:g} C {row['vdd']:g} V drifts {value:+.2f}%, "
                  f"outside {low:g}% to {high:g}%")
    missed = failures(rows)
    if missed:
        raise LewtauError("; ".join(missed))
    return 0
