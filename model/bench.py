"""Model against the transistors"""

import argparse
import json
import math
import os
import pathlib
import sys

from measure import probes, response
from measure.startup import DEAD_BIAS
from measure.table import MeasureError, read_table, read_text, spice_number
from model import linear, netlist, roots, tia
from model import operating_point as op

TOP = "cells/tia.spice"
ROOT_LIMIT = 3.0
PZ_CORNER = "tt"


def bandwidth_error_pct(modelled, measured):
    """Absolute error of the model's bandwidth against the transistors', in percent."""
    if not (measured > 0 and modelled > 0):
        raise MeasureError(f"bandwidths must be positive (model {modelled:g}, transistors {measured:g})")
    return 100 * abs(modelled / measured - 1)


def setting_from_environment():
    """Files and conditions that signoff gives a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    photodiode = spice_number(os.environ.get("SIGNOFF_CPD", "200f"))
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "cells": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "tops": [],
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "setting": tia.Setting(temperature=float(os.environ["SIGNOFF_TEMP"]), photodiode=photodiode),
    }


def read_cells(run):
    """The cells of the run, and the top levels of TOP unless tia_open is among the cells.

    An extracted macro brings its own flat tia_open, which TOP would define a second time.
    """
    subcircuits = netlist.read_files(run["cells"])
    if tia.OPEN_TOP not in subcircuits:
        run["tops"] = [TOP]
        subcircuits = netlist.read_files(run["cells"], TOP)
    op.progress(f"{tia.OPEN_TOP} from {TOP if run['tops'] else run['cells']}")
    return subcircuits


def netlists(run):
    return [run["cells"], *run["tops"]]


def bench_lines(setting):
    # fb and inn are joined here, so that x1 is tia_open and its nets keep the macro's flat names
    return [f".param cpd={setting.photodiode:.6g}",
            "vdd vdd 0 {vdd}",
            "x1 in in out vdd vdd 0 tia_open",
            "ipd in 0 dc 0 ac 1",
            "cpd in 0 {cpd}",
            f"cload out 0 {setting.load:.6g}"]


def operating_point(run, items, transistor_ac=True):
    """Every element's small-signal values, and the transistors' own Zt when asked."""
    names = op.vectors(items)
    control = ["op"] + [f"print {name}" for name in names]
    if transistor_ac:
        control += ["set wr_singlescale", "set wr_vecnames", "ac dec 40 100k 10g",
                    "let zt_re = real(v(out))", "let zt_im = imag(v(out))",
                    "wrdata ac.txt zt_re zt_im"]
    deck = op.deck_text("Operating point and transimpedance", run["header"], netlists(run),
                        bench_lines(run["setting"]), control)
    checked = probes.check([(str(path), read_text(path)) for path in netlists(run)] + [("deck", deck)])
    op.progress(f"{len(checked)} probed nets found in the netlists")
    text = op.run_ngspice(deck, run["folder"], "operating_point")
    printed = op.read_printed(text, names)
    bias = printed[op.bias_vector(items)]
    if bias < DEAD_BIAS:
        raise MeasureError(f"bias not up: {bias * 1e6:.4g} uA in the reference device")
    op.progress(f"bias up at {bias * 1e6:.3f} uA")
    run["levels"] = {name: printed[name] for name in op.LEVELS}
    op.progress("dc levels " + ", ".join(f"{name} {value:.4f} V" for name, value in run["levels"].items()))
    return op.element_values(items, printed)


def gave_up(text):
    found = "iteration limit reached" in text
    if found:
        op.progress(".pz hit its iteration limit; a root it missed below the limit stays unpaired")
    return found


def pole_zero_run(run):
    """ngspice .pz of the closed loop on the transistors, from the photodiode current to the output."""
    control = ["op", "pz in 0 out 0 cur pz", "print all"]
    deck = op.deck_text("Poles and zeros of the closed loop", run["header"], netlists(run),
                        bench_lines(run["setting"]), control)
    text = op.run_ngspice(deck, run["folder"], "pole_zero")
    return roots.read_pz(text), gave_up(text)


def linear_pole_zero_run(run, model):
    """ngspice .pz of the model's closed loop, written out as a linear netlist."""
    network = model.closed_loop()
    op.progress(f"linear netlist of {len(network.nodes)} nodes, {linear.unknowns(network)} unknowns")
    deck = linear.deck_text(network, tia.INPUT, tia.OUTPUT, "Poles and zeros of the linear closed loop")
    text = op.run_ngspice(deck, run["folder"], "pole_zero_linear")
    return roots.read_pz(text), gave_up(text)


def root_record(values):
    return [[float(value.real), float(value.imag)] for value in values]


def compare_roots(model, reference, gbw):
    """The closed-loop roots below ROOT_LIMIT times GBW against one .pz run."""
    limit = ROOT_LIMIT * gbw
    reference_poles, reference_zeros = reference
    model_poles, model_zeros = model.closed_loop_roots()
    worst, pole_pairs, zero_pairs, lonely = roots.compare(
        reference_poles, reference_zeros, model_poles, model_zeros, limit)
    for kind, pairs in (("pole", pole_pairs), ("zero", zero_pairs)):
        for ours, theirs in pairs:
            op.progress(f"{kind} ngspice {roots.hertz(ours) / 1e6:10.4g} MHz  "
                        f"model {roots.hertz(theirs) / 1e6:10.4g} MHz")
    for kind, side, root in lonely:
        op.progress(f"{kind} {side} {roots.hertz(root) / 1e6:10.4g} MHz has no partner")
    paired = pole_pairs + zero_pairs
    return {"limit_hz": limit, "worst_pct": worst,
            "returned_pct": roots.error_pct(paired) if paired else None,
            "pole_pairs": [root_record(pair) for pair in pole_pairs],
            "zero_pairs": [root_record(pair) for pair in zero_pairs],
            "unpaired": [[kind, side, float(root.real), float(root.imag)] for kind, side, root in lonely]}


def pole_zero_check(run, model, gbw, record):
    """pz_error_pct from the first netlist whose .pz returns every root, else from the transistors.

    The transistors come first, then the linear netlist of the same operating point.
    """
    results = {}
    for name, solve in (("transistors", lambda: pole_zero_run(run)),
                        ("linear", lambda: linear_pole_zero_run(run, model))):
        reference, limited = solve()
        op.progress(f".pz on the {name} netlist")
        results[name] = compare_roots(model, reference, gbw)
        results[name].update(gave_up=limited, roots=[root_record(values) for values in reference])
    chosen = next((name for name, result in results.items() if not result["unpaired"]), "transistors")
    result = results[chosen]
    op.progress(f"pz_error_pct from .pz on the {chosen} netlist"
                + (f", {len(result['unpaired'])} roots unpaired" if result["unpaired"] else ""))
    record.update(pz_netlist=chosen, pz_runs=results, ngspice_roots=result["roots"])
    figures = [("pz_error_pct", result["worst_pct"])]
    if result["returned_pct"] is not None:
        figures.append(("pz_returned_error_pct", result["returned_pct"]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-pz", action="store_true", help="skip .pz even at tt")
    options = parser.parse_args(argv)
    try:
        run = setting_from_environment()
        subcircuits = read_cells(run)
        items = tia.elements(subcircuits, tia.INPUT, tia.INPUT)
        op.progress(f"{len(items)} elements at {run['corner']}, "
                    f"photodiode {run['setting'].photodiode * 1e15:.0f} fF")

        # Build the model from the operating point
        values = operating_point(run, items)
        model = tia.Model(subcircuits, values, run["setting"])

        # Compare the bandwidth with the transistors
        transistor = read_table(run["folder"] / "ac.txt", ["frequency", "zt_re", "zt_im"])
        measured = response.transimpedance(transistor["frequency"], transistor["zt_re"],
                                           transistor["zt_im"])
        modelled = model.figures(transistor["frequency"])
        bw_error = bandwidth_error_pct(modelled["bw_mhz"], measured["bw_mhz"])
        loop = model.loop_figures()
        noise_total, shares = model.input_noise()
        figures = [("bw_error_pct", bw_error),
                   ("model_bw_mhz", modelled["bw_mhz"]),
                   ("transistor_bw_mhz", measured["bw_mhz"]),
                   ("model_zt_dbohm", modelled["zt_dbohm"]),
                   ("model_peaking_db", modelled["peaking_db"]),
                   ("model_gbw_mhz", loop["gbw_hz"] / 1e6),
                   ("model_noise_na", noise_total * 1e9)]
        if loop["pm_deg"] is None:
            op.progress(f"no model phase margin: {loop['no_margin']}")
        else:
            figures.append(("model_pm_deg", loop["pm_deg"]))
        for name, share in shares[:6]:
            op.progress(f"noise share {100 * share:5.1f} %  {name}")
        record = {"corner": run["corner"], "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
                  "temp": run["setting"].temperature, "cpd_ff": run["setting"].photodiode * 1e15,
                  "levels": run["levels"], "figures": dict(figures), "noise_shares": shares}

        # Compare the roots at the typical corner
        if run["corner"] == PZ_CORNER and not options.no_pz:
            figures += pole_zero_check(run, model, loop["gbw_hz"], record)
            record["figures"] = dict(figures)
        (run["folder"] / "model.json").write_text(json.dumps(record, indent=1))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
