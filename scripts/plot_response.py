#!/usr/bin/env python3
"""Transimpedance response plot"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.table import read_table  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_response.py RUN_FOLDER_TREE OUTPUT.png")
    tree, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    runs = sorted(tree.glob("**/ac.txt"))
    if not runs:
        sys.exit(f"plot_response: no ac.txt under {tree}")

    # Draw |Zt| for each run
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

    # Write the picture
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plot_response: wrote {output}")


if __name__ == "__main__":
    main()
