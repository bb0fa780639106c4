# ==============================================================================
# buffer.py    output buffer study and its tables
# ==============================================================================

import argparse
import datetime
import re
from pathlib import Path

from lewtau import LewtauError, files, kit
from lewtau.measure import buffer as bench
from lewtau.measure import common
from lewtau.netlist.bias import DESIGN as BIAS_DESIGN
from lewtau.study import misses
from lewtau.study.predict import RING_DESIGN, declared_period

LABEL = re.compile(r"^(\w+) (-?\d+) C (\d\.\d\d) V: ")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _period_job(arguments):
    design, name, folder = arguments
    try:
        return declared_period(design, kit.corner(name), folder)
    except LewtauError as error:
        return str(error)


def periods(design, folder, jobs, names=None):
    """Declared ring period of each named corner (default every corner), or the message of its failure."""
    names = names or [corner.name for corner in kit.corners()]
    runs = common.map_jobs(_period_job, jobs, [(design, name, Path(folder) / name) for name in names])
    return dict(zip(names, runs))


def _buffer_job(arguments):
    try:
        return bench.run(*arguments)
    except LewtauError as error:
        return str(error)


def label(corner, temp, vdd):
    return f"{corner} {temp:g} C {vdd:.2f} V"


def study(bias_design, ring_design, folder, jobs=common.JOBS):
    """Rows of the completed runs and every failure, each named after its point."""
    folder = Path(folder)
    found = periods(ring_design, folder / "period", jobs)
    failures = [f"declared period at {name}: {period}" for name, period in found.items() if isinstance(period, str)]
    items = [(bias_design, corner, temp, vdd, found[corner], folder / f"{corner}_{temp:g}_{vdd:g}")
             for corner, temp, vdd in bench.points() if not isinstance(found[corner], str)]
    runs = common.map_jobs(_buffer_job, jobs, items)
    bounds = bench.duty_bounds()
    rows = []
    for item, run in zip(items, runs):
        name = label(*item[1:4])
        if isinstance(run, str):
            failures.append(f"{name}: {run}")
            continue
        failures += [f"{name}: {problem}" for problem in bench.failures(run, bounds)]
        rows.append(run)
    return rows, failures


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def toggle_table(rows):
    lines = [f"{'corner':<7}{'T C':>6}{'VDD':>6}{'period ns':>11}{'VBN V':>8}{'rises':>7}{'falls':>7}"
             f"{'duty %':>8}{'worst margin V':>16}  device"]
    for row in rows:
        duty = "-" if row["duty_pct"] is None else f"{row['duty_pct']:.2f}"
        lines.append(f"{row['corner']:<7}{row['temp']:>6g}{row['vdd']:>6.2f}{row['period_ns']:>11.3f}"
                     f"{row['vbn']:>8.3f}{row['rises']:>7}{row['falls']:>7}{duty:>8}"
                     f"{row['worst_margin']:>16.3f}  {row['worst_device']}")
    return "\n".join(lines)


def margin_table(rows):
    """VDS - VDSAT of every converter device at the balanced point, V."""
    if not rows:
        return "no completed runs"
    devices = list(rows[0]["margins"])
    lines = [f"{'corner':<7}{'T C':>6}{'VDD':>6}" + "".join(f"{device:>8}" for device in devices)]
    for row in rows:
        if list(row["margins"]) != devices:
            raise LewtauError(f"the runs do not hold the same converter devices ({', '.join(row['margins'])})")
        lines.append(f"{row['corner']:<7}{row['temp']:>6g}{row['vdd']:>6.2f}"
                     + "".join(f"{row['margins'][device]:>8.3f}" for device in devices))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def temperature_name(temp):
    return f"{'m' if temp < 0 else 'p'}{abs(temp):g}"


def case_name(failure):
    """Name of the case of a failure, as its lewtau:miss row names it."""
    found = LABEL.match(failure)
    if not found:
        return None
    return f"buffer_{found[1]}_{temperature_name(int(found[2]))}_{round(float(found[3]) * 100)}"


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau study buffer", formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Run the output buffer alone at every corner, at the corner's "
                                                 "own supply and at 1.62 V and 1.98 V, driven by sines at the "
                                                 "ring's swing, common mode and declared frequency. It fails when "
                                                 "OUT does not toggle full swing once a period, when the duty "
                                                 "cycle leaves the specification's row, or when a converter "
                                                 f"device keeps less than {bench.MARGIN_V} V over saturation.")
    parser.add_argument("--folder", default="build/study/buffer", help="run folder; the tables are written here")
    parser.add_argument("--bias-design", default=str(BIAS_DESIGN), help="sized bias design file, for the nodesets")
    parser.add_argument("--ring-design", default=str(RING_DESIGN),
                        help="sized delay cell design file, for the declared period")
    parser.add_argument("--jobs", type=int, default=common.JOBS, help=f"parallel ngspice runs, at most {common.JOBS}")
    parser.add_argument("--pending", default=str(misses.PENDING),
                        help="pending list whose lewtau:miss rows are listed misses")
    arguments = parser.parse_args(argv)
    folder = files.folder(arguments.folder)
    jobs = max(1, min(arguments.jobs, common.JOBS))
    listed_cases = misses.listed_misses(arguments.pending)

    rows, found = study(files.read_design(arguments.bias_design), files.read_design(arguments.ring_design),
                        folder, jobs)
    text = "\n\n".join([toggle_table(rows) if rows else "no completed runs",
                        "VDS - VDSAT at the balanced point, V", margin_table(rows)])
    command = " ".join(["lewtau study buffer", *argv])
    header = f"buffer ({datetime.date.today().isoformat()}, {command}, {len(rows)} runs completed)"
    print(header)
    print(text)
    print()
    files.write_text(folder / "buffer.txt", header + "\n" + text + "\n" + "".join(f"FAIL {f}\n" for f in found))

    cases_run = {case_name(f"{label(*point)}: ") for point in bench.points()}
    failures, listed = misses.sort_failures(found, listed_cases, cases_run, case_name)
    return misses.verdict("buffer", failures, listed, arguments.pending)
