"""Model over photodiode capacitance at one corner"""

import dataclasses
import json
import os
import sys

from measure.crossings import missed
from measure.table import MeasureError
from model import bench, tia
from model import operating_point as op

PHOTODIODES = [50e-15, 100e-15, 200e-15, 300e-15, 400e-15, 500e-15]

# The specification's rows that the model's figures fall under
ROW_FIGURES = {"zt": "zt_dbohm", "bw": "bw_mhz", "peaking": "peaking_db",
               "stability": "pm_deg", "noise": "noise_na"}


def point_misses(point, limits):
    """Rows whose limit a sweep point misses; a point without figures misses them all."""
    if "failure" in point:
        return list(ROW_FIGURES)
    misses = []
    for row, figure in ROW_FIGURES.items():
        if row not in limits:
            raise MeasureError(f"no limit for row {row}")
        if figure not in point:
            raise MeasureError(f"sweep point has no {figure}")
        if missed(point[figure], limits[row]):
            misses.append(row)
    return misses


def evaluate(model):
    """Figures of one model, or the reason it gave none."""
    try:
        figures = model.figures()
        margins = model.loop_figures()
        noise_total, _ = model.input_noise()
    except MeasureError as error:
        return {"failure": str(error)}
    if margins["pm_deg"] is None:
        return {"failure": margins["no_margin"]}
    return {"zt_dbohm": figures["zt_dbohm"], "bw_mhz": figures["bw_mhz"],
            "peaking_db": figures["peaking_db"], "pm_deg": margins["pm_deg"],
            "gbw_mhz": margins["gbw_hz"] / 1e6, "noise_na": noise_total * 1e9}


def main():
    try:
        run = bench.setting_from_environment()
        subcircuits = bench.read_cells(run)
        items = tia.elements(subcircuits, tia.INPUT, tia.INPUT)
        values = bench.operating_point(run, items, transistor_ac=False)
    except MeasureError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    # Sweep the photodiode on the one operating point
    points = []
    for photodiode in PHOTODIODES:
        setting = dataclasses.replace(run["setting"], photodiode=photodiode)
        result = evaluate(tia.Model(subcircuits, values, setting))
        result["cpd_ff"] = photodiode * 1e15
        points.append(result)
        text = result.get("failure") or ", ".join(
            f"{name} {value:.4g}" for name, value in result.items() if name != "cpd_ff")
        op.progress(f"cpd {photodiode * 1e15:.0f} fF: {text}")

    record = {"corner": run["corner"], "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
              "temp": run["setting"].temperature, "points": points}
    (run["folder"] / "sweep.json").write_text(json.dumps(record, indent=1))
    good = [point for point in points if "failure" not in point]
    if not good:
        print("model_sweep: no photodiode value gave figures", file=sys.stderr)
        return 1
    print(f"lowest_bw_mhz = {min(point['bw_mhz'] for point in good):.6g}")
    print(f"highest_peaking_db = {max(point['peaking_db'] for point in good):.6g}")
    print(f"lowest_pm_deg = {min(point['pm_deg'] for point in good):.6g}")
    print(f"failed_points = {len(points) - len(good)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
