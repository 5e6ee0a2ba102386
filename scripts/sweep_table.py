#!/usr/bin/env python3
"""Model sweep table and plots"""
import argparse
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.crossings import corners_of, row_limits, rst_table  # noqa: E402
from measure.table import MeasureError, read_text  # noqa: E402
from model.sweep import PHOTODIODES, point_misses  # noqa: E402

LIMITS = "signoff/tia.limits.toml"
CONFIG = "signoff/tia.toml"
NOMINAL_CPD = 200.0


def progress(message):
    print(f"sweep_table: {message}", flush=True)


def read_runs(folder, name, pattern="."):
    """Every JSON record a bench left in the run folders matching pattern under folder."""
    paths = sorted(pathlib.Path(folder).glob(f"{pattern}/spec/*/*/{name}"))
    if not paths:
        raise MeasureError(f"no {name} under {folder}/{pattern}/spec")
    records = []
    for path in paths:
        try:
            records.append(json.loads(read_text(path)))
        except json.JSONDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None
    return records


def nominal(record):
    for point in record["points"]:
        if point["cpd_ff"] == NOMINAL_CPD:
            return point
    raise MeasureError(f"{record['corner']}: no {NOMINAL_CPD:.0f} fF point")


def figure_text(point, name):
    return "failed" if "failure" in point else f"{point[name]:.4g}"


def sweep_rows(records, order, key):
    rows = []
    for record in sorted(records, key=lambda item: (order.index(item["corner"]), item[key])):
        point = nominal(record)
        good = [item for item in record["points"] if "failure" not in item]
        rows.append([record["corner"], f"{record[key]:g}",
                     figure_text(point, "zt_dbohm"), figure_text(point, "bw_mhz"),
                     figure_text(point, "peaking_db"), figure_text(point, "pm_deg"),
                     figure_text(point, "noise_na"),
                     f"{min(item['bw_mhz'] for item in good):.4g}" if good else "failed",
                     f"{max(item['peaking_db'] for item in good):.4g}" if good else "failed",
                     f"{min(item['pm_deg'] for item in good):.4g}" if good else "failed"])
    return rows


def miss_rows(records, limits):
    rows = []
    for record in records:
        for point in record["points"]:
            misses = point_misses(point, limits)
            if misses:
                where = f"{record['corner']}, {record['vdd']:g} V, {record['temp']:g} C, {point['cpd_ff']:.0f} fF"
                detail = point.get("failure") or ", ".join(
                    f"{row} {point[figure]:.4g}" for row, figure in
                    (("zt", "zt_dbohm"), ("bw", "bw_mhz"), ("peaking", "peaking_db"),
                     ("stability", "pm_deg"), ("noise", "noise_na")) if row in misses)
                rows.append([where, detail])
    return rows


def spot_rows(records):
    rows = []
    for record in sorted(records, key=lambda item: (item["corner"], item["vdd"], item["temp"], item["cpd_ff"])):
        figures = record["figures"]
        rows.append([record["corner"], f"{record['vdd']:g}", f"{record['temp']:g}", f"{record['cpd_ff']:.0f}",
                     f"{figures['model_bw_mhz']:.4g}", f"{figures['transistor_bw_mhz']:.4g}",
                     f"{figures['bw_error_pct']:.2f}"])
    return rows


def draw(photodiode_plot, conditions_plot, supply, temperature, order, limits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw bandwidth and peaking against the photodiode at each corner's own supply
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    for corner in order:
        own = [record for record in supply if record["corner"] == corner]
        record = min(own, key=lambda item: abs(item["vdd"] - item["corner_vdd"]))
        points = [point for point in record["points"] if "failure" not in point]
        cpd = [point["cpd_ff"] for point in points]
        axes[0].plot(cpd, [point["bw_mhz"] for point in points], marker="o", label=corner)
        axes[1].plot(cpd, [point["peaking_db"] for point in points], marker="o", label=corner)
    axes[0].axhline(limits["bw"][1], color="0.5", linestyle="--", linewidth=0.8)
    axes[1].axhline(limits["peaking"][1], color="0.5", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("bandwidth (MHz)")
    axes[1].set_ylabel("peaking (dB)")
    for axis in axes:
        axis.set_xlabel("photodiode capacitance (fF)")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle("Model, extracted macro, each corner at its own supply and temperature", fontsize=10)
    figure.tight_layout()
    figure.savefig(photodiode_plot)
    plt.close(figure)

    # Draw the 200 fF bandwidth against supply and temperature
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100, sharey=True)
    for axis, records, key, label in ((axes[0], supply, "vdd", "supply (V)"),
                                      (axes[1], temperature, "temp", "temperature (C)")):
        for corner in order:
            own = sorted((record for record in records if record["corner"] == corner), key=lambda item: item[key])
            if not own:
                continue
            axis.plot([record[key] for record in own],
                      [nominal(record).get("bw_mhz", float("nan")) for record in own], marker="o", label=corner)
        axis.set_xlabel(label)
        axis.grid(alpha=0.3)
        axis.axhline(limits["bw"][1], color="0.5", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("bandwidth at 200 fF (MHz)")
    axes[1].legend(fontsize=8)
    figure.suptitle("Model, extracted macro, supply and temperature swept at each corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(conditions_plot)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="folder with supply, temperature and spot runs")
    parser.add_argument("table", type=pathlib.Path)
    parser.add_argument("photodiode_plot", type=pathlib.Path)
    parser.add_argument("conditions_plot", type=pathlib.Path)
    options = parser.parse_args()

    try:
        corners = corners_of(CONFIG)
        order = list(corners)
        limits = row_limits(LIMITS)
        supply = read_runs(options.runs, "sweep.json", "supply")
        temperature = read_runs(options.runs, "sweep.json", "temperature")
        spot = read_runs(options.runs, "model.json", "spot_*")
        for record in supply + temperature:
            if record["corner"] not in corners:
                raise MeasureError(f"corner {record['corner']} is not in {CONFIG}")
            record["corner_vdd"] = corners[record["corner"]]["vdd"]
        progress(f"{len(supply)} supply runs, {len(temperature)} temperature runs, {len(spot)} spot checks")
        headings = ["Corner", "", "Zt dBohm", "BW MHz", "Peak dB", "PM deg", "Noise nA",
                    "Least BW", "Most peak", "Least PM"]
        supply_table = rst_table(["Corner", "Supply V"] + headings[2:], sweep_rows(supply, order, "vdd"))
        temperature_table = rst_table(["Corner", "Temp C"] + headings[2:],
                                      sweep_rows(temperature, order, "temp"))
        misses = miss_rows(supply + temperature, limits)
        spots = spot_rows(spot)
    except (MeasureError, KeyError) as error:
        sys.exit(f"sweep_table: {error}")

    swept = ", ".join(f"{value * 1e15:.0f}" for value in PHOTODIODES)
    lines = [
        "Model sweeps",
        "============",
        "",
        ".. This file is generated by scripts/sweep_table.py (make sweeps). Do not edit it.",
        "",
        "Every figure here comes from the small-signal model, built from an operating point of the",
        "extracted macro at each point (``signoff sim benches/sweeps.toml model_sweep``), except the",
        "spot checks at the end, which also simulate the transistors. The photodiode is swept over",
        f"{swept} fF on each operating point. The first figures are at 200 fF; *Least BW*,",
        "*Most peak* and *Least PM* are the worst over the photodiode sweep. The model's noise",
        "leaves out flicker and short-channel excess noise and reads about 20 % below the noise",
        "bench, so its noise column shows trends only.",
        "",
        "Supply",
        "------",
        "",
        "Each corner's process, passives and temperature, with the supply swept.",
        "",
        supply_table,
        "Temperature",
        "-----------",
        "",
        "Each corner's process, passives and supply, with the temperature swept. ss_cold and ss_hot",
        "differ only in temperature, as do ff_cold and ff_hot, so only tt, ss_hot and ff_hot are run.",
        "",
        temperature_table,
        "Misses",
        "------",
        "",
        "Every sweep point that misses a limit of the specification's rows (Zt, bandwidth, peaking,",
        "phase margin, noise), including photodiode values outside the rows' 100 to 300 fF.",
        "",
    ]
    lines.append(rst_table(["Point", "Missed"], misses) if misses else "No point misses a limit.\n")
    lines += [
        "Spot checks",
        "-----------",
        "",
        "The model bench at a few points outside the sign-off runs (``signoff sim benches/sweeps.toml",
        "model_spot``): the model's bandwidth against the transistors' own ``.ac``.",
        "",
        rst_table(["Corner", "Supply V", "Temp C", "Cpd fF", "Model BW MHz", "Transistor BW MHz",
                   "Error %"], spots),
    ]
    options.table.write_text("\n".join(lines))
    progress(f"wrote {options.table}")
    draw(options.photodiode_plot, options.conditions_plot, supply, temperature, order, limits)
    progress(f"wrote {options.photodiode_plot} and {options.conditions_plot}")


if __name__ == "__main__":
    main()
