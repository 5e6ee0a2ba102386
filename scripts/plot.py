#!/usr/bin/env python3
"""Eye and transimpedance plots"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.eye import SETTLING_BITS  # noqa: E402
from measure.prbs import START, UNIT_INTERVAL as BIT_TIME  # noqa: E402
from measure.table import read_table  # noqa: E402


def draw_eye(runs):
    """Fold each PRBS run into two unit intervals."""
    figure, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.2), squeeze=False)
    for axis, run in zip(axes[0], runs):
        table = read_table(run, ["time", "vout"])
        grid = np.arange(START + SETTLING_BITS * BIT_TIME, table["time"][-1] - 2 * BIT_TIME, 5e-12)
        trace = np.interp(grid, table["time"], table["vout"])
        phase = ((grid - START) % (2 * BIT_TIME)) * 1e9
        breaks = np.flatnonzero(np.diff(phase) < 0) + 1
        for segment_time, segment_v in zip(np.split(phase, breaks), np.split(trace, breaks)):
            axis.plot(segment_time, segment_v, color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.set_title(run.parent.name.replace("_", " "), fontsize=9)
        axis.set_xlabel("time in two bits (ns)")
        axis.set_ylabel("out (V)")
        axis.grid(alpha=0.3)
    return figure


def draw_response(runs):
    """Draw |Zt| of each ac run."""
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    for run in runs:
        table = read_table(run, ["frequency", "zt_re", "zt_im"])
        level = 20 * np.log10(np.hypot(table["zt_re"], table["zt_im"]))
        keep = (table["frequency"] >= 1e6) & (table["frequency"] <= 3e9)
        axis.semilogx(table["frequency"][keep], level[keep], label=run.parent.name.replace("_", " "))
    axis.axhline(71, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("Zt at out (dBohm)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    return figure


KINDS = {"eye": ("prbs.txt", draw_eye), "response": ("ac.txt", draw_response)}


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in KINDS:
        sys.exit("usage: plot.py eye|response RUN_FOLDER_TREE OUTPUT.png")
    kind, tree, output = sys.argv[1], pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3])
    table_name, draw = KINDS[kind]
    runs = sorted(tree.glob(f"**/{table_name}"))
    if not runs:
        sys.exit(f"plot: no {table_name} under {tree}")

    # Write the picture
    figure = draw(runs)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main()
