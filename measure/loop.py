"""Loop gain and stability by Tian's method"""

import numpy as np

from measure.table import (TIME_TOLERANCE, MeasureError, require_increasing, require_span,
                           window_mean)

RUN_COLUMNS = ("frequency", "vinn_re", "vinn_im", "vfb_re", "vfb_im",
               "ivinj_re", "ivinj_im", "vcout_re", "vcout_im")
INJECTION_TOLERANCE = 1e-6
DC_PHASE_LIMIT = 5.0
GBW_READ_GAIN = 10.0
PHASE_SLACK = 0.01

STEP_TIME = 50e-9
STEP_END = 400e-9
FINAL_SHARE = 0.10
QUIET_SHARE = 0.25
SETTLE_LIMIT = 0.02
RINGING_FLOOR = 0.005
DECAY_SHARE = 0.5
DAMPING_FLOOR = 0.02
RINGING_LIMIT = 0.01
DAMPING_45 = 0.42
PERIOD_DECAY = float(np.exp(-2 * np.pi * DAMPING_45 / np.sqrt(1 - DAMPING_45 ** 2)))
MIN_STEP = 1e-3
RAIL_MARGIN = 20e-3


class NoMargin(MeasureError):
    """The loop is not shown stable, so no phase margin is given."""


def complex_column(run, name):
    return np.asarray(run[f"{name}_re"]) + 1j * np.asarray(run[f"{name}_im"])


def return_ratio(voltage_run, current_run):
    """Return ratio T at the break between fb and inn.

    The voltage run drives vinj (inn minus fb) with 1 V, the current run
    drives iinj with 1 A into fb. With Tv = -v(fb)/v(inn) from the first and
    Ti = -(1 + i(vinj))/i(vinj) from the second, the double injection gives
    T = (Tv Ti - 1) / (Tv + Ti + 2). Tian et al. ("Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001) show that this is
    the return ratio of the loop when every feedback path passes the break.
    Returns the frequencies and T.
    """
    for name, run in (("voltage", voltage_run), ("current", current_run)):
        missing = [column for column in RUN_COLUMNS if column not in run]
        if missing:
            raise MeasureError(f"{name} run lacks {', '.join(missing)}")
    frequency = np.asarray(voltage_run["frequency"], dtype=float)
    require_increasing(frequency, "frequency")
    if not np.array_equal(frequency, current_run["frequency"]):
        raise MeasureError("the voltage and current runs have different frequency sweeps")

    # Check each run carries its own injection
    vinn = complex_column(voltage_run, "vinn")
    vfb = complex_column(voltage_run, "vfb")
    scale = 1 + np.abs(vinn) + np.abs(vfb)
    if np.any(np.abs(vinn - vfb - 1) > INJECTION_TOLERANCE * scale):
        raise MeasureError("voltage run: v(inn) - v(fb) is not the 1 V injection")
    current_vinn = complex_column(current_run, "vinn")
    current_vfb = complex_column(current_run, "vfb")
    scale = 1 + np.abs(current_vinn) + np.abs(current_vfb)
    if np.any(np.abs(current_vinn - current_vfb) > INJECTION_TOLERANCE * scale):
        raise MeasureError("current run: v(inn) and v(fb) differ, so vinj is not shorted")

    # Combine the two injections
    ivinj = complex_column(current_run, "ivinj")
    if np.any(vinn == 0) or np.any(ivinj == 0):
        raise MeasureError("an injection run is zero at some frequency")
    voltage_ratio = -vfb / vinn
    current_ratio = -(1 + ivinj) / ivinj
    loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return frequency, loop


def unity_crossings(frequency, magnitude):
    """Every frequency where a magnitude falls through 1, log-log interpolated.

    Returns (frequency, fractional index) pairs, lowest first.
    """
    crossings = []
    for upper in np.flatnonzero((magnitude[1:] <= 1) & (magnitude[:-1] > 1)) + 1:
        lower = upper - 1
        fraction = np.log(magnitude[lower]) / np.log(magnitude[lower] / magnitude[upper])
        log_f = np.log(frequency[lower]) + fraction * np.log(frequency[upper] / frequency[lower])
        crossings.append((float(np.exp(log_f)), lower + fraction))
    return crossings


def unity_crossing(frequency, magnitude):
    """First frequency where a magnitude falls through 1, log-log interpolated."""
    crossings = unity_crossings(frequency, magnitude)
    if magnitude[0] <= 1 or not crossings:
        return None, None
    return crossings[0]


def open_loop_gbw(voltage_run):
    """Gain-bandwidth product of the amplifier gain -v(cout)/v(inn), in Hz.

    It is read as f * |A| where |A| falls through GBW_READ_GAIN, inside the
    dominant-pole slope. The unity-gain frequency is not used, because the
    compensation zeros flatten |A| near 1 and move that crossing by octaves.
    """
    frequency = np.asarray(voltage_run["frequency"], dtype=float)
    gain = -complex_column(voltage_run, "vcout") / complex_column(voltage_run, "vinn")
    crossing, _ = unity_crossing(frequency, np.abs(gain) / GBW_READ_GAIN)
    if crossing is None:
        raise MeasureError(
            f"open-loop gain does not fall through {GBW_READ_GAIN:g} between "
            f"{frequency[0]:g} and {frequency[-1]:g} Hz")
    return crossing * GBW_READ_GAIN


def wrap_degrees(angle):
    """Fold an angle into (-180, 180]."""
    return float(angle - 360 * np.ceil((angle - 180) / 360))


def phase_margin(frequency, loop):
    """Phase margin of T in degrees, given only for negative feedback at dc.

    Raises NoMargin when T at the lowest frequency is not real and positive,
    when the phase rises above 0 before crossover, or when |T| never
    crosses 1. Where |T| crosses 1 more than once, the worst margin and its
    crossover are returned. A loop with a right-half-plane pole can show the same |T| as
    a stable one with its phase turned by 180 degrees, and its Bode margin
    would then read as a healthy figure.
    """
    phase = np.degrees(np.unwrap(np.angle(loop)))
    magnitude = np.abs(loop)

    # Check the loop is negative at the lowest frequency
    if loop[0].real <= 0 or abs(phase[0]) > DC_PHASE_LIMIT:
        raise NoMargin(
            f"T at {frequency[0]:g} Hz is {loop[0]:.4g}, not real and positive")

    # Find the crossovers
    crossing, position = unity_crossing(frequency, magnitude)
    if crossing is None:
        raise NoMargin("|T| does not fall through 1 within the sweep")
    crossing_phase = float(np.interp(position, np.arange(len(phase)), phase))

    # Check the phase stays below 0 up to the first crossover
    highest = max(phase[:int(position) + 1].max(), crossing_phase)
    if highest > PHASE_SLACK:
        raise NoMargin(f"phase of T rises to {highest:.1f} degrees before crossover")

    # Take the worst margin where a resonance lifts |T| through 1 again
    margins = []
    for frequency_crossing, index in unity_crossings(frequency, magnitude):
        angle = float(np.interp(index, np.arange(len(phase)), phase))
        margins.append((wrap_degrees(180 + angle), frequency_crossing))
    return min(margins)


def check_damping(time, deviation):
    """Raise NoMargin when ringing decays slower than a 45 degree loop's.

    A second-order loop with the row's 45 degree margin has a damping ratio
    of 0.42, so a ringing peak comes back one period later at 5.5 % of
    itself. Each peak above DAMPING_FLOOR of the step is held to that, or to
    RINGING_LIMIT of the step where this is larger, because a small first
    overshoot followed by a smaller second mode is no sign of poor margin.
    """
    lobes = np.split(np.arange(len(deviation)), np.flatnonzero(np.diff(np.sign(deviation)) != 0) + 1)
    peaks = []
    for lobe in lobes:
        index = lobe[np.argmax(np.abs(deviation[lobe]))]
        if abs(deviation[index]) > RINGING_FLOOR:
            peaks.append((time[index], deviation[index]))
    for position, (when, peak) in enumerate(peaks):
        if abs(peak) <= DAMPING_FLOOR:
            continue
        later = [value for _, value in peaks[position + 1:] if np.sign(value) == np.sign(peak)]
        if later and abs(later[0]) > max(PERIOD_DECAY * abs(peak), RINGING_LIMIT):
            raise NoMargin(
                f"ringing decays slower than a 45 degree loop: a peak of {100 * peak:.1f} % "
                f"at {when * 1e9:.2f} ns comes back at {100 * later[0]:.1f} % one period later")


def step_check(time, vout, vdd, step_time=STEP_TIME, step_end=STEP_END):
    """Raise NoMargin unless a closed-loop photocurrent step settles cleanly."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    require_increasing(time, "time", strict=False)
    require_span(time, 0.0, step_end, "time", tolerance=TIME_TOLERANCE)
    end = time[-1]

    # Measure the step
    before = window_mean(time, vout, step_time / 2, step_time)
    final = window_mean(time, vout, end - FINAL_SHARE * end, end)
    amplitude = final - before
    if amplitude < MIN_STEP:
        raise NoMargin(
            f"step moves the output by {amplitude * 1e3:.3g} mV, so it did not rise with light")
    for level in (before, final):
        if level < RAIL_MARGIN or level > vdd - RAIL_MARGIN:
            raise NoMargin(f"output sits at {level:.3f} V, on a rail")

    # Check it was quiet before the step
    early = (time >= step_time / 2) & (time <= step_time)
    if np.max(np.abs(vout[early] - before)) > SETTLE_LIMIT * amplitude:
        raise NoMargin("output moves before the step")

    # Check it has settled
    late = time >= end - QUIET_SHARE * end
    worst = np.max(np.abs(vout[late] - final))
    if worst > SETTLE_LIMIT * amplitude:
        raise NoMargin(
            f"output still {100 * worst / amplitude:.1f} % of the step from its final value "
            f"over the last quarter of the run")

    # Check the ringing decays, peak by peak against a 45 degree loop, and over the last
    # two quarters of the run after the output first reaches its final value
    reached = np.flatnonzero((time >= step_time) & (vout - before >= amplitude))
    if reached.size == 0:
        return
    start = time[reached[0]]
    check_damping(time[reached[0]:], (vout[reached[0]:] - final) / amplitude)
    quarter = (end - start) / 4
    third = np.max(np.abs(vout[(time >= start + 2 * quarter) & (time < start + 3 * quarter)] - final))
    fourth = np.max(np.abs(vout[time >= start + 3 * quarter] - final))
    if fourth > RINGING_FLOOR * amplitude and fourth >= DECAY_SHARE * third:
        raise NoMargin(
            f"ringing does not decay ({100 * third / amplitude:.2f} % then "
            f"{100 * fourth / amplitude:.2f} % of the step)")
