#!/usr/bin/env python3
"""Margin of one compensation loop inside the closed TIA"""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import loop, probes  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402

# Branch resistor and split node of each loop
LOOPS = {"inner": ("xrc2 cm2", "fbr"), "outer": ("xrc1 cm1", "fbl")}

PROBE = """let vinn_re = real(v(x1.xcore.{node}))
let vinn_im = imag(v(x1.xcore.{node}))
let vfb_re = real(v(x1.xcore.{node}_return))
let vfb_im = imag(v(x1.xcore.{node}_return))
let ivinj_re = real(i(v.x1.xcore.vbreak))
let ivinj_im = imag(i(v.x1.xcore.vbreak))
let vcout_re = vinn_re
let vcout_im = vinn_im
wrdata {name} vinn_re vinn_im vfb_re vfb_im ivinj_re ivinj_im vcout_re vcout_im
"""


def broken_core(which):
    """The core, renamed, with the compensation branch returned through a Tian break."""
    branch, node = LOOPS[which]
    text = (ROOT / "cells/tia_core.spice").read_text().replace("tia_core", "tia_core_broken")
    text, count = re.subn(rf"^({branch}) {node} ", rf"\1 {node}_return ", text, flags=re.M)
    if count != 1:
        sys.exit(f"compensation_loop: no '{branch} {node}' line in tia_core")
    breaker = (f"vbreak {node} {node}_return dc 0 ac {{vtest}}\n"
               f"ibreak 0 {node}_return dc 0 ac {{itest}}\n.ends tia_core_broken")
    return text.replace(".ends tia_core_broken", breaker), node


def broken_top():
    """The top levels, renamed, around the broken core."""
    text = (ROOT / "cells/tia.spice").read_text()
    for cell in ("tia_core", "tia_open", "tia"):
        text = re.sub(rf"\b{cell}\b", f"{cell}_broken", text)
    return text


def main():
    parser = argparse.ArgumentParser(description="Tian margin of a compensation loop in the closed TIA.")
    parser.add_argument("which", choices=sorted(LOOPS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cpd", default="100f")
    args = parser.parse_args()

    # Write the broken cells, the deck and its configuration
    folder = ROOT / "build" / "compensation_loop" / f"{args.which}_{args.corner}_{args.cpd}"
    folder.mkdir(parents=True, exist_ok=True)
    core, node = broken_core(args.which)
    (folder / "broken.spice").write_text(core + broken_top())
    deck = (f"* {args.which} compensation loop\n.param vtest=1 itest=0\n"
            f".include {folder}/broken.spice\nvdd vdd 0 {{vdd}}\nx1 in in out vdd vdd 0 tia_open_broken\n"
            f"cpd in 0 {args.cpd}\ncload out 0 150f\n.control\nset num_threads=1\nset wr_singlescale\n"
            "set wr_vecnames\nac dec 40 10 20g\n" + PROBE.format(node=node, name="voltage.txt") +
            "alterparam vtest=0\nalterparam itest=1\nreset\nac dec 40 10 20g\n" +
            PROBE.format(node=node, name="current.txt") + ".endc\n.end\n")
    (folder / "run.sp").write_text(deck)
    (folder / "loop.toml").write_text(
        f'include = "benches/crossings.toml"\n\n[[bench]]\nname = "compensation"\n'
        f'deck = "{(folder / "run.sp").relative_to(ROOT)}"\n')

    # Run it through signoff sim and read every unity crossing
    print(f"compensation_loop: {args.which} loop at {args.corner}, cpd {args.cpd}, in {folder}", flush=True)
    out = folder / "out"
    result = subprocess.run(["signoff", "sim", str(folder / "loop.toml"), "compensation", "--corner", args.corner,
                             "--schematic", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    runs = list((out / "spec" / "compensation").glob("*/voltage.txt"))
    if result.returncode != 0 or len(runs) != 1:
        sys.exit(f"compensation_loop: the run failed, see {out}\n{result.stdout}{result.stderr}")
    folder = runs[0].parent

    # Check that the probes reached the broken core
    try:
        paths = probes.check_run(folder)
    except MeasureError as error:
        sys.exit(f"compensation_loop: {error}")
    print(f"compensation_loop: {len(paths)} probed nets and sources found in the run's netlists", flush=True)
    frequency, ratio = loop.return_ratio(read_table(folder / "voltage.txt"), read_table(folder / "current.txt"))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    crossings = loop.unity_crossings(frequency, np.abs(ratio))
    if not crossings:
        print(f"no unity crossing; largest |T| {20 * np.log10(np.abs(ratio).max()):.1f} dB")
    for crossing, index in crossings:
        angle = float(np.interp(index, np.arange(len(phase)), phase))
        print(f"crossing_mhz = {crossing / 1e6:.1f}  margin_deg = {loop.wrap_degrees(180 + angle):.1f}")


if __name__ == "__main__":
    main()
