"""Bench post-processing command tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

from benchfiles import ROOT, first_order, run_post, write_netlists, write_table

from measure import prbs


def z_matrix_runs(frequency, loop_gain):
    """Tian runs of a break whose forward side is 1 Mohm and whose return side
    is a 100 ohm source of -T v(inn), with an amplifier gain of 300 / (1 + s / 2 MHz)."""
    z11, z22 = 1e6, 100.0
    z12 = 0.0
    z21 = -loop_gain * (z11 + z22)
    runs = []
    current = 1 / (z12 - z11 - z22 + z21)
    vinn = current * (z12 - z11)
    runs.append((vinn, current * (z22 - z21), current))
    current = (z22 - z12) / (z12 + z21 - z11 - z22)
    voltage = -z11 * current + z12 * (current + 1)
    runs.append((voltage, voltage, current))
    gain = 300 / (1 + 1j * frequency / 2e6)
    tables = []
    for vinn, vfb, ivinj in runs:
        vcout = -gain * vinn
        table = {"frequency": frequency}
        for name, value in (("vinn", vinn), ("vfb", vfb), ("ivinj", ivinj), ("vcout", vcout)):
            table[f"{name}_re"] = value.real
            table[f"{name}_im"] = value.imag
        tables.append(table)
    return tables


@pytest.fixture
def folder(tmp_path):
    write_table(tmp_path / "bias.txt", {"time": [0.0, 1e-9], "ibias": [19e-6, 20e-6]})
    write_netlists(tmp_path)
    return tmp_path


def test_prbs(folder):
    time = np.arange(int(round(prbs.STOP / 50e-12)) + 1) * 50e-12
    vout = 0.9 + 0.3 * first_order(time, prbs.stimulus(time), 1e-9)
    write_table(folder / "prbs.txt", {"time": time, "vout": vout})
    result, figures = run_post("prbs", folder)
    assert result.returncode == 0, result.stderr
    assert figures["ibias_ua"] == pytest.approx(20.0)
    residue = (1e-9 / 150e-12) * (np.exp(0.15) - 1) * np.exp(-4)
    assert figures["eye_pct"] == pytest.approx(100 * (1 - 2 * residue), abs=0.1)
    assert figures["settled_swing_mv"] == pytest.approx(300, rel=1e-3)


def test_ac_and_noise(folder):
    frequency = np.logspace(5, 10, 251)
    zt = 4e3 / (1 + 1j * frequency / 150e6)
    write_table(folder / "ac.txt", {"frequency": frequency, "zt_re": zt.real, "zt_im": zt.imag})
    result, figures = run_post("ac", folder)
    assert result.returncode == 0, result.stderr
    assert figures["zt_dbohm"] == pytest.approx(20 * np.log10(4e3), abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(150, rel=0.01)
    assert figures["peaking_db"] == 0

    write_table(folder / "noise.txt", {"frequency": frequency, "onoise": np.full_like(frequency, 1e-6)})
    result, figures = run_post("noise", folder)
    assert result.returncode == 0, result.stderr
    midband = 4e3 / abs(1 + 1j * 1e6 / 150e6)
    assert figures["in_rms_na"] == pytest.approx(1e-6 * np.sqrt(199e6) / midband * 1e9, rel=1e-4)


def test_compression(folder):
    time = np.linspace(0, 700e-9, 1401)
    light = (time >= 100e-9) & (time < 400e-9)
    write_table(folder / "small.txt", {"time": time, "vout": 1.0 + 0.01 * light})
    write_table(folder / "large.txt", {"time": time, "vout": 1.0 + 0.25 * light})
    result, figures = run_post("compression", folder)
    assert result.returncode == 0, result.stderr
    assert figures["compression_db"] == pytest.approx(20 * np.log10(0.3 / 0.25), abs=1e-3)
    assert figures["swing_large_mv"] == pytest.approx(250, rel=1e-4)

    result, figures = run_post("compression", folder, "--i-large", "50e-6")
    assert figures["compression_db"] == pytest.approx(0.0, abs=1e-3)


def closing_pulse(time, start, height=10e-6, width=200e-9, tau=2e-9, zt=4e3):
    """Photocurrent of a closing light pulse and the answer of an IP that is on."""
    light = height * ((time >= start) & (time < start + width))

    def rise(moment):
        return 1 - np.exp(-np.clip(time - moment, 0, None) / tau)
    return light, zt * height * (rise(start) - rise(start + width))


def startup_run(folder, stuck_open=False, columns=None):
    time = np.linspace(0, 15.5e-6, 31001)
    ibias = 20e-6 * (1 - np.exp(-np.clip(time - 10.2e-6, 0, None) / 0.1e-6))
    ibias_open = 20e-6 * (1 - np.exp(-np.clip(time - 10.5e-6, 0, None) / 0.1e-6))
    light, step = closing_pulse(time, 15e-6)
    table = {"time": time, "ibias": ibias, "istart": np.zeros_like(time), "ibias_open": ibias_open,
             "istart_open": np.zeros_like(time), "vout": 0.25 + step,
             "vout_open": np.full_like(time, 0.25) if stuck_open else 0.25 + step,
             "vtwin": 0.25 + step, "light": light}
    write_table(folder / "startup.txt", {name: table[name] for name in (columns or table)})


def test_startup_takes_the_supply(folder):
    startup_run(folder)
    result, figures = run_post("startup", folder, env_extra={"SIGNOFF_VDD": "1.62"})
    assert result.returncode == 0, result.stderr
    assert figures["startup_us"] == pytest.approx(0.2 + 0.1 * np.log(10), abs=2e-3)
    assert figures["startup_open_us"] == pytest.approx(0.5 + 0.1 * np.log(10), abs=2e-3)

    # An explicit supply wins over the environment
    result, figures = run_post("startup", folder, "--vdd", "1.8", env_extra={"SIGNOFF_VDD": "1.62"})
    assert figures["startup_us"] == pytest.approx(1.2 + 0.1 * np.log(10), abs=2e-3)

    result, figures = run_post("startup", folder)
    assert result.returncode != 0 and not figures
    assert "supply voltage unknown" in result.stderr


def test_startup_needs_the_open_enable_run(folder):
    startup_run(folder, columns=["time", "ibias", "istart", "vout", "vtwin", "light"])
    result, figures = run_post("startup", folder, env_extra={"SIGNOFF_VDD": "1.62"})
    assert result.returncode != 0 and not figures
    assert "no column ibias_open" in result.stderr


def test_startup_of_an_ip_that_stays_held_gives_no_figure(folder):
    # The bias is up in both, but the IP with en open never answers the light
    startup_run(folder, stuck_open=True)
    result, figures = run_post("startup", folder, env_extra={"SIGNOFF_VDD": "1.62"})
    assert result.returncode != 0 and not figures
    assert "pulse step" in result.stderr


def test_startup_needs_the_twin(folder):
    startup_run(folder, columns=["time", "ibias", "istart", "ibias_open", "istart_open", "vout", "vout_open",
                                 "light"])
    result, figures = run_post("startup", folder, env_extra={"SIGNOFF_VDD": "1.62"})
    assert result.returncode != 0 and not figures
    assert "no column vtwin" in result.stderr


def test_powerdown(folder):
    time = np.linspace(0, 9e-6, 9001)
    ven = np.where(time < 3e-6, 1.8, 0.0)
    write_table(folder / "powerdown.txt", {
        "time": time, "ivdd": np.where(time < 3e-6, -1.5e-3, -0.3e-6),
        "vout": np.where(time < 3e-6, 0.25, -2e-3), "ven": ven,
        "ibias": np.where(time < 3e-6, 10e-6, 0.0)})
    # bias.txt is ignored here; the bias is checked before en falls
    write_table(folder / "bias.txt", {"ibias": [0.0]})
    result, figures = run_post("powerdown", folder, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert figures["pd_current_ua"] == pytest.approx(0.3, rel=1e-4)
    assert figures["pd_out_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["ibias_ua"] == pytest.approx(10.0, rel=1e-6)


def wakeup_run(folder, vout=None, columns=None):
    """en rises at 2 us, out settles with 0.5 us, a light pulse at 7.5 us; twin always on."""
    time = np.linspace(0, 8e-6, 80001)
    ven = np.where(time < 2e-6, 0.0, 1.8)
    light, step = closing_pulse(time, 7.5e-6)
    woken = 0.25 - 0.25 * np.exp(-np.clip(time - 2e-6, 0, None) / 0.5e-6) + step
    table = {"time": time, "vout": woken if vout is None else vout(time, woken, step), "ven": ven,
             "light": light, "vtwin": 0.25 + step}
    write_table(folder / "wakeup.txt", {name: table[name] for name in (columns or table)})


def test_wakeup(folder):
    wakeup_run(folder)
    result, figures = run_post("wakeup", folder, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert figures["wakeup_on"] == 1.0
    assert figures["wakeup_us"] == pytest.approx(0.5 * np.log(50), abs=2e-3)
    assert figures["wakeup_excursion_mv"] == 0.0

    # An output that still drifts gives no figure, though it ends at the twin's level
    wakeup_run(folder, vout=lambda time, woken, step: woken + 0.006 * (time / 1e-6 - 7.49))
    result, figures = run_post("wakeup", folder, "--vdd", "1.8")
    assert result.returncode != 0 and not figures
    assert "never settles" in result.stderr


@pytest.mark.parametrize("vout, reason", [
    (lambda time, woken, step: np.zeros_like(time), "dark output"),
    (lambda time, woken, step: woken - step, "pulse step"),
    (lambda time, woken, step: woken - step / 2, "pulse step"),
    (lambda time, woken, step: woken - 2 * step, "pulse step"),
])
def test_wakeup_of_an_ip_that_stays_held_gives_no_time(folder, vout, reason):
    # Stuck at 0 V, settled at the dark level with no step, half the step, the step inverted
    wakeup_run(folder, vout=vout)
    result, figures = run_post("wakeup", folder, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert figures == {"ibias_ua": pytest.approx(20.0), "wakeup_on": 0.0}
    assert reason in result.stderr


def test_wakeup_with_a_twin_that_is_not_on_gives_no_time(folder):
    # Both held alike, as a fault in the schematic leaves them
    time = np.linspace(0, 8e-6, 80001)
    light, step = closing_pulse(time, 7.5e-6)
    woken = 0.25 - 0.25 * np.exp(-np.clip(time - 2e-6, 0, None) / 0.5e-6)
    write_table(folder / "wakeup.txt", {"time": time, "vout": woken, "ven": np.where(time < 2e-6, 0.0, 1.8),
                                        "light": light, "vtwin": woken.copy()})
    result, figures = run_post("wakeup", folder, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert figures["wakeup_on"] == 0.0 and "wakeup_us" not in figures
    assert "so it is not on" in result.stderr


def test_wakeup_needs_the_twin(folder):
    wakeup_run(folder, columns=["time", "vout", "ven", "light"])
    result, figures = run_post("wakeup", folder, "--vdd", "1.8")
    assert result.returncode != 0 and not figures
    assert "no column vtwin" in result.stderr


def toggle_run(folder, bias_after=9e-6):
    """A stream through a power-down from 1 to 2 us, first-order response of 1 ns."""
    step = 50e-12
    time = np.arange(int(round(7.9e-6 / step)) + 1) * step
    vout = 0.25 + 0.3 * first_order(time, prbs.stimulus(time, repeats=16), 1e-9)
    down = (time > 1e-6) & (time < 2.5e-6)
    vout[down] = 0.0
    ven = np.where(down & (time < 2e-6), 0.0, 1.8)
    ibias = np.where(time < 3e-6, 10e-6, bias_after)
    write_table(folder / "toggle.txt", {"time": time, "vout": vout, "ven": ven, "ibias": ibias})
    return time


def test_prbs_toggle(folder):
    toggle_run(folder)
    result, figures = run_post("prbs_toggle", folder, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr

    # The first whole pattern at or after 4 us begins at 200 ns + 8 periods
    assert "eye after the pattern at 4.264 us" in result.stderr
    residue = (1e-9 / prbs.EDGE) * (np.exp(prbs.EDGE / 1e-9) - 1) * np.exp(-prbs.UNIT_INTERVAL / 1e-9)
    for name in ("eye_before_pct", "eye_after_pct"):
        assert figures[name] == pytest.approx(100 * (1 - 2 * residue), abs=0.1)
    assert figures["swing_after_mv"] == pytest.approx(300, rel=1e-3)
    assert figures["bias_after_pct"] == pytest.approx(90.0, rel=1e-6)


def test_prbs_toggle_needs_its_columns(folder):
    time = np.linspace(0, 1e-6, 11)
    write_table(folder / "toggle.txt", {"time": time, "vout": time, "ven": time})
    result, figures = run_post("prbs_toggle", folder, "--vdd", "1.8")
    assert result.returncode != 0 and not figures
    assert "no column ibias" in result.stderr


def test_wakeup_garbled_and_missing(folder):
    result, figures = run_post("wakeup", folder, "--vdd", "1.8")
    assert result.returncode != 0 and not figures
    assert "wakeup.txt" in result.stderr
    time = np.linspace(0, 12e-6, 121)
    write_table(folder / "wakeup.txt", {"time": time, "vout": np.zeros_like(time), "ven": np.zeros_like(time),
                                        "light": np.zeros_like(time), "vtwin": np.zeros_like(time)})
    text = (folder / "wakeup.txt").read_text().splitlines()
    text[5] = text[5][:20]
    (folder / "wakeup.txt").write_text("\n".join(text) + "\n")
    result, figures = run_post("wakeup", folder, "--vdd", "1.8")
    assert result.returncode != 0 and not figures
    assert "fields where the header has" in result.stderr


def test_dc(folder):
    time = np.linspace(0, 1e-6, 101)
    ivdd = np.where(time < 0.5e-6, -5e-3, -1.5e-3)
    write_table(folder / "dc.txt", {"time": time, "ivdd": ivdd, "vout": np.full_like(time, 0.305),
                                    "vlevel": np.full_like(time, 0.3)})
    result, figures = run_post("dc", folder, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert figures["power_mw"] == pytest.approx(2.7, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(5.0, rel=1e-6)

    # A supply that sinks current is a sign error, not a low power
    write_table(folder / "dc.txt", {"time": time, "ivdd": -ivdd, "vout": np.full_like(time, 0.305),
                                    "vlevel": np.full_like(time, 0.3)})
    result, figures = run_post("dc", folder, "--vdd", "1.8")
    assert result.returncode != 0 and not figures


def write_loop(folder, sign):
    frequency = np.logspace(3, 11, 801)
    s = 2j * np.pi * frequency
    loop_gain = sign * 1000 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 2e9)))
    voltage, current = z_matrix_runs(frequency, loop_gain)
    write_table(folder / "tian_voltage.txt", voltage)
    write_table(folder / "tian_current.txt", current)
    time = np.linspace(0, 400e-9, 4001)
    vout = 1.0 + 10e-3 * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / 2e-9))
    write_table(folder / "step.txt", {"time": time, "vout": vout})


def test_loop_stable(folder):
    write_loop(folder, 1)
    result, figures = run_post("loop", folder, env_extra={"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert figures["gbw_mhz"] == pytest.approx(2 * np.sqrt(300 ** 2 - 1), rel=1e-3)

    # Crossover of 1000 / ((1 + jf/1 MHz)(1 + jf/2 GHz))
    x = np.roots([1 / (1e6 * 2e9) ** 2, 1 / 1e6 ** 2 + 1 / 2e9 ** 2, 1 - 1000 ** 2])
    crossover = np.sqrt(x[x > 0][0])
    margin = 180 - np.degrees(np.arctan(crossover / 1e6) + np.arctan(crossover / 2e9))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)


def test_loop_without_margin_keeps_gbw(folder):
    write_loop(folder, -1)
    result, figures = run_post("loop", folder, env_extra={"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert "gbw_mhz" in figures and "pm_deg" not in figures
    assert "stability: no margin (" in result.stderr


def test_loop_with_ringing_step_has_no_margin(folder):
    # The loop gain alone would pass; a step ringing at a damping ratio of 0.2 must not
    write_loop(folder, 1)
    time = np.linspace(0, 400e-9, 40001)
    t = np.clip(time - 50e-9, 0, None)
    w, damping = 2 * np.pi * 500e6, 0.2
    wd = w * np.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * w * t) * (np.cos(wd * t) + damping * w / wd * np.sin(wd * t))
    write_table(folder / "step.txt", {"time": time, "vout": 1.0 + 10e-3 * shape})
    result, figures = run_post("loop", folder, env_extra={"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert "gbw_mhz" in figures and "pm_deg" not in figures
    assert "stability: no margin (step: ringing decays slower than a 45 degree loop" in result.stderr
    assert "loop gain:" not in result.stderr


def test_missing_file_fails(folder):
    result, figures = run_post("ac", folder)
    assert result.returncode != 0 and not figures
    assert "ac.txt" in result.stderr


def test_garbled_file_fails(folder):
    frequency = np.logspace(5, 10, 51)
    write_table(folder / "ac.txt", {"frequency": frequency, "zt_re": np.ones(51), "zt_im": np.zeros(51)})
    text = (folder / "ac.txt").read_text().replace("1.00000000e+00", "1.0000O000e+00", 1)
    (folder / "ac.txt").write_text(text)
    result, figures = run_post("ac", folder)
    assert result.returncode != 0 and not figures
    assert "not a number" in result.stderr


@pytest.mark.parametrize("ibias", [1e-6, -20e-6, 0.0])
def test_bias_not_up_fails(folder, ibias):
    write_table(folder / "bias.txt", {"ibias": [ibias]})
    frequency = np.logspace(5, 10, 251)
    zt = 4e3 / (1 + 1j * frequency / 150e6)
    write_table(folder / "ac.txt", {"frequency": frequency, "zt_re": zt.real, "zt_im": zt.imag})
    result, figures = run_post("ac", folder)
    assert result.returncode != 0 and not figures
    assert "bias not up" in result.stderr


def test_missing_bias_file_fails(folder):
    (folder / "bias.txt").unlink()
    result, figures = run_post("ac", folder)
    assert result.returncode != 0 and not figures
    assert "bias.txt" in result.stderr


def test_run_folder_is_required(folder):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure.post", "ac"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and not result.stdout
    assert "SIGNOFF_DIR" in result.stderr

    # The --dir option stands in for the environment
    frequency = np.logspace(5, 10, 251)
    zt = 4e3 / (1 + 1j * frequency / 150e6)
    write_table(folder / "ac.txt", {"frequency": frequency, "zt_re": zt.real, "zt_im": zt.imag})
    result = subprocess.run([sys.executable, "-m", "measure.post", "ac", "--dir", str(folder)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "bw_mhz = " in result.stdout


def test_unknown_bench_fails(folder):
    result, figures = run_post("unknown", folder)
    assert result.returncode != 0 and not figures
