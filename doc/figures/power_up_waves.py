# ==============================================================================
# power_up_waves.py    figure of one bias power-up run
# ==============================================================================

import argparse

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# wrdata columns of the probe deck, each as a time and value pair
COLUMNS = ("vdd", "bgood", "st", "x1", "vg", "ts", "reference", "ptat", "inject")


def main():
    parser = argparse.ArgumentParser(description="Plot a bias power-up run written by ngspice wrdata with the "
                                                 "columns " + ", ".join(COLUMNS) + ".")
    parser.add_argument("data", help="wrdata file of the run")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", required=True, help="figure title, naming the design and the run")
    parser.add_argument("--window", nargs=2, type=float, metavar=("START_US", "STOP_US"), default=(0.0, 10.0))
    arguments = parser.parse_args()

    table = np.loadtxt(arguments.data)
    if table.ndim != 2 or table.shape[1] != 2 * len(COLUMNS):
        raise SystemExit(f"{arguments.data}: expected {2 * len(COLUMNS)} columns, found {table.shape}")
    time = table[:, 0] * 1e6
    wave = {name: table[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    shown = (time >= arguments.window[0]) & (time <= arguments.window[1])

    figure, axes = plt.subplots(3, 1, figsize=(8, 7), sharex=True)
    for name in ("vdd", "bgood", "st"):
        axes[0].plot(time[shown], wave[name][shown], label=name.upper())
    for name, label in (("x1", "X1"), ("vg", "VG"), ("ts", "TS"), ("reference", "comparator reference tap")):
        axes[1].plot(time[shown], wave[name][shown], label=label)
    axes[2].plot(time[shown], wave["ptat"][shown] * 1e6, label="delta-VBE branch")
    axes[2].plot(time[shown], np.abs(wave["inject"][shown]) * 1e6, label="start-up injection")
    axes[0].set_ylabel("V")
    axes[1].set_ylabel("V")
    axes[2].set_ylabel("uA")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True)
        axis.legend(loc="upper right", fontsize=8)
    axes[0].set_title(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
