#!/usr/bin/env python3
"""Block bench runner"""
import argparse
import os
import re
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Read the corners from the specification's locked limits
LIMITS = ROOT / "signoff" / "tia.limits.toml"
CORNERS = {
    corner["name"]: (corner["process"], corner["vdd"], corner["temp"],
                     {"high": "high", "low": "low"}.get(corner.get("res"), "typical"))
    for corner in tomllib.loads(LIMITS.read_text())["corner"]
}


def kit_header(corner):
    process, vdd, temp, passives = CORNERS[corner]
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not models.is_dir():
        sys.exit(f"run_block: no sky130A models under {models}")
    param = {"typical": "nom", "high": "high", "low": "low"}[passives]
    continuous = models / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{param}.spice",
        f".include {continuous}/parameters_cap_{param}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {models}/corners/{process}.spice",
        f".include {models}/corners/{process}/specialized_cells.spice",
        f".include {models}/rescap/res_{passives}__cap_{passives}.spice",
        f".include {models}/rescap/res_{passives}__cap_{passives}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run one block bench at one corner.")
    parser.add_argument("deck", help="deck under benches/blocks, with or without .sp")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    args = parser.parse_args()

    deck = pathlib.Path(args.deck)
    if not deck.exists():
        deck = ROOT / "benches" / "blocks" / (args.deck.removesuffix(".sp") + ".sp")
    if not deck.exists():
        sys.exit(f"run_block: no deck {args.deck}")

    # Lay out the run folder
    run = ROOT / "build" / "blocks" / f"{deck.stem}_{args.corner}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "kit.spice").write_text(kit_header(args.corner))
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (run / "run.sp").write_text(deck.read_text())

    # Run ngspice in the folder
    print(f"run_block: {deck.name} at {args.corner} in {run}", flush=True)
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = (run / "run.log").read_text()
    for line in text.splitlines():
        if re.match(r"^[A-Za-z_]\w* = \S", line):
            print(line)
    if result.returncode != 0 or "error" in text.lower():
        print(f"run_block: ngspice failed or reported an error, see {run / 'run.log'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
