# ==============================================================================
# capacitance.py    operating-point capacitances against Y parameters
# ==============================================================================

import argparse
from pathlib import Path

from lewtau import LewtauError
from lewtau import kit as pdk
from lewtau import spice
from lewtau.measure import fill
from lewtau.schematic import diffusion

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "study" / "capacitance_y.sp"
FOLDER = ROOT / "build" / "study" / "capacitance"

# Pair device of the delay cell, W and L in um
DEVICE = f"sky130_fd_pr__nfet_01v8 L=0.3 W=2.0 nf=1 {diffusion(2.0)}"

# (VGS, VDS) in V, source and bulk at 0 V
BIAS = ((0.70, 0.60),
        (0.85, 0.30))

# Capacitances are read as Im(Y)/w at HIGH, where the gate and drain
# susceptances exceed their conductances. LOW is a decade below and only shows
# that the result is flat.
LOW = 1e8
HIGH = 1e9
FLATNESS = 0.01
FLOOR = 1e-19

CHECKED = ("cgs", "cgd", "cdg", "cdb")
SHOWN = ("cgs", "cgd", "cdg", "cdb", "cgb", "csb")
TOLERANCE = 0.10


# ------------------------------------------------------------------------------
# Reader and Y-parameter runs
# ------------------------------------------------------------------------------

def reader(corner, vgs, vds, folder, kit="sky130A"):
    circuit = "\n".join([
        f"vg g 0 {vgs}",
        f"vd d 0 {vds}",
        f"xdut d g 0 0 {DEVICE}",
    ])
    return spice.operating_point(circuit, corner, ["xdut"], folder, kit).devices["xdut"]


def y_parameters(corner, vgs, vds, folder, kit="sky130A"):
    """Capacitances from the bench at HIGH, after the flatness check against LOW."""
    fields = {
        "models": "\n".join(pdk.model_lines(corner, kit)),
        "temp": f"{corner.temp:g}",
        "vgs": f"{vgs:g}",
        "vds": f"{vds:g}",
        "device": DEVICE,
        "low": f"{LOW:g}",
        "high": f"{HIGH:g}",
    }
    deck = fill(BENCH, fields)

    values = spice.records(spice.run(deck, folder, "capacitance_y", expect=(spice.BEGIN, spice.END)))
    result = {}
    for name in SHOWN:
        try:
            low, high = values[f"{name}[0]"], values[f"{name}[1]"]
        except KeyError:
            raise LewtauError(f"{BENCH.name} printed no {name} at both frequencies") from None
        if abs(high - low) > FLATNESS * abs(high) + FLOOR:
            raise LewtauError(
                f"{name} is not flat: {low:.4e} F at {LOW:g} Hz, {high:.4e} F at {HIGH:g} Hz")
        result[name] = high
    return result


def totals(device):
    return {name: getattr(device, name) for name in SHOWN}


def intrinsic(device):
    """The capacitances as ngspice prints them, sign turned but nothing added."""
    return {name: getattr(device, f"{name}_intrinsic") for name in SHOWN}


def measure(corner="tt", folder=FOLDER, kit="sky130A"):
    """Reader device and Y-parameter values at every bias point."""
    if isinstance(corner, str):
        corner = pdk.corner(corner)
    folder = Path(folder)
    points = []
    for vgs, vds in BIAS:
        place = folder / f"vgs{vgs:.2f}_vds{vds:.2f}"
        points.append(((vgs, vds),
                       reader(corner, vgs, vds, place / "reader", kit),
                       y_parameters(corner, vgs, vds, place / "y", kit)))
    return points


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def deviation(reader_value, y_value):
    return (reader_value - y_value) / abs(y_value)


def within(reader_value, y_value, tolerance=TOLERANCE):
    return abs(deviation(reader_value, y_value)) <= tolerance


def compare(reader_values, y_values, tolerance=TOLERANCE):
    """Failures of the checked capacitances, as text. An empty list is a pass."""
    failures = []
    for name in CHECKED:
        if name not in reader_values or name not in y_values:
            failures.append(f"{name}: no value")
        elif not within(reader_values[name], y_values[name], tolerance):
            failures.append(
                f"{name}: reader {reader_values[name] * 1e15:.3f} fF, "
                f"Y {y_values[name] * 1e15:.3f} fF, "
                f"{deviation(reader_values[name], y_values[name]):+.1%}")
    return failures


def check(corner="tt", folder=FOLDER, kit="sky130A"):
    """One row per bias point and capacitance."""
    rows = []
    for (vgs, vds), device, y_values in measure(corner, folder, kit):
        full = totals(device)
        bare = intrinsic(device)
        for name in SHOWN:
            if name not in CHECKED:
                verdict = "-"
            else:
                verdict = "pass" if within(full[name], y_values[name]) else "FAIL"
            rows.append({
                "vgs": vgs,
                "vds": vds,
                "name": name,
                "reader": full[name],
                "intrinsic": bare[name],
                "y": y_values[name],
                "error": deviation(full[name], y_values[name]),
                "verdict": verdict,
            })
    return rows


def table(rows):
    header = (f"{'VGS V':>6} {'VDS V':>6}  {'C':<4} {'reader fF':>10} {'intrinsic fF':>13} "
              f"{'Y fF':>8} {'error':>8}  verdict")
    lines = [header]
    for row in rows:
        lines.append(
            f"{row['vgs']:>6.2f} {row['vds']:>6.2f}  {row['name']:<4} "
            f"{row['reader'] * 1e15:>10.3f} {row['intrinsic'] * 1e15:>13.3f} "
            f"{row['y'] * 1e15:>8.3f} {row['error']:>+8.1%}  {row['verdict']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lewtau study capacitance",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Check the operating-point capacitances of the pair device "
                                                 "against Y parameters of an .ac run at two bias points.")
    parser.add_argument("--corner", default="tt", help="corner of signoff/ring.limits.toml: tt, ss, ff, sf or fs")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder of the ngspice runs")
    arguments = parser.parse_args(argv)

    rows = check(arguments.corner, arguments.folder)
    print(f"{DEVICE} at {arguments.corner}, Y parameters at {HIGH:g} Hz, tolerance {TOLERANCE:.0%}")
    print(table(rows))
    failed = [row for row in rows if row["verdict"] == "FAIL"]
    if failed:
        names = ", ".join(f"{row['name']} at VGS {row['vgs']:.2f} V" for row in failed)
        raise LewtauError(f"capacitance check failed: {names}")
    return 0
