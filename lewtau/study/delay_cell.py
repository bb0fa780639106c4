# ==============================================================================
# delay_cell.py    ring of extracted delay cells with an ideal tail
# ==============================================================================

import argparse
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from lewtau import LewtauError, files, kit, spice
from lewtau.measure.waveform import oscillation, read_raw, window_mean, window_swing
from lewtau.sizing import delay_cell as sizing

ROOT = Path(__file__).resolve().parents[2]
RING_DECK = ROOT / "benches/study/ring4_ideal_tail.sp"
RING_CORNERS = ("tt", "ss", "ff")


def ring_header(corner, design, tail_current):
    tail, switch = design["tail"], design["switch"]
    # The res_xhigh_po body has a spurious DC solution with tens of volts across
    # it, which plain Newton found at ff, so the op goes straight to stepping.
    return "\n".join([
        *kit.model_lines(corner),
        ".option noopiter",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd} itail={tail_current:.6g}",
        f".param tail_w={tail['w']} tail_l={tail['l']} switch_w={switch['w']} switch_l={switch['l']}",
    ]) + "\n"


def ring_run(corner_name, extracted, design_path, folder):
    """Frequency, swing and current of the ring at one corner, with the prediction."""
    corner = kit.corner(corner_name)
    design = files.read_design(design_path)
    folder = files.folder(folder)
    stage, tail_current = sizing.predict(design, corner, folder / "predict")

    run = files.folder(folder / "ring")
    files.write_text(run / "header.spice", ring_header(corner, design, tail_current))
    shutil.copyfile(extracted, run / "delay_cell.spice")

    # A waveform left by an earlier run must never stand in for this one.
    waves = run / "waves.raw"
    waves.unlink(missing_ok=True)
    spice.run(RING_DECK.read_text(), run)
    time, (p1, n1, p4, n4, supply) = read_raw(waves, ["v(P1)", "v(N1)", "v(P4)", "v(N4)", "i(VDDR)"])
    frequency, window = oscillation(time, p1 - n1)
    return {
        "corner": corner_name,
        "tail_ua": tail_current * 1e6,
        "freq_mhz": frequency / 1e6,
        "predicted_mhz": stage.frequency() / 1e6,
        "swing_mv": window_swing(time, p1, window) * 1e3,
        "ring_ua": -window_mean(time, supply, window) * 1e6,
        "gain": stage.gain,
    }


def ring_table(rows):
    lines = [f"{'corner':<7}{'I_T uA':>8}{'gm RL':>8}{'predicted MHz':>15}{'simulated MHz':>15}"
             f"{'error %':>9}{'swing mV':>10}{'ring uA':>9}"]
    for row in rows:
        error = 100 * (row["predicted_mhz"] / row["freq_mhz"] - 1)
        lines.append(f"{row['corner']:<7}{row['tail_ua']:>8.2f}{row['gain']:>8.2f}{row['predicted_mhz']:>15.1f}"
                     f"{row['freq_mhz']:>15.1f}{error:>9.1f}{row['swing_mv']:>10.0f}{row['ring_ua']:>9.1f}")
    return "\n".join(lines)


def ring4_ideal_tail(arguments):
    extracted = Path(arguments.extracted)
    if not extracted.is_file():
        raise LewtauError(f"extracted netlist {extracted} does not exist (run signoff extract first)")
    folder = Path(arguments.folder)
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(ring_run, name, extracted, arguments.design, folder / name)
                   for name in RING_CORNERS]
        rows = [future.result() for future in futures]
    table = ring_table(rows)
    print(table)
    files.write_text(folder / "ring4_ideal_tail.txt", table + "\n")


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau study ring4-ideal-tail",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Run a four-stage ring of the extracted delay cell with an ideal "
                                                 f"tail reference at {', '.join(RING_CORNERS)} and print its "
                                                 "frequency against the prediction.")
    parser.add_argument("--extracted", default="build/extracted/delay_cell.spice",
                        help="extracted delay cell netlist, as signoff extract writes it")
    parser.add_argument("--design", default="designs/delay_cell.toml", help="sized delay cell design file")
    parser.add_argument("--folder", default="build/study/ring4_ideal_tail", help="run folder, one folder a corner")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs")
    ring4_ideal_tail(parser.parse_args(argv))
    return 0
