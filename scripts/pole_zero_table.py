#!/usr/bin/env python3
"""Pole-zero table and map at tt"""
import argparse
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.crossings import rst_table  # noqa: E402
from measure.table import MeasureError, read_text  # noqa: E402
from model import origins, roots  # noqa: E402

LIMIT_GBW = 3.0
NETLISTS = {"transistors": "transistors", "linear": "linear small-signal netlist"}
DOUBLET = 0.05


def progress(message):
    print(f"pole_zero_table: {message}", flush=True)


def megahertz(value):
    return f"{value / 1e6:.4g}"


def origin_text(row):
    return ", ".join(f"{name} ({sensitivity:+.2f})" for name, sensitivity in row["origin"]
                     if abs(sensitivity) >= 0.05) or "none above 0.05"


def partner_text(row):
    if "neighbour_hertz" not in row:
        return "none within a factor of 2"
    text = f"{megahertz(row['neighbour_hertz'])} ({100 * row['separation']:.1f} %)"
    return text + ", doublet" if row["separation"] < DOUBLET else text


def amplifier_lines(rows):
    body = []
    for row in rows:
        nodes = ", ".join(f"{name} {100 * share:.0f} %" for name, share in row.get("nodes", []))
        body.append([row["kind"], megahertz(row["hertz"]), f"{row['damping']:.2f}",
                     "right" if row["rhp"] else "left", nodes, origin_text(row), partner_text(row)])
    return rst_table(["Root", "MHz", "Damping", "Half plane", "Energy at", "Most sensitive to",
                  "Partner, MHz"], body)


def closed_loop_lines(rows, reference, limit):
    partners = {}
    for kind, candidates in (("pole", reference[0]), ("zero", reference[1])):
        ours = [row["root"] for row in rows if row["kind"] == kind]
        theirs = [root for root in candidates if root.imag >= 0]
        pairs, _ = roots.pair_up(theirs, ours, limit)
        partners.update({(kind, model): found for found, model in pairs})
    body = []
    for row in rows:
        found = partners.get((row["kind"], row["root"]))
        if found is not None:
            ngspice = megahertz(roots.hertz(found))
            error = f"{100 * abs(row['hertz'] / roots.hertz(found) - 1):.2f}"
        else:
            ngspice, error = "not found", ""
        body.append([row["kind"], megahertz(row["hertz"]), f"{row['damping']:.2f}",
                     "right" if row["rhp"] else "left", ngspice, error, origin_text(row),
                     partner_text(row)])
    return rst_table(["Root", "Model MHz", "Damping", "Half plane", ".pz MHz", "Error %",
                  "Most sensitive to", "Partner, MHz"], body)


def draw_map(path, amplifier, closed, limit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    for axis, rows, title in ((axes[0], amplifier, "Amplifier v(cout)/v(inn)"),
                              (axes[1], closed, "Closed loop Zt")):
        for row in rows:
            root = row["root"] / (2e9 * np.pi)
            marker = "x" if row["kind"] == "pole" else "o"
            for value in {root, root.conjugate()}:
                axis.plot(value.real, value.imag, marker, color="C0" if marker == "x" else "C3",
                          fillstyle="none", markersize=7)
        span = limit / 1e9
        axis.set_xlim(-span, span)
        axis.set_ylim(-span, span)
        axis.axvline(0, color="0.6", linewidth=0.8)
        axis.axhline(0, color="0.6", linewidth=0.8)
        axis.set_xlabel("real part / 2 pi (GHz)")
        axis.set_title(title, fontsize=10)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("imaginary part / 2 pi (GHz)")
    figure.suptitle("Model at tt, extracted macro, roots below 3 GBW (x pole, o zero)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="model bench run folder at tt")
    parser.add_argument("table", type=pathlib.Path)
    parser.add_argument("plot", type=pathlib.Path)
    options = parser.parse_args()

    try:
        progress(f"reading {options.run}")
        record = json.loads(read_text(options.run / "model.json"))
        if record.get("corner") != "tt" or "ngspice_roots" not in record:
            raise MeasureError(f"{options.run} is not a model run at tt with .pz")
        gbw = record["figures"]["model_gbw_mhz"] * 1e6
        limit = LIMIT_GBW * gbw
        reference = [np.array([complex(*pair) for pair in side]) for side in record["ngspice_roots"]]
        model = origins.load(options.run, record["temp"])

        progress("finding the origin of each root")
        amplifier = origins.amplifier_rows(model, limit)
        closed = origins.closed_loop_rows(model, limit)
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"pole_zero_table: {error}")

    netlist = record.get("pz_netlist")
    runs = record.get("pz_runs", {})
    if netlist not in NETLISTS or set(runs) != set(NETLISTS):
        sys.exit(f"pole_zero_table: {options.run} does not say on which netlists .pz ran")
    verdict = [f"The row's figure comes from .pz on the {NETLISTS[netlist]}."]
    for name, words in NETLISTS.items():
        result = runs[name]
        unpaired = len(result["unpaired"])
        returned = result["returned_pct"]
        text = f"On the {words}, .pz "
        text += "gave up at its iteration limit, " if result["gave_up"] else "ran to its end, "
        text += (f"{unpaired} roots below the bound have no partner, so the error reads "
                 f"{result['worst_pct']:.0f} %" if unpaired else f"the worst error is {result['worst_pct']:.2f} %")
        if returned is not None and unpaired:
            text += f", and the paired roots agree within {returned:.2f} %"
        verdict.append(text + ".")
    lines = [
        "Poles and zeros at tt",
        "=====================",
        "",
        ".. This file is generated by scripts/pole_zero_table.py (make pole-zero). Do not edit it.",
        "",
        "These roots come from the small-signal model at tt, built from the operating point of the",
        "model bench (``signoff sim signoff/tia.toml model --corner tt``) on the extracted macro with",
        "a 200 fF photodiode. Roots below 3 GBW are listed, with GBW the model's "
        f"{gbw / 1e6:.0f} MHz, so the bound is {limit / 1e6:.0f} MHz. A complex pair is listed once.",
        "",
        "*Most sensitive to* gives the one or two parts whose size moves the root most, as",
        "d log f / d log size (a part's size scales all it stamps). *Energy at* gives the nodes",
        "that hold most of a pole's stored energy. *Partner* is the root of the other kind that",
        "sits beside it, paired one to one by nearest log frequency (within a factor of 2) with",
        "its distance. A zero and a pole closer than 5 % form a doublet, which cancels in the",
        "response.",
        "",
        "Amplifier",
        "---------",
        "",
        "The gain v(cout)/v(inn) with inn driven and fb loaded only by Rf, Cf and its wiring.",
        "",
    ]
    lines.append(amplifier_lines(amplifier))
    lines += [
        "",
        "Closed loop against ngspice",
        "---------------------------",
        "",
        "The transimpedance from the photodiode current to ``out``, against ngspice ``.pz``, paired",
        "by nearest log frequency in the same half plane. The bench runs ``.pz`` on two netlists of",
        "the same operating point: the transistors themselves, and a linear netlist that the model",
        "writes from its own equations (each transistor's gm, gmbs, gds and charge derivatives,",
        "with every resistor, MIM and extracted wiring capacitor). The table shows the partners",
        "from the netlist that gives the row's figure. A root with no partner counts as 100 %.",
        "",
        *verdict,
        "",
    ]
    lines.append(closed_loop_lines(closed, reference, limit))
    options.table.write_text("\n".join(lines))
    progress(f"wrote {options.table}")
    draw_map(options.plot, amplifier, closed, limit)
    progress(f"wrote {options.plot}")


if __name__ == "__main__":
    main()
