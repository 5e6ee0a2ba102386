#!/usr/bin/env python3
"""Eye diagram plot"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.table import read_table  # noqa: E402

BIT_TIME = 4e-9
START = 200e-9
SETTLING_BITS = 8


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_eye.py RUN_FOLDER_TREE OUTPUT.png")
    tree, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    runs = sorted(tree.glob("**/prbs.txt"))
    if not runs:
        sys.exit(f"plot_eye: no prbs.txt under {tree}")

    # Fold each run into two unit intervals
    figure, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.2), squeeze=False)
    for axis, run in zip(axes[0], runs):
        table = read_table(run, ["time", "vout"])
        time, vout = table["time"], table["vout"]
        grid = np.arange(START + SETTLING_BITS * BIT_TIME, time[-1] - 2 * BIT_TIME, 5e-12)
        trace = np.interp(grid, time, vout)
        phase = ((grid - START) % (2 * BIT_TIME)) * 1e9
        breaks = np.flatnonzero(np.diff(phase) < 0) + 1
        for segment_time, segment_v in zip(np.split(phase, breaks), np.split(trace, breaks)):
            axis.plot(segment_time, segment_v, color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.set_title(run.parent.name.replace("_", " "), fontsize=9)
        axis.set_xlabel("time in two bits (ns)")
        axis.set_ylabel("out (V)")
        axis.grid(alpha=0.3)

    # Write the picture
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plot_eye: wrote {output}")


if __name__ == "__main__":
    main()
