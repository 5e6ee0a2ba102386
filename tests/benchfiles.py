"""Bench run files and the post command for tests"""

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROBE_CASES = ROOT / "tests" / "cases" / "probes"


def write_table(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_netlists(folder, form="hierarchical"):
    """Copy a run's deck and cells.spice, whose probes all resolve, into a run folder."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(PROBE_CASES / form / name, pathlib.Path(folder) / name)


def run_post(bench, folder, *options, env_extra=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    env.update(env_extra or {})
    print(f"running measure.post {bench} {' '.join(options)}")
    result = subprocess.run([sys.executable, "-m", "measure.post", bench, *options], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line {line!r}"
        figures[name] = float(value)
    return result, figures


def first_order(time, source, tau):
    step = time[1] - time[0]
    a = np.exp(-step / tau)
    ramp = tau / step * (1 - a)
    output = np.zeros_like(source)
    for n in range(len(source) - 1):
        output[n + 1] = a * output[n] + source[n + 1] - a * source[n] - ramp * (source[n + 1] - source[n])
    return output
