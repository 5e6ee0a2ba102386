"""Power-down levels and wake-up time"""

import numpy as np

from measure.table import MeasureError, require_increasing, window_mean

BAND = 5e-3
SETTLED_SPAN = 1e-6
HOLD_AFTER = 5e-6
HOLD_SPAN = 0.5e-6
BIAS_BEFORE = 100e-9
DARK_SPAN = 100e-9
PULSE_GUARD = 10e-9
STEP_SPAN = 50e-9
DARK_MATCH = 5e-3
STEP_MATCH = 0.10


class NotOn(MeasureError):
    """The output does not answer as an IP that is on."""


def prepare(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if len(time) < 2:
        raise MeasureError(f"{len(time)} samples, at least 2 needed")
    for signal in signals:
        if signal.shape != time.shape:
            raise MeasureError(f"{signal.size} samples against {time.size} times")
    require_increasing(time, "time", strict=False)
    return (time, *signals)


def last_crossing(time, signal, level, rising):
    """Time of the last crossing of a level in one direction, interpolated."""
    time, signal = prepare(time, signal)
    above = signal > level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if steps.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = int(steps[-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def settling_time(time, signal, start, band=BAND, span=SETTLED_SPAN, final=None):
    """Seconds from start to the last entry of the signal into +/-band of its final value.

    The final value is the last sample unless one is given. A signal that
    leaves the band within the last span has not settled and gives no figure.
    """
    time, signal = prepare(time, signal)
    if time[-1] - span < start:
        raise MeasureError(f"run ends at {time[-1]:g} s, too soon after {start:g} s to show settling")
    final = signal[-1] if final is None else final
    outside = (np.abs(signal - final) > band) & (time >= start)
    if np.any(outside & (time >= time[-1] - span)):
        raise MeasureError(f"output never settles: it leaves +/-{band * 1e3:g} mV of its final "
                           f"{final:.4g} V within the last {span * 1e6:g} us")
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    edge = final + band if signal[last] > final else final - band
    fraction = (signal[last] - edge) / (signal[last] - signal[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def excursion(time, signal, start):
    """Largest rise of the signal above its final value after start, zero if none."""
    time, signal = prepare(time, signal)
    after = time >= start
    if not np.any(after):
        raise MeasureError(f"no samples after {start:g} s")
    return max(0.0, float(signal[after].max() - signal[-1]))


def pulse_window(time, light):
    """Start, end and height of the one light pulse that closes the run."""
    time, light = prepare(time, light)
    height = float(light.max())
    if not height > 0:
        raise MeasureError("no light pulse in the run")
    lit = light > height / 2
    rising = np.flatnonzero(lit[1:] & ~lit[:-1])
    falling = np.flatnonzero(~lit[1:] & lit[:-1])
    if rising.size != 1 or falling.size != 1 or not rising[0] < falling[0]:
        raise MeasureError(f"{rising.size} rising and {falling.size} falling pulse edges, one pulse expected")
    start = last_crossing(time, light, height / 2, rising=True)
    end = last_crossing(time, light, height / 2, rising=False)
    return start, end, height


def pulse_response(time, vout, start, end):
    """Dark level before the pulse, and the step of the output over the pulse's last part.

    Both windows stop short of the pulse's edge, where the output starts to move.
    """
    time, vout = prepare(time, vout)
    if start - DARK_SPAN < time[0] or end - start < 2 * STEP_SPAN:
        raise MeasureError(f"pulse from {start:g} to {end:g} s leaves no room for the dark and lit windows")
    dark = window_mean(time, vout, start - DARK_SPAN, start - PULSE_GUARD)
    lit = window_mean(time, vout, end - STEP_SPAN, end)
    return dark, lit - dark


def check_on(time, vout, twin, light, floor):
    """The output's dark level and pulse step against a twin that was never powered down.

    The twin must answer the pulse with at least floor ohms, since a fault in
    the schematic holds both instances alike. The output's dark level must lie
    within DARK_MATCH of the twin's and its step within STEP_MATCH of the twin's.
    """
    start, end, height = pulse_window(time, light)
    dark, step = pulse_response(time, vout, start, end)
    twin_dark, twin_step = pulse_response(time, twin, start, end)
    if twin_step < floor * height:
        raise NotOn(f"twin steps {twin_step * 1e3:.4g} mV for {height * 1e6:.4g} uA, under the "
                    f"{floor * height * 1e3:.4g} mV of {floor:.4g} ohm, so it is not on")
    if abs(dark - twin_dark) > DARK_MATCH:
        raise NotOn(f"dark output {dark:.4f} V against the twin's {twin_dark:.4f} V, "
                    f"more than {DARK_MATCH * 1e3:g} mV apart")
    if abs(step - twin_step) > STEP_MATCH * twin_step:
        raise NotOn(f"pulse step {step * 1e3:.4g} mV against the twin's {twin_step * 1e3:.4g} mV, "
                    f"more than {STEP_MATCH:.0%} apart")
    return {"dark": dark, "step": step, "twin_dark": twin_dark, "twin_step": twin_step, "pulse": start}


def wakeup(time, vout, ven, vdd, light, twin, floor):
    """Wake-up time from en rising through vdd/2 to the output's settling, and the excursion.

    Both are taken before the closing light pulse, and only for an output that
    answers the pulse as its twin does.
    """
    time, vout, ven, light, twin = prepare(time, vout, ven, light, twin)
    rise = last_crossing(time, ven, vdd / 2, rising=True)
    result = check_on(time, vout, twin, light, floor)
    if not rise < result["pulse"]:
        raise MeasureError(f"light pulse at {result['pulse']:g} s comes before en rises at {rise:g} s")
    dark = time < result["pulse"] - PULSE_GUARD
    result.update(wakeup=settling_time(time[dark], vout[dark], rise),
                  excursion=excursion(time[dark], vout[dark], rise), rise=rise)
    return result


def powerdown(time, ivdd, vout, ven, ibias, vdd, dead_bias):
    """Supply current and output level from HOLD_AFTER after en falls to the end of the run.

    ngspice counts a source's current into its positive node, so a supply that
    delivers power reads negative. The bias must be up just before en falls.
    """
    time, ivdd, vout, ven, ibias = prepare(time, ivdd, vout, ven, ibias)
    fall = last_crossing(time, ven, vdd / 2, rising=False)
    before = float(np.interp(fall - BIAS_BEFORE, time, ibias))
    if before < dead_bias:
        raise MeasureError(f"bias not up before en fell: {before * 1e6:.4g} uA")
    start = fall + HOLD_AFTER
    if time[-1] < start + HOLD_SPAN:
        raise MeasureError(f"run ends at {time[-1]:g} s, before {start + HOLD_SPAN:g} s")
    held = time >= start
    return {"current": -window_mean(time, ivdd, start, time[-1]),
            "out": float(np.abs(vout[held]).max()), "bias_before": before, "fall": fall}


def pattern_after(moment, first, period):
    """Start of the first pattern, of those at first + k period, that begins at or after moment."""
    if not period > 0:
        raise MeasureError(f"pattern period must be positive, got {period:g}")
    return first + max(0, int(np.ceil((moment - first) / period - 1e-9))) * period
