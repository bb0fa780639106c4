# ==============================================================================
# bias.py    bias cell studies and their tables
# ==============================================================================

import argparse
import datetime
import re
from pathlib import Path

from lewtau import LewtauError, files
from lewtau.measure.bias import (MISS_REASONS, PHASE_TARGET_DEG, POWER_TEMPS_C, SEEDS, SPREAD_LIMIT, SUPPLIES_V,
                                 loop_study, op_failures, op_run, points, power_failures, power_label, power_study,
                                 replica_study, spread_label)
from lewtau.measure.common import JOBS, map_jobs
from lewtau.netlist.bias import DESIGN
from lewtau.study import misses

AGREE_V         = 1e-3
AGREE_LOGIC_V   = 20e-3
LOGIC_NODES     = ("ka", "kx", "kh", "ks", "st", "cgood", "vdet", "vok", "bgn", "bgs", "bgood")


# ------------------------------------------------------------------------------
# Operating point study
# ------------------------------------------------------------------------------

def agreement(first, second):
    """Largest node difference between two operating points, as a fraction of
    its tolerance, with the difference and the node."""
    common = sorted(set(first) & set(second))
    if not common or set(first) != set(second):
        raise LewtauError("the two operating points do not hold the same nodes")

    def share(net):
        return abs(first[net] - second[net]) / (AGREE_LOGIC_V if net in LOGIC_NODES else AGREE_V)

    node = max(common, key=share)
    return share(node), abs(first[node] - second[node]), node


def op_study(design, folder, jobs=JOBS):
    folder = Path(folder)
    items = []
    for corner, temp, vdd in points():
        for mode in (0, 1):
            items.append((design, corner, temp, vdd, mode, folder / f"{corner}_{temp:g}_{vdd:g}_{mode}"))
    runs = map_jobs(_op_safe_job, jobs, items)
    rows, failures = [], []
    for index in range(0, len(runs), 2):
        (corner, temp, vdd) = items[index][1:4]
        label = f"{corner} {temp:g} C {vdd} V"
        zero, stored = runs[index], runs[index + 1]
        broken = [run for run in (zero, stored) if isinstance(run, str)]
        if broken:
            failures += [f"{label}: {message}" for message in broken]
            continue
        share, difference, node = agreement(zero["nodes"], stored["nodes"])
        row = dict(zero, agree_mv=difference * 1e3, agree_node=node)
        problems = op_failures(row)
        if share > 1:
            problems.append(f"nodesets at 0 V and at the working point disagree by {difference * 1e3:.2f} mV "
                            f"at {node}")
        failures += [f"{label}: {problem}" for problem in problems]
        rows.append(row)
    return rows, failures


def _op_safe_job(arguments):
    try:
        return op_run(*arguments)
    except LewtauError as error:
        return str(error)


def op_table(rows):
    lines = [f"{'corner':<7}{'T C':>6}{'VDD':>6}{'branch uA':>11}{'PTAT uA':>9}{'dVBE/VT ln8':>12}"
             f"{'swing mV':>10}{'VBN V':>7}{'BGOOD':>7}{'supply uA':>11}{'worst margin':>14}  device"
             f"{'agree mV':>10}  at"]
    for row in rows:
        lines.append(f"{row['corner']:<7}{row['temp']:>6g}{row['vdd']:>6.2f}{row['branch_ua']:>11.2f}"
                     f"{row['ptat_ua']:>9.2f}{row['ptat_ratio']:>12.3f}{row['swing'] * 1e3:>10.1f}"
                     f"{row['vbn']:>7.3f}{row['bgood']:>7.2f}{row['supply_ua']:>11.1f}"
                     f"{row['worst_margin']:>14.3f}  {row['worst_device']:<8}{row['agree_mv']:>8.3f}  "
                     f"{row['agree_node']}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def loop_table(rows):
    lines = [f"{'loop':<9}{'corner':<7}{'DC gain dB':>11}{'unity MHz':>11}{'phase margin':>14}  note"]
    for row in rows:
        note = MISS_REASONS.get((row["loop"], row["corner"]), "")
        if row["phase_margin"] >= PHASE_TARGET_DEG:
            note = ""
        lines.append(f"{row['loop']:<9}{row['corner']:<7}{row['dc_gain_db']:>11.1f}{row['unity_mhz']:>11.2f}"
                     f"{row['phase_margin']:>14.1f}  {note}")
    return "\n".join(lines)


def power_table(groups):
    """Every run by temperature and supply, then the swing spread of each group."""
    lines = [f"{'seed':>5}{'T C':>6}{'VDD':>6}{'branch uA':>11}{'swing mV':>10}{'VBN V':>7}{'BGOOD min V':>13}"
             f"{'wander mV':>11}{'rises':>7}{'first rise us':>15}  result"]
    for group in groups:
        for seed, run in group["runs"]:
            start = f"{seed:>5}{group['temp']:>6g}{group['vdd']:>6.2f}"
            if isinstance(run, str):
                lines.append(f"{start}  failed: {run}")
                continue
            rise = "-" if run["bgood_rise_us"] is None else f"{run['bgood_rise_us']:.2f}"
            lines.append(f"{start}{run['branch_ua']:>11.2f}{run['swing'] * 1e3:>10.1f}{run['vbn']:>7.3f}"
                         f"{run['bgood_low']:>13.3f}{run['wander'] * 1e3:>11.1f}{run['bgood_rises']:>7}{rise:>15}"
                         f"  {'failed' if power_failures(run) else 'passed'}")

    lines += ["", f"Swing spread (VDD - VREF), sigma at most {SPREAD_LIMIT * 100:g}% of the mean",
              f"{'T C':>6}{'VDD':>6}{'runs':>6}{'failed':>8}{'mean mV':>9}{'sigma mV':>10}{'sigma %':>9}  worst seed"]
    for group in groups:
        start = f"{group['temp']:>6g}{group['vdd']:>6.2f}{len(group['runs']):>6}{group['failed']:>8}"
        if group["spread"] is None:
            lines.append(f"{start}{'-':>9}{'-':>10}{'-':>9}  -")
            continue
        mean, sigma, ratio = group["spread"]
        seed, swing = group["worst"]
        lines.append(f"{start}{mean * 1e3:>9.1f}{sigma * 1e3:>10.2f}{ratio * 100:>9.2f}  "
                     f"seed {seed} ({swing * 1e3:.1f} mV)")
    return "\n".join(lines)


def replica_table(rows):
    lines = [f"{'corner':<7}{'VDD':>6}{'I_T R_L mV':>12}{'VDD - VREF mV':>15}{'error %':>9}{'VBN V':>7}"]
    for row in rows:
        lines.append(f"{row['corner']:<7}{row['vdd']:>6.2f}{row['swing'] * 1e3:>12.1f}{row['reference'] * 1e3:>15.1f}"
                     f"{row['error'] * 100:>9.2f}{row['vbn']:>7.3f}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

STUDIES = ("op", "loop", "power-up", "replica")


def case_name(failure):
    """Name of the case of a power-up or spread failure, as its lewtau:miss row names it."""
    found = re.match(r"^seed (\d+) at (-?\d+) C ", failure)
    if found:
        return f"bias_power_up_seed{found[1]}_{temperature_name(int(found[2]))}"
    found = re.match(r"^swing spread at (-?\d+) C (\d+\.\d+) V:", failure)
    if found:
        return f"bias_swing_spread_{temperature_name(int(found[1]))}_{round(float(found[2]) * 100)}"
    return None


def temperature_name(temp):
    return f"{'m' if temp < 0 else 'p'}{abs(temp)}"


def tabled(study, table):
    """A study that returns its rows and failures, with its table added."""
    def run(design, folder, jobs):
        rows, failures = study(design, folder, jobs)
        return rows, failures, table(rows) if rows else "no completed runs"
    return run


def power_up(design, folder, jobs, seeds):
    rows, failures, groups = power_study(design, folder, jobs, seeds)
    return rows, failures, power_table(groups)


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau study bias", formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Run the bias studies: operating points at every corner, "
                                                 "temperature and supply (op), loop gain and phase margin at "
                                                 "tt, ss, ff, sf and fs (loop), power-up with mismatch at -40 and "
                                                 "125 C (power-up), and the replica offset (replica).")
    parser.add_argument("--folder", default="build/study/bias", help="run folder; each study writes its table here")
    parser.add_argument("--design", default=str(DESIGN), help="sized bias design file")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds of the power-up study, from 1")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel ngspice runs, at most {JOBS}")
    parser.add_argument("--only", choices=STUDIES, action="append",
                        help="run this study alone; may be given more than once (default: every study)")
    parser.add_argument("--pending", default=str(misses.PENDING),
                        help="pending list whose lewtau:miss rows are listed misses")
    arguments = parser.parse_args(argv)
    if arguments.seeds < 1:
        parser.error("--seeds must be 1 or more")
    design = files.read_design(arguments.design)
    folder = files.folder(arguments.folder)
    jobs = max(1, min(arguments.jobs, JOBS))
    chosen = arguments.only or list(STUDIES)

    runs = {
        "op": (tabled(op_study, op_table), "bias_op"),
        "loop": (tabled(loop_study, loop_table), "loop_stability"),
        "power-up": (lambda d, f, j: power_up(d, f, j, arguments.seeds), "power_up"),
        "replica": (tabled(replica_study, replica_table), "replica_offset"),
    }
    listed_cases = misses.listed_misses(arguments.pending)
    failures = []
    stamp = datetime.date.today().isoformat()
    for name in chosen:
        function, label = runs[name]
        rows, found, text = function(design, folder / label, jobs)
        command = " ".join(["lewtau study bias", *argv])
        header = f"{label} ({stamp}, {command}, {len(rows)} runs completed)"
        print(header)
        print(text)
        print()
        files.write_text(folder / f"{label}.txt", header + "\n" + text + "\n" + "".join(f"FAIL {f}\n" for f in found))
        failures += found
    cases_run = set()
    if "power-up" in chosen:
        cases_run = {case_name(f"{power_label(seed, temp, vdd)}: ")
                     for seed in range(1, arguments.seeds + 1) for temp in POWER_TEMPS_C for vdd in SUPPLIES_V}
        cases_run |= {case_name(f"{spread_label(temp, vdd)}: ") for temp in POWER_TEMPS_C for vdd in SUPPLIES_V}
    failures, listed = misses.sort_failures(failures, listed_cases, cases_run, case_name)
    return misses.verdict("bias", failures, listed, arguments.pending)
