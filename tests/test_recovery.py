"""Burst recovery tests"""

import numpy as np
import pytest

from benchfiles import first_order, run_post, write_netlists, write_table

from measure import prbs, recovery
from measure.table import MeasureError

NS = 1e-9
DARK = 0.24
START = 200 * NS
END = 300 * NS
LEVEL = 0.5


def grid(end=2000 * NS, step=0.05 * NS):
    return np.linspace(0, end, int(round(end / step)) + 1)


def burst(time, start=START, end=END, peak=1e-3):
    """A burst with 150 ps edges centred on start and end."""
    edge = 150e-12
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - end + edge / 2) / edge, 0, 1)
    return peak * (rise - fall)


def output(time, tau, amplitude=LEVEL, end=END):
    """Dark before the burst, a high level during it, one-pole return after its end."""
    vout = np.where((time > START) & (time <= end), DARK + amplitude, DARK)
    after = time > end
    vout[after] = DARK + amplitude * np.exp(-(time[after] - end) / tau)
    return vout


def test_burst_edges_at_half_the_peak():
    time = grid()
    start, end = recovery.burst_edges(time, burst(time))
    assert start == pytest.approx(START, abs=1e-12)
    assert end == pytest.approx(END, abs=1e-12)


def test_one_pole_recovery():
    time = grid()
    tau = 5 * NS
    expected = tau * np.log(LEVEL / recovery.BAND)
    figure = recovery.recovery_time(time, output(time, tau), burst(time))
    assert figure == pytest.approx(expected, abs=0.02 * NS)

    # A time constant twice as long doubles the figure
    doubled = recovery.recovery_time(time, output(time, 2 * tau), burst(time))
    assert doubled == pytest.approx(2 * expected, abs=0.02 * NS)


def test_undershoot_counts_as_much_as_overshoot():
    time = grid()
    above = output(time, 5 * NS)
    below = np.where(time > END, 2 * DARK - above, above)
    assert recovery.recovery_time(time, below, burst(time)) == pytest.approx(
        recovery.recovery_time(time, above, burst(time)), abs=0.02 * NS)


def test_late_excursion_is_timed():
    # Back in the band after 20 ns, then a 20 mV bump from 500 to 520 ns
    time = grid()
    vout = output(time, 5 * NS)
    vout = vout + 0.02 * ((time > 500 * NS) & (time < 520 * NS))
    assert recovery.recovery_time(time, vout, burst(time)) == pytest.approx(220 * NS, abs=0.1 * NS)


def test_recovery_before_the_burst_ends_reads_zero():
    time = grid()
    vout = output(time, 5 * NS)
    vout[time > END - 1 * NS] = DARK
    assert recovery.recovery_time(time, vout, burst(time)) == 0.0


def test_output_that_never_recovers_fails():
    time = grid()
    stuck = output(time, 5 * NS)
    stuck[time > END] = DARK + 0.03
    with pytest.raises(MeasureError, match="never recovers"):
        recovery.recovery_time(time, stuck, burst(time))

    # A slow return still outside the band over the last 500 ns fails too
    with pytest.raises(MeasureError, match="never recovers"):
        recovery.recovery_time(time, output(time, 300 * NS), burst(time))


def test_output_falling_with_light_fails():
    time = grid()
    inverted = 2 * DARK - output(time, 5 * NS)
    with pytest.raises(MeasureError, match="rises"):
        recovery.recovery_time(time, inverted, burst(time))


def test_burst_of_the_wrong_sign_fails():
    time = grid()
    with pytest.raises(MeasureError, match="no photocurrent burst"):
        recovery.recovery_time(time, output(time, 5 * NS), -burst(time))
    with pytest.raises(MeasureError, match="wrong sign"):
        recovery.recovery_time(time, output(time, 5 * NS), burst(time) - burst(time, 600 * NS, 700 * NS, 2e-3))


def test_output_without_response_fails():
    time = grid()
    with pytest.raises(MeasureError, match="rises"):
        recovery.recovery_time(time, np.full_like(time, DARK), burst(time))


def test_unsettled_dark_level_fails():
    time = grid()
    vout = output(time, 5 * NS) + 0.02 * ((time > 170 * NS) & (time < 180 * NS))
    with pytest.raises(MeasureError, match="not settled before the burst"):
        recovery.recovery_time(time, vout, burst(time))


def test_run_shapes_that_give_no_figure():
    time = grid()
    vout = output(time, 5 * NS)
    with pytest.raises(MeasureError, match="more than one burst"):
        recovery.recovery_time(time, vout, burst(time) + burst(time, 600 * NS, 700 * NS))
    with pytest.raises(MeasureError, match="inside the burst"):
        recovery.recovery_time(time, vout, burst(time, START, 2100 * NS))
    with pytest.raises(MeasureError, match="less than"):
        recovery.recovery_time(time, vout, burst(time, 20 * NS, 120 * NS))
    short = grid(600 * NS)
    with pytest.raises(MeasureError, match="too soon"):
        recovery.recovery_time(short, output(short, 5 * NS), burst(short))
    with pytest.raises(MeasureError, match="samples"):
        recovery.recovery_time(time, vout[:-1], burst(time))




@pytest.fixture
def folder(tmp_path):
    write_table(tmp_path / "bias.txt", {"time": [0.0, 1e-9], "ibias": [19e-6, 20e-6]})
    write_netlists(tmp_path)
    return tmp_path


def test_post_burst(folder):
    time = grid(1000 * NS, 0.1 * NS)
    vin = np.where((time > START) & (time < END), -0.8, 1.0)
    write_table(folder / "burst.txt", {"time": time, "vout": output(time, 4 * NS), "vin": vin,
                                       "iphoto": burst(time)})
    result, figures = run_post("overload_burst", folder)
    assert result.returncode == 0, result.stderr
    assert figures["recovery_ns"] == pytest.approx(4 * np.log(LEVEL / recovery.BAND), abs=0.05)
    assert figures["in_min_v"] == pytest.approx(-0.8)
    assert figures["out_max_v"] == pytest.approx(DARK + LEVEL)


def test_post_burst_missing_and_garbled(folder):
    result, figures = run_post("overload_burst", folder)
    assert result.returncode != 0 and not figures
    assert "burst.txt" in result.stderr

    time = grid(1000 * NS, 0.1 * NS)
    write_table(folder / "burst.txt", {"time": time, "vout": output(time, 4 * NS), "vin": time})
    result, figures = run_post("overload_burst", folder)
    assert result.returncode != 0 and not figures
    assert "no column iphoto" in result.stderr

    write_table(folder / "burst.txt", {"time": time, "vout": output(time, 4 * NS), "vin": time,
                                       "iphoto": burst(time)})
    text = (folder / "burst.txt").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (folder / "burst.txt").write_text("\n".join(text) + "\n")
    result, figures = run_post("overload_burst", folder)
    assert result.returncode != 0 and not figures
    assert "not a number" in result.stderr



def test_post_overload(folder):
    time = np.arange(int(round(prbs.STOP / 50e-12)) + 1) * 50e-12
    light = prbs.stimulus(time)
    vout = 0.24 + 0.5 * first_order(time, light, 1e-9)
    write_table(folder / "overload.txt", {"time": time, "vout": vout, "vin": 1.0 - 1.6 * light})
    result, figures = run_post("overload", folder)
    assert result.returncode == 0, result.stderr
    residue = (1e-9 / prbs.EDGE) * (np.exp(prbs.EDGE / 1e-9) - 1) * np.exp(-prbs.UNIT_INTERVAL / 1e-9)
    assert figures["eye_pct"] == pytest.approx(100 * (1 - 2 * residue), abs=0.1)
    assert figures["settled_swing_mv"] == pytest.approx(500, rel=1e-3)
    assert figures["in_min_v"] == pytest.approx(-0.6)

    # The input level is part of the figures, so a run without it fails
    write_table(folder / "overload.txt", {"time": time, "vout": vout})
    result, figures = run_post("overload", folder)
    assert result.returncode != 0 and not figures
    assert "no column vin" in result.stderr
