#!/usr/bin/env python3
"""Datasheet plots at the locked corners"""
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import LogFormatter  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import crossings, loop, noise, response  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402
from plot import draw_eye  # noqa: E402

CPD = "200f"
CPD_LABEL = "200 fF"
SIZE = (6, 4)
LOOP_SIZE = (6, 5)
DPI = 100
DENSITY_READ = 10e6
ZT_COLUMNS = ["frequency", "zt_re", "zt_im"]


def progress(message):
    print(f"datasheet_plots: {message}", flush=True)


class Runs:
    """The bench runs of one signoff sim folder."""

    def __init__(self, folder, config):
        self.folder = pathlib.Path(folder)
        self.config = config
        if not (self.folder / "spec").is_dir():
            raise MeasureError(f"{self.folder}: no spec folder, so no signoff sim run is there")

    def run(self, bench, name):
        folder = self.folder / "spec" / bench / name
        if not folder.is_dir():
            raise MeasureError(f"{folder}: run folder missing; was {bench} run at this corner?")
        return folder

    def photodiode_run(self, bench, corner):
        return self.run(bench, f"{corner}_cpd_{CPD}")

    def table(self, folder, name, columns):
        path = folder / name
        progress(f"reading {path}")
        return read_table(path, columns)

    def caption(self, bench):
        return f"signoff sim {self.config} {bench}, extracted macro, runs in {self.folder}"


def finish(figure, caption):
    """Put the run's name under the plot."""
    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def draw_zt(runs, corners, limits):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in corners:
        data = runs.table(runs.photodiode_run("ac", corner), "ac.txt", ZT_COLUMNS)
        frequency, level = response.magnitude_db(data["frequency"], data["zt_re"], data["zt_im"])
        figures = response.transimpedance(data["frequency"], data["zt_re"], data["zt_im"])
        progress(f"ac {corner}: {figures['zt_dbohm']:.2f} dBohm, {figures['bw_mhz']:.0f} MHz, "
                 f"peaking {figures['peaking_db']:.2f} dB")
        axis.semilogx(frequency, level, linewidth=1.2,
                      label=f"{corner}: {figures['zt_dbohm']:.1f} dBohm, {figures['bw_mhz']:.0f} MHz, "
                            f"{figures['peaking_db']:.2f} dB peaking")

    # Mark the specification's floor
    if "zt" in limits:
        floor = limits["zt"][1]
        axis.axhline(floor, color="gray", linestyle=":", linewidth=0.8,
                     label=f"zt row: at least {floor:g} dBohm")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| at out (dBohm)")
    axis.set_title(f"Transimpedance, {CPD_LABEL} photodiode, {len(corners)} corners", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    return finish(figure, runs.caption("ac"))


def draw_loop(runs, corners, limits):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=LOOP_SIZE)
    for corner in corners:
        folder = runs.photodiode_run("loop", corner)
        voltage = runs.table(folder, "tian_voltage.txt", loop.RUN_COLUMNS)
        current = runs.table(folder, "tian_current.txt", loop.RUN_COLUMNS)
        frequency, ratio = loop.return_ratio(voltage, current)
        phase = np.degrees(np.unwrap(np.angle(ratio)))
        try:
            margin, crossover = loop.phase_margin(frequency, ratio)
            label = f"{corner}: {margin:.1f} deg at {crossover / 1e6:.0f} MHz"
            progress(f"loop {corner}: phase margin {margin:.1f} deg, crossover {crossover / 1e6:.0f} MHz")
        except loop.NoMargin as error:
            label = f"{corner}: no margin"
            crossover = None
            progress(f"loop {corner}: no margin ({error})")
        line, = gain_axis.semilogx(frequency, 20 * np.log10(np.abs(ratio)), linewidth=1.2, label=label)
        phase_axis.semilogx(frequency, phase, linewidth=1.2, color=line.get_color())
        if crossover is not None:
            phase_axis.plot(crossover, margin - 180, "o", markersize=3, color=line.get_color())

    # Mark unity gain and the margin the specification asks for
    gain_axis.axhline(0, color="gray", linestyle=":", linewidth=0.8)
    phase_axis.axhline(-180, color="gray", linestyle=":", linewidth=0.8)
    if "stability" in limits:
        least = limits["stability"][1]
        phase_axis.axhline(least - 180, color="gray", linestyle="--", linewidth=0.8)
        phase_axis.annotate(f"stability row: {least:g} deg margin", (0.01, least - 180), fontsize=7,
                            color="dimgray", xycoords=("axes fraction", "data"),
                            xytext=(0, 3), textcoords="offset points")
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title(f"Loop gain by Tian's method, {CPD_LABEL} photodiode, {len(corners)} corners",
                        fontsize=10)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    gain_axis.legend(fontsize=7, loc="lower left", title="phase margin", title_fontsize=7)
    return finish(figure, runs.caption("loop"))


def draw_noise(runs, corners, limits):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in corners:
        folder = runs.photodiode_run("noise", corner)
        spectrum = runs.table(folder, "noise.txt", ["frequency", "onoise"])
        ac = runs.table(folder, "ac.txt", ZT_COLUMNS)
        frequency, density = noise.input_density(spectrum["frequency"], spectrum["onoise"],
                                                 ac["frequency"], ac["zt_re"], ac["zt_im"])
        current = noise.input_noise(spectrum["frequency"], spectrum["onoise"],
                                    ac["frequency"], ac["zt_re"], ac["zt_im"])
        level = response.db_at(frequency, 20 * np.log10(density), DENSITY_READ)
        read = 10 ** (level / 20) * 1e12
        progress(f"noise {corner}: {read:.2f} pA/sqrt(Hz) at {DENSITY_READ / 1e6:g} MHz, "
                 f"{current * 1e9:.1f} nA rms")
        axis.loglog(frequency, density * 1e12, linewidth=1.2,
                    label=f"{corner}: {read:.2f} pA/\u221aHz at {DENSITY_READ / 1e6:g} MHz, "
                          f"{current * 1e9:.1f} nA rms")

    # Shade the band of the noise row
    low, high = noise.BAND
    axis.axvspan(low, high, color="gray", alpha=0.1, linewidth=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/\u221aHz)")
    axis.set_ylim(1, 400)
    axis.yaxis.set_major_formatter(LogFormatter(labelOnlyBase=False))
    axis.set_title(f"Input-referred current noise, {CPD_LABEL} photodiode, {len(corners)} corners\n"
                   f"output noise over |Zt|; rms from {low / 1e6:g} to {high / 1e6:g} MHz (shaded) "
                   "over midband |Zt|", fontsize=9)
    axis.grid(alpha=0.3, which="major")
    axis.legend(fontsize=7, loc="upper center")
    return finish(figure, runs.caption("noise"))


def draw_worst_eye(runs, corners, limits):
    # Gather eye_pct from each PRBS run's post log
    candidates = []
    for corner in corners:
        bench = runs.folder / "spec" / "prbs"
        folders = sorted(folder for folder in bench.glob(f"{corner}_ipp_*") if folder.is_dir())
        if not folders:
            raise MeasureError(f"{bench}: no prbs run at {corner}")
        for folder in folders:
            log = folder / "post.log"
            progress(f"reading {log}")
            figures = crossings.read_log_figures(log)
            if "eye_pct" not in figures:
                raise MeasureError(f"{log}: no eye_pct, so the run's post step failed")
            candidates.append((figures["eye_pct"], (corner, folder)))

    # Draw the run with the least opening
    eye_pct, (corner, folder) = crossings.worst(candidates, min)
    progress(f"prbs: least eye opening {eye_pct:.2f} % at {folder.name}, of {len(candidates)} runs")
    progress(f"reading {folder / 'prbs.txt'}")
    figure = draw_eye([folder / "prbs.txt"])
    figure.set_size_inches(*SIZE)
    setting = folder.name[len(corner) + 1:].replace("_", "=", 1)
    figure.axes[0].set_title(
        f"PRBS7 eye at {corner} {setting}: eye_pct {eye_pct:.2f} %, the least of "
        f"{len(candidates)} runs", fontsize=9)
    return finish(figure, runs.caption("prbs"))


PLOTS = [
    ("zt_corners.png", draw_zt),
    ("loop_corners.png", draw_loop),
    ("noise_density.png", draw_noise),
    ("eye_worst.png", draw_worst_eye),
]


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from one signoff sim run.")
    parser.add_argument("--config", default="signoff/tia.toml")
    parser.add_argument("--limits", default="signoff/tia.limits.toml")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("runs", nargs="?", help="folder given to signoff sim --out")
    args = parser.parse_args()

    try:
        corners = list(crossings.corners_of(args.config))
        if not args.runs:
            parser.error("give the run folder")
        runs = Runs(args.runs, args.config)
        limits = crossings.row_limits(args.limits)

        # Check every run simulated the drawn macro
        netlist = crossings.leaf_netlist(runs.folder, "tia_open")
        if netlist != "extracted":
            raise MeasureError(f"{runs.folder} simulated the {netlist} tia_open, not the extracted one")
        progress(f"{runs.folder}: extracted macro, corners {', '.join(corners)}")

        # Draw every plot before writing any
        figures = []
        for name, draw in PLOTS:
            progress(f"drawing {name}")
            figures.append((name, draw(runs, corners, limits)))
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr, flush=True)
        return 1

    # Write the pictures
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures:
        path = out / name
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        progress(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
