# ==============================================================================
# enable.py    ring4 enable, power-up and reltol studies and their tables
# ==============================================================================

import argparse
import datetime
import re
from pathlib import Path

from lewtau import LewtauError, files, kit
from lewtau.measure import common
from lewtau.measure import enable as bench
from lewtau.netlist.bias import DESIGN as BIAS_DESIGN
from lewtau.study import misses
from lewtau.study.buffer import periods, temperature_name
from lewtau.study.predict import RING_DESIGN

STUDIES = ("enable", "power-up", "reltol")
RELTOL_CORNER = "tt"
POWER_CORNER = "tt"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def enable_label(corner):
    return f"enable at {corner}"


def power_label(temp, vdd, ramp=bench.POWER_RAMP_S, seed=None):
    extra = "" if ramp == bench.POWER_RAMP_S else f", {ramp * 1e6:g} us ramp"
    extra += "" if seed is None else f", seed {seed}"
    return f"power-up at {temp:g} C {vdd:.2f} V{extra}"


def reltol_label(corner):
    return f"reltol at {corner}"


def _job(arguments):
    kind, rest = arguments
    try:
        if kind == "enable":
            return bench.enable_run(*rest)
        if kind == "power-up":
            return bench.power_run(*rest[:5], **rest[5])
        return bench.start_run(*rest)
    except LewtauError as error:
        return str(error)


def items_of(chosen, design, found, folder, power_points, ramp, seed, largest):
    """(label, job) of every run of the chosen studies."""
    folder = Path(folder)
    items = []
    if "enable" in chosen:
        for corner in kit.corners():
            items.append((enable_label(corner.name),
                          ("enable", (design, corner.name, found[corner.name], folder / "enable" / corner.name))))
    if "power-up" in chosen:
        for temp, vdd in power_points:
            name = f"{temp:g}_{vdd:g}" + ("" if seed is None else f"_s{seed}") + f"_{ramp * 1e6:g}us"
            options = {"ramp": ramp, "seed": seed, "largest": largest}
            items.append((power_label(temp, vdd, ramp, seed),
                          ("power-up", (design, temp, vdd, found[POWER_CORNER], folder / "power_up" / name, options))))
    if "reltol" in chosen:
        for reltol, name in ((None, "default"), (bench.TIGHT_RELTOL, "tight")):
            items.append((reltol_label(RELTOL_CORNER),
                          ("reltol", (design, RELTOL_CORNER, found[RELTOL_CORNER], folder / "reltol" / name, reltol))))
    return items


def study(chosen, bias_design, ring_design, folder, jobs=common.JOBS, power_points=None,
          ramp=bench.POWER_RAMP_S, seed=None, largest=None):
    """Rows of each chosen study and every failure, each named after its run."""
    folder = Path(folder)
    power_points = power_points or [(temp, vdd) for temp in bench.POWER_TEMPS_C for vdd in bench.SUPPLIES_V]
    names = [corner.name for corner in kit.corners()] if "enable" in chosen else []
    names = list(dict.fromkeys([*names, POWER_CORNER, RELTOL_CORNER]))
    found = periods(ring_design, folder / "period", jobs, names)
    broken = [f"declared period at {name}: {period}" for name, period in found.items() if isinstance(period, str)]
    if broken:
        return {name: [] for name in chosen}, broken
    items = items_of(chosen, bias_design, found, folder, power_points, ramp, seed, largest)
    runs = common.map_jobs(_job, jobs, [job for _, job in items])
    limit = bench.start_limit()

    rows = {name: [] for name in chosen}
    failures = []
    reltol = {}
    for (name, (kind, rest)), run in zip(items, runs):
        if isinstance(run, str):
            failures.append(f"{name}: {run}")
            continue
        if kind == "enable":
            failures += [f"{name}: {problem}" for problem in bench.enable_failures(run, run["vdd"], limit)]
            rows["enable"].append(run)
        elif kind == "power-up":
            failures += [f"{name}: {problem}" for problem in bench.power_failures(run, limit)]
            rows["power-up"].append(run)
        else:
            reltol["tight" if rest[-1] is not None else "default"] = run
    if "reltol" in chosen and len(reltol) == 2:
        (default_ns, period_ns), (tight_ns, _) = reltol["default"], reltol["tight"]
        row = dict(bench.reltol_figures(default_ns, tight_ns, period_ns), corner=RELTOL_CORNER)
        failures += [f"{reltol_label(RELTOL_CORNER)}: {problem}" for problem in bench.reltol_failures(row)]
        rows["reltol"].append(row)
    return rows, failures


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def enable_table(rows):
    lines = [f"{'corner':<7}{'T C':>6}{'VDD':>6}{'VBN V':>8}{'droop mV':>10}{'at ns':>9}{'OUT low V':>11}"
             f"{'rise':>6}{'EN ns':>9}{'start ns':>10}{'period ns':>11}{'tail uA':>9}{'settled uA':>12}"
             f"{'tail %':>8}"]
    for row in rows:
        for index, rise in enumerate(row["rises"], 1):
            if index == 1:
                low = "-" if row["out_low"] is None else f"{row['out_low']:.3f}"
                start = (f"{row['corner']:<7}{row['temp']:>6g}{row['vdd']:>6.2f}{row['vbn']:>8.3f}"
                         f"{row['droop_mv']:>+10.2f}{row['droop_ns']:>9.1f}{low:>11}")
            else:
                start = " " * 57
            lines.append(f"{start}{index:>6}{rise['enable_ns']:>9.1f}{rise['start_ns']:>10.2f}"
                         f"{rise['period_ns']:>11.3f}{rise['tail_ua']:>9.2f}{rise['settled_ua']:>12.2f}"
                         f"{100 * rise['tail_share']:>+8.1f}")
    return "\n".join(lines)


def power_table(rows, limit):
    lines = [f"{'T C':>6}{'VDD':>6}{'ramp us':>9}{'seed':>6}{'BGOOD rises':>13}{'BGOOD us':>10}{'first rise ns':>15}"
             f"{'launch ns':>11}{'VBN late ns':>13}{'VBN V':>8}{'period ns':>11}{'OUT high us':>13}  result"]
    for row in rows:
        seed = "-" if row["seed"] is None else str(row["seed"])
        start = (f"{row['temp']:>6g}{row['vdd']:>6.2f}{row['ramp_us']:>9g}{seed:>6}{row['bgood_rises']:>13}"
                 f"{'-' if row['bgood_us'] is None else format(row['bgood_us'], '.3f'):>10}")
        if "launch_ns" not in row:
            lines.append(f"{start}  failed")
            continue
        result = "failed" if bench.power_failures(row, limit) else "passed"
        lines.append(f"{start}{row['first_rise_ns']:>15.1f}{row['launch_ns']:>11.1f}{row['vbn_late_ns']:>13.1f}"
                     f"{row['vbn']:>8.3f}{row['period_ns']:>11.3f}{row['out_high_us']:>13.3f}  {result}")
    return "\n".join(lines)


def reltol_table(rows):
    lines = [f"{'corner':<7}{'start ns':>10}{'start ns at 1e-4':>18}{'move ns':>9}{'period ns':>11}"]
    for row in rows:
        lines.append(f"{row['corner']:<7}{row['default_ns']:>10.3f}{row['tight_ns']:>18.3f}{row['move_ns']:>+9.3f}"
                     f"{row['period_ns']:>11.3f}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def case_name(failure):
    """Name of the case of a failure, as its lewtau:miss row names it."""
    found = re.match(r"^enable at (\w+): ", failure)
    if found:
        return f"enable_{found[1]}"
    found = re.match(r"^power-up at (-?\d+) C (\d\.\d\d) V(, (\d+) us ramp)?(, seed (\d+))?: ", failure)
    if found:
        name = f"power_up_launch_{temperature_name(int(found[1]))}_{round(float(found[2]) * 100)}"
        name += f"_{found[4]}us" if found[4] else ""
        return name + (f"_seed{found[6]}" if found[6] else "")
    found = re.match(r"^reltol at (\w+): ", failure)
    if found:
        return f"reltol_{found[1]}"
    return None


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau study enable", formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Run ring4 through EN high, low for 1 us and high again at every "
                                                 "corner (enable), from a supply ramp with EN high at tt, -40 and "
                                                 "125 C, 1.62 and 1.98 V (power-up), and at the osc conditions at "
                                                 "tt with the default reltol and with reltol 1e-4 (reltol).")
    parser.add_argument("--folder", default="build/study/enable", help="run folder; each study writes its table here")
    parser.add_argument("--bias-design", default=str(BIAS_DESIGN), help="sized bias design file, for the nodesets")
    parser.add_argument("--ring-design", default=str(RING_DESIGN),
                        help="sized delay cell design file, for the declared period")
    parser.add_argument("--jobs", type=int, default=common.JOBS, help=f"parallel ngspice runs, at most {common.JOBS}")
    parser.add_argument("--only", choices=STUDIES, action="append",
                        help="run this study alone; may be given more than once (default: every study)")
    parser.add_argument("--temp", type=float, action="append",
                        help="power-up temperature, C; may be given more than once (default: -40 and 125)")
    parser.add_argument("--vdd", type=float, action="append",
                        help="power-up final supply, V; may be given more than once (default: 1.62 and 1.98)")
    parser.add_argument("--ramp-us", type=float, default=bench.POWER_RAMP_S * 1e6, help="power-up ramp time, us")
    parser.add_argument("--seed", type=int, help="mismatch seed of the power-up runs (default: no mismatch)")
    parser.add_argument("--largest-ns", type=float,
                        help="largest time step of the power-up runs, ns (default: 1/100 of the declared period)")
    parser.add_argument("--pending", default=str(misses.PENDING),
                        help="pending list whose lewtau:miss rows are listed misses")
    arguments = parser.parse_args(argv)
    if arguments.ramp_us <= 0 or (arguments.largest_ns is not None and arguments.largest_ns <= 0):
        parser.error("--ramp-us and --largest-ns must be positive")
    folder = files.folder(arguments.folder)
    jobs = max(1, min(arguments.jobs, common.JOBS))
    chosen = arguments.only or list(STUDIES)
    temps = arguments.temp or list(bench.POWER_TEMPS_C)
    supplies = arguments.vdd or list(bench.SUPPLIES_V)
    power_points = [(temp, vdd) for temp in temps for vdd in supplies]
    ramp = arguments.ramp_us * 1e-6
    largest = None if arguments.largest_ns is None else arguments.largest_ns * 1e-9
    listed_cases = misses.listed_misses(arguments.pending)

    rows, found = study(chosen, files.read_design(arguments.bias_design), files.read_design(arguments.ring_design),
                        folder, jobs, power_points, ramp, arguments.seed, largest)
    limit = bench.start_limit()
    tables = {
        "enable": ("enable", lambda: enable_table(rows["enable"])),
        "power-up": ("ring_power_up", lambda: power_table(rows["power-up"], limit)),
        "reltol": ("reltol", lambda: reltol_table(rows["reltol"])),
    }
    command = " ".join(["lewtau study enable", *argv])
    stamp = datetime.date.today().isoformat()
    for name in chosen:
        label, table = tables[name]
        text = table() if rows[name] else "no completed runs"
        header = f"{label} ({stamp}, {command}, {len(rows[name])} rows)"
        print(header)
        print(text)
        print()
        own = [failure for failure in found if failure.startswith(f"{name} at ")]
        files.write_text(folder / f"{label}.txt", header + "\n" + text + "\n" + "".join(f"FAIL {f}\n" for f in own))

    cases_run = set()
    if "enable" in chosen:
        cases_run |= {case_name(f"{enable_label(corner.name)}: ") for corner in kit.corners()}
    if "power-up" in chosen:
        cases_run |= {case_name(f"{power_label(temp, vdd, ramp, arguments.seed)}: ") for temp, vdd in power_points}
    if "reltol" in chosen:
        cases_run.add(case_name(f"{reltol_label(RELTOL_CORNER)}: "))
    failures, listed = misses.sort_failures(found, listed_cases, cases_run, case_name)
    return misses.verdict("enable", failures, listed, arguments.pending)
