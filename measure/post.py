"""Figures from a finished bench run"""

import argparse
import os
import pathlib
import sys

import numpy as np

from measure import compression, crossings, eye, loop, noise, prbs, response, startup, wakeup
from measure import probes, recovery, supply
from measure.table import MeasureError, read_table, require_increasing, window_mean

DEAD_BIAS = startup.DEAD_BIAS
WAKEUP_ROWS = "signoff/tia.toml"
LIMITS = "signoff/tia.limits.toml"


class Run:
    """The files of one bench run, with progress on stderr."""

    def __init__(self, folder, vdd):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd

    def table(self, name, columns, min_rows=2):
        path = self.folder / name
        progress(f"reading {path}")
        return read_table(path, columns, min_rows=min_rows)

    def supply(self):
        if self.vdd is None:
            raise MeasureError("supply voltage unknown: give --vdd or set SIGNOFF_VDD")
        return self.vdd


def progress(message):
    print(f"post: {message}", file=sys.stderr, flush=True)


def plain(value):
    """A number without exponent, six significant digits."""
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def bias_current(run):
    ibias = run.table("bias.txt", ["ibias"], min_rows=1)["ibias"][-1]
    if ibias < DEAD_BIAS:
        raise MeasureError(f"bias not up: ibias is {ibias * 1e6:.4g} uA, below {DEAD_BIAS * 1e6:g} uA")
    return [("ibias_ua", ibias * 1e6)]


def prbs_figures(run, options):
    data = run.table("prbs.txt", ["time", "vout"])
    result = eye.eye_opening(data["time"], data["vout"])
    progress(f"best sampling phase {result['phase'] * 1e12:.0f} ps after the bit boundary")
    return [("eye_pct", result["eye_pct"]), ("settled_swing_mv", result["swing"] * 1e3)]


def ac_figures(run, options):
    data = run.table("ac.txt", ["frequency", "zt_re", "zt_im"])
    result = response.transimpedance(data["frequency"], data["zt_re"], data["zt_im"])
    return [(name, result[name]) for name in ("zt_dbohm", "bw_mhz", "peaking_db")]


def noise_figures(run, options):
    spectrum = run.table("noise.txt", ["frequency", "onoise"])
    ac = run.table("ac.txt", ["frequency", "zt_re", "zt_im"])
    current = noise.input_noise(spectrum["frequency"], spectrum["onoise"],
                                ac["frequency"], ac["zt_re"], ac["zt_im"])
    return [("in_rms_na", current * 1e9)]


def compression_figures(run, options):
    swings = {}
    for name in ("small", "large"):
        data = run.table(f"{name}.txt", ["time", "vout"])
        swings[name] = compression.settled_swing(data["time"], data["vout"])
    loss = compression.compression_db(swings["small"], swings["large"],
                                      options.i_small, options.i_large)
    return [("compression_db", loss), ("swing_large_mv", swings["large"] * 1e3)]


def transimpedance_floor():
    """The least transimpedance of the specification, in ohm, from the locked zt row."""
    try:
        kind, value = crossings.row_limits(LIMITS)["zt"]
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"no zt row in {LIMITS} ({error})") from None
    if kind != "min":
        raise MeasureError(f"the zt row of {LIMITS} has a {kind}, not a min")
    return 10 ** (value / 20)


def startup_figures(run, options):
    floor = transimpedance_floor()
    figures = []
    for name, columns in (("startup_us", ["ibias", "istart", "vout"]),
                          ("startup_open_us", ["ibias_open", "istart_open", "vout_open"])):
        data = run.table("startup.txt", ["time", "light", "vtwin"] + columns)
        delay = startup.startup_time(data["time"], data[columns[0]], data[columns[1]], run.supply())
        on = wakeup.check_on(data["time"], data[columns[2]], data["vtwin"], data["light"], floor)
        progress(f"{name}: dark {on['dark']:.4f} V, step {on['step'] * 1e3:.4g} mV against the twin's "
                 f"{on['twin_dark']:.4f} V and {on['twin_step'] * 1e3:.4g} mV")
        figures.append((name, delay * 1e6))
    return figures


def powerdown_figures(run, options):
    data = run.table("powerdown.txt", ["time", "ivdd", "vout", "ven", "ibias"])
    result = wakeup.powerdown(data["time"], data["ivdd"], data["vout"], data["ven"], data["ibias"],
                              run.supply(), DEAD_BIAS)
    progress(f"en fell at {result['fall'] * 1e6:.4g} us")
    return [("ibias_ua", result["bias_before"] * 1e6), ("pd_current_ua", result["current"] * 1e6),
            ("pd_out_mv", result["out"] * 1e3)]


def toggle_figures(run, options):
    data = run.table("toggle.txt", ["time", "vout", "ven", "ibias"])
    time, vout, vdd = data["time"], data["vout"], run.supply()
    fall = wakeup.last_crossing(time, data["ven"], vdd / 2, rising=False)
    rise = wakeup.last_crossing(time, data["ven"], vdd / 2, rising=True)
    if not fall < rise:
        raise MeasureError(f"en rises at {rise * 1e6:.4g} us, before it falls at {fall * 1e6:.4g} us")

    # Take the first whole pattern after the wake-up bound
    bound = crossings.row_limits(WAKEUP_ROWS)["wakeup"][1] * 1e-6
    start = wakeup.pattern_after(rise + bound, prbs.START, prbs.PERIOD)
    progress(f"en fell at {fall * 1e6:.4g} us, rose at {rise * 1e6:.4g} us; "
             f"eye after the pattern at {start * 1e6:.4g} us")
    before = eye.eye_opening(time, vout)
    after = eye.eye_opening(time, vout, start)

    # Compare the bias over the two patterns, since the signal ripples it
    bias = [window_mean(time, data["ibias"], first, first + prbs.PERIOD) for first in (prbs.START, start)]
    if bias[0] < DEAD_BIAS:
        raise MeasureError(f"bias not up before en fell: {bias[0] * 1e6:.4g} uA")
    return [("eye_before_pct", before["eye_pct"]), ("eye_after_pct", after["eye_pct"]),
            ("swing_before_mv", before["swing"] * 1e3), ("swing_after_mv", after["swing"] * 1e3),
            ("bias_after_pct", 100 * bias[1] / bias[0])]


def wakeup_figures(run, options):
    # An IP that is not on gets its on-figure alone, so the time and excursion rows give no value.
    data = run.table("wakeup.txt", ["time", "vout", "ven", "light", "vtwin"])
    try:
        result = wakeup.wakeup(data["time"], data["vout"], data["ven"], run.supply(), data["light"],
                               data["vtwin"], transimpedance_floor())
    except wakeup.NotOn as error:
        progress(f"not on at the end of the run: {error}")
        return [("wakeup_on", 0.0)]
    progress(f"en rose at {result['rise'] * 1e6:.4g} us; dark {result['dark']:.4f} V, step "
             f"{result['step'] * 1e3:.4g} mV against the twin's {result['twin_dark']:.4f} V and "
             f"{result['twin_step'] * 1e3:.4g} mV")
    return [("wakeup_on", 1.0), ("wakeup_us", result["wakeup"] * 1e6),
            ("wakeup_excursion_mv", result["excursion"] * 1e3)]


def dc_figures(run, options):
    data = run.table("dc.txt", ["time", "ivdd", "vout", "vlevel"])
    time = data["time"]
    require_increasing(time, "time", strict=False)
    start, end = (time[0] + time[-1]) / 2, time[-1]

    # ngspice counts a source's current into its positive node, so a
    # supply that delivers power reads negative.
    delivered = -window_mean(time, data["ivdd"], start, end)
    if delivered <= 0:
        raise MeasureError(f"supply does not deliver current (mean i(vdd) is {-delivered:.4g} A)")
    offset = window_mean(time, data["vout"], start, end) - window_mean(time, data["vlevel"], start, end)
    return [("power_mw", run.supply() * delivered * 1e3), ("offset_mv", offset * 1e3)]


def loop_figures(run, options):
    voltage = run.table("tian_voltage.txt", loop.RUN_COLUMNS)
    current = run.table("tian_current.txt", loop.RUN_COLUMNS)
    step = run.table("step.txt", ["time", "vout"])
    frequency, ratio = loop.return_ratio(voltage, current)
    figures = []

    # Report the open-loop gain-bandwidth
    try:
        figures.append(("gbw_mhz", loop.open_loop_gbw(voltage) / 1e6))
    except MeasureError as error:
        progress(f"gbw: not found ({error})")

    # Give a margin only for a loop shown stable by both the loop gain and the step
    reasons = []
    try:
        margin, crossover = loop.phase_margin(frequency, ratio)
        progress(f"crossover at {crossover / 1e6:.4g} MHz")
    except loop.NoMargin as error:
        reasons.append(f"loop gain: {error}")
    try:
        if run.vdd is None:
            raise loop.NoMargin("supply voltage unknown, so the step cannot be checked against the rails")
        loop.step_check(step["time"], step["vout"], run.vdd)
    except loop.NoMargin as error:
        reasons.append(f"step: {error}")
    for reason in reasons:
        print(f"stability: no margin ({reason})", file=sys.stderr, flush=True)
    if not reasons:
        figures.append(("pm_deg", margin))
    return figures


def supply_figures(run, options):
    ripple = run.table("supply.txt", ["frequency", "supply_re", "supply_im"])
    light = run.table("zt.txt", ["frequency", "zt_re", "zt_im"])
    results = supply.rejection((ripple["frequency"], ripple["supply_re"], ripple["supply_im"]),
                               (light["frequency"], light["zt_re"], light["zt_im"]))
    figures = []
    for result in results:
        name = supply.label(result["frequency"])
        figures += [(f"supply_gain_{name}_db", result["gain_db"]),
                    (f"supply_in_{name}_na_per_mv", result["input_na_per_mv"])]
    return figures


def overload_figures(run, options):
    data = run.table("overload.txt", ["time", "vout", "vin"])
    result = eye.eye_opening(data["time"], data["vout"])
    progress(f"best sampling phase {result['phase'] * 1e12:.0f} ps after the bit boundary")
    return [("eye_pct", result["eye_pct"]), ("settled_swing_mv", result["swing"] * 1e3),
            ("in_min_v", float(data["vin"].min()))]


def burst_figures(run, options):
    data = run.table("burst.txt", ["time", "vout", "vin", "iphoto"])
    delay = recovery.recovery_time(data["time"], data["vout"], data["iphoto"])
    return [("recovery_ns", delay * 1e9), ("in_min_v", float(data["vin"].min())),
            ("out_max_v", float(data["vout"].max()))]


BENCHES = {
    "prbs": prbs_figures,
    "ac": ac_figures,
    "noise": noise_figures,
    "compression": compression_figures,
    "startup": startup_figures,
    "loop": loop_figures,
    "dc": dc_figures,
    "powerdown": powerdown_figures,
    "wakeup": wakeup_figures,
    "prbs_toggle": toggle_figures,
    "supply": supply_figures,
    "overload": overload_figures,
    "overload_burst": burst_figures,
}
# The bias is off at the end of these runs, so they check it before en falls
OWN_BIAS_CHECK = {"powerdown"}


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.post",
        description="Print the figures of a finished bench run as name = value lines.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="folder of the run's files (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply voltage in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--i-small", type=float, default=compression.SMALL_CURRENT,
                        help="small photocurrent step in A")
    parser.add_argument("--i-large", type=float, default=compression.LARGE_CURRENT,
                        help="large photocurrent step in A")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse_arguments(argv)
    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        vdd = options.vdd
        if vdd is None and os.environ.get("SIGNOFF_VDD"):
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except ValueError:
                raise MeasureError(f"SIGNOFF_VDD is not a number ({os.environ['SIGNOFF_VDD']})") from None
        run = Run(folder, vdd)

        # Check that every probe reaches a net of the netlists that ran
        paths = probes.check_run(run.folder)
        progress(f"{len(paths)} probed nets and sources found in {probes.CELLS} and {probes.DECK}")

        # Check the bias first
        figures = [] if options.bench in OWN_BIAS_CHECK else bias_current(run)
        figures += BENCHES[options.bench](run, options)
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"post: {options.bench}: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the figures only once all are made
    for name, value in figures:
        print(f"{name} = {plain(value)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
