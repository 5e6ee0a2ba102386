"""Loop gain and stability tests"""

import pathlib
import shutil
import subprocess

import numpy as np
from scipy.optimize import brentq
import pytest
import scipy.linalg

from measure import loop
from measure.table import MeasureError, read_table

CASES = pathlib.Path(__file__).resolve().parent / "cases"

SWEEP = np.logspace(3, 11, 8 * 100 + 1)


def network_matrix(s, gm, cgd, gin, gm_source=True, cin=150e-15, cpar=0.0):
    """Nodal matrix of a TIA loop broken by vinj, unknowns v(inn), v(fb), v(n1), v(out), i(vinj)."""
    matrix = np.zeros((5, 5), dtype=complex)

    def admittance(a, b, y):
        matrix[a, a] += y
        if b is not None:
            matrix[b, b] += y
            matrix[a, b] -= y
            matrix[b, a] -= y

    inn, fb, n1, out = range(4)
    admittance(inn, None, gin + s * cin)
    admittance(fb, None, s * 200e-15)
    admittance(n1, None, 1 / 10e3 + s * 50e-15)
    admittance(n1, out, 1 / 1e3)
    admittance(out, None, 1 / 5e3 + s * 100e-15)
    admittance(out, fb, 1 / 6e3 + s * 100e-15)
    admittance(inn, n1, s * cgd)
    admittance(fb, n1, s * cpar)

    # Stage 1 pulls gm v(inn) out of n1, so it inverts
    if gm_source:
        matrix[n1, inn] += gm

    # vinj from inn (+) to fb (-), its current leaving inn and entering fb
    matrix[inn, 4] += 1
    matrix[fb, 4] -= 1
    matrix[4, inn] = 1
    matrix[4, fb] = -1
    return matrix


def solve(s, gm, cgd, gin, cin, cpar, vinj, iinj):
    matrix = network_matrix(s, gm, cgd, gin, cin=cin, cpar=cpar)
    source = np.zeros(5, dtype=complex)
    source[1] = iinj
    source[4] = vinj
    return np.linalg.solve(matrix, source)


def tian_runs(s_values, gm=5e-3, cgd=0.0, gin=1 / 20e3, cin=150e-15, cpar=0.0, frequency=SWEEP):
    """The two injection runs as the loop bench writes them."""
    runs = []
    for vinj, iinj in ((1.0, 0.0), (0.0, 1.0)):
        solution = np.array([solve(s, gm, cgd, gin, cin, cpar, vinj, iinj) for s in s_values])
        run = {"frequency": frequency}
        for name, column in (("vinn", 0), ("vfb", 1), ("vcout", 3), ("ivinj", 4)):
            run[f"{name}_re"] = solution[:, column].real
            run[f"{name}_im"] = solution[:, column].imag
        runs.append(run)
    return runs


def return_ratio_of_gm(s_values, gm=5e-3, cgd=0.0, gin=1 / 20e3, cpar=0.0):
    """Return ratio of the stage-1 source in the closed loop: its source set to 1 A."""
    ratio = []
    for s in s_values:
        matrix = network_matrix(s, gm, cgd, gin, gm_source=False, cpar=cpar)
        source = np.zeros(5, dtype=complex)
        source[2] = -1.0
        ratio.append(-gm * np.linalg.solve(matrix, source)[0])
    return np.array(ratio)


def closed_loop_poles(gm, cgd, gin):
    """Finite roots of det(G + s C) = 0 for the closed loop (vinj at 0 V)."""
    conductance = network_matrix(0.0, gm, cgd, gin)
    capacitance = network_matrix(1.0, gm, cgd, gin) - conductance
    scale = 1e10
    roots = scipy.linalg.eigvals(conductance, -capacitance * scale)
    return scale * roots[np.isfinite(roots)]


@pytest.mark.parametrize("cpar", [0.0, 40e-15])
def test_bilateral_network_gives_exact_return_ratio(cpar):
    # Every loop of the stage-1 source passes the break, so T is its return ratio
    s_values = 2j * np.pi * SWEEP
    print(f"n1 to fb coupling {cpar * 1e15:g} fF")
    _, ratio = loop.return_ratio(*tian_runs(s_values, cpar=cpar))
    exact = return_ratio_of_gm(s_values, cpar=cpar)
    assert np.max(np.abs(ratio - exact) / np.abs(exact)) < 1e-9
    assert exact[0].real > 1

    # The voltage injection alone misses the loading of inn
    voltage, _ = tian_runs(s_values, cpar=cpar)
    voltage_only = -(voltage["vfb_re"] + 1j * voltage["vfb_im"]) / (voltage["vinn_re"] + 1j * voltage["vinn_im"])
    assert abs(voltage_only[0] / exact[0] - 1) > 0.05


def test_ngspice_conventions(tmp_path):
    # The same network in ngspice, with i(vinj) and iinj as the simulator defines them
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the injection conventions"
    shutil.copy(CASES / "tian_network.sp", tmp_path)
    print("running ngspice on the loop network")
    result = subprocess.run([ngspice, "-b", "tian_network.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    voltage = read_table(tmp_path / "tian_voltage.txt", loop.RUN_COLUMNS)
    current = read_table(tmp_path / "tian_current.txt", loop.RUN_COLUMNS)
    frequency, ratio = loop.return_ratio(voltage, current)
    exact = return_ratio_of_gm(2j * np.pi * frequency, cpar=40e-15)
    assert len(frequency) == 801
    assert np.max(np.abs(ratio / exact - 1)) < 1e-5


def test_open_input_reduces_to_voltage_ratio():
    s_values = 2j * np.pi * SWEEP
    voltage, current = tian_runs(s_values, gin=1e-15, cin=0.0)
    _, ratio = loop.return_ratio(voltage, current)
    voltage_only = -(voltage["vfb_re"] + 1j * voltage["vfb_im"]) / (voltage["vinn_re"] + 1j * voltage["vinn_im"])
    assert np.max(np.abs(ratio / voltage_only - 1)) < 1e-6


def test_non_unilateral_amplifier():
    # Cgd returns n1 to inn around the break, so T is no longer the return
    # ratio of the stage-1 source at high frequency, but 1 + T must still
    # vanish at every closed-loop pole, and T must meet it where Cgd is open
    poles = closed_loop_poles(5e-3, 30e-15, 1 / 20e3)
    print(f"closed-loop poles (MHz): {np.round(poles / (2 * np.pi * 1e6), 1)}")
    assert len(poles) == 3
    voltage, current = tian_runs(poles, cgd=30e-15, frequency=np.arange(1.0, len(poles) + 1))
    _, ratio = loop.return_ratio(voltage, current)
    assert np.max(np.abs(1 + ratio)) < 1e-4

    s_values = 2j * np.pi * SWEEP
    _, ratio = loop.return_ratio(*tian_runs(s_values, cgd=30e-15))
    exact = return_ratio_of_gm(s_values, cgd=30e-15)
    assert np.min(np.abs(1 + ratio)) > 0.1
    assert abs(ratio[0] / exact[0] - 1) < 1e-4
    assert np.max(np.abs(ratio / exact - 1)) > 0.01


def test_runs_are_checked():
    s_values = 2j * np.pi * SWEEP
    voltage, current = tian_runs(s_values)
    with pytest.raises(MeasureError, match="voltage run"):
        loop.return_ratio(current, voltage)
    shifted = dict(current, frequency=SWEEP * 1.01)
    with pytest.raises(MeasureError, match="different frequency"):
        loop.return_ratio(voltage, shifted)
    partial = {name: value for name, value in current.items() if name != "ivinj_im"}
    with pytest.raises(MeasureError, match="lacks ivinj_im"):
        loop.return_ratio(voltage, partial)


def two_pole(s, gain=1000.0, first=1e6, second=500e6, signs=(1, 1)):
    return gain / ((1 + signs[0] * s / (2 * np.pi * first)) * (1 + signs[1] * s / (2 * np.pi * second)))


def exact_two_pole_margin(gain=1000.0, first=1e6, second=500e6):
    # Solve (1 + x/f1^2)(1 + x/f2^2) = A0^2 for x = fc^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossover = np.sqrt((-b + np.sqrt(b ** 2 - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second)), crossover


@pytest.mark.parametrize("second", [500e6, 2e9])
def test_stable_loop_margin(second):
    margin, crossover = loop.phase_margin(SWEEP, two_pole(2j * np.pi * SWEEP, second=second))
    expected, expected_crossover = exact_two_pole_margin(second=second)
    print(f"second pole {second / 1e6:g} MHz: margin {margin:.3f}, exact {expected:.3f}")
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)


def test_right_half_plane_twins_give_no_margin():
    s_values = 2j * np.pi * SWEEP
    stable = two_pole(s_values)
    loop.phase_margin(SWEEP, stable)

    # Same |T|, phase turned by 180 degrees
    with pytest.raises(loop.NoMargin, match="not real and positive"):
        loop.phase_margin(SWEEP, -stable)

    # Same |T|, one right-half-plane pole, T(0) negative
    twin = -two_pole(s_values, signs=(-1, 1))
    assert np.allclose(np.abs(twin), np.abs(stable))
    with pytest.raises(loop.NoMargin, match="not real and positive"):
        loop.phase_margin(SWEEP, twin)

    # Same |T|, one right-half-plane pole, T(0) positive: its phase rises
    twin = two_pole(s_values, signs=(-1, 1))
    with pytest.raises(loop.NoMargin, match="rises"):
        loop.phase_margin(SWEEP, twin)


def test_negative_margin_is_reported_negative():
    # Three poles at 10 MHz take the phase past -180 degrees before crossover
    s_values = 2j * np.pi * SWEEP
    ratio = 100 / (1 + s_values / (2 * np.pi * 10e6)) ** 3
    margin, crossover = loop.phase_margin(SWEEP, ratio)
    exact_crossover = 10e6 * np.sqrt(100 ** (2 / 3) - 1)
    assert crossover == pytest.approx(exact_crossover, rel=1e-3)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(exact_crossover / 10e6)), abs=0.05)
    assert margin < 0


def piecewise_loop(first_phase, second_phase):
    # |T| falls through 1 at 100 MHz, rises to 3 at 1 GHz and falls through 1 at 2 GHz
    grid = np.concatenate([np.logspace(6, 8, 201), np.logspace(8, 9, 101)[1:],
                           np.logspace(9, np.log10(2e9), 31)[1:], np.logspace(np.log10(2e9), 10, 101)[1:]])
    log_f = np.log10(grid)
    level = np.interp(log_f, [6, 8, 8.5, 9, np.log10(2e9), 10], [3, 0, -0.5, np.log10(3), 0, -2])
    angle = np.interp(log_f, [6, 8, np.log10(2e9), 10], [-5, first_phase, second_phase, -250])
    return grid, 10 ** level * np.exp(1j * np.radians(angle))


@pytest.mark.parametrize("first_phase, second_phase, margin, crossover", [
    (-100, -150, 30, 2e9),
    (-150, -100, 30, 1e8),
])
def test_second_crossing_margin(first_phase, second_phase, margin, crossover):
    grid, ratio = piecewise_loop(first_phase, second_phase)
    found, where = loop.phase_margin(grid, ratio)
    assert found == pytest.approx(margin, abs=1e-6)
    assert where == pytest.approx(crossover, rel=1e-9)


def test_loop_gain_must_cross_unity():
    s_values = 2j * np.pi * SWEEP
    with pytest.raises(loop.NoMargin, match="does not fall"):
        loop.phase_margin(SWEEP, 1e6 * np.ones_like(s_values))
    with pytest.raises(loop.NoMargin, match="does not fall"):
        loop.phase_margin(SWEEP, 0.5 / (1 + s_values / 1e6))


def test_wrap_degrees():
    assert loop.wrap_degrees(235) == -125
    assert loop.wrap_degrees(180) == 180
    assert loop.wrap_degrees(-180) == 180
    assert loop.wrap_degrees(-200) == 160
    assert loop.wrap_degrees(45) == 45


@pytest.mark.parametrize("gain", [300.0, 150.0])
def test_open_loop_gbw(gain):
    s_values = 2j * np.pi * SWEEP
    amplifier = gain / (1 + s_values / (2 * np.pi * 2e6))
    vinn = np.ones_like(s_values)
    run = {"frequency": SWEEP, "vinn_re": vinn.real, "vinn_im": vinn.imag,
           "vcout_re": -amplifier.real, "vcout_im": -amplifier.imag}
    # |A| = 10 at f = fp sqrt((A0/10)^2 - 1), and the figure is 10 f
    assert loop.open_loop_gbw(run) == pytest.approx(10 * 2e6 * np.sqrt((gain / 10) ** 2 - 1), rel=1e-3)


def test_open_loop_gbw_ignores_the_shelf():
    # Zeros at 300 MHz flatten |A| at about 3, as in the compensated core
    s_values = 2j * np.pi * SWEEP
    amplifier = 1000 * (1 + s_values / (2 * np.pi * 300e6)) / (1 + s_values / (2 * np.pi * 1e6))
    amplifier /= (1 + s_values / (2 * np.pi * 5e9)) ** 2
    vinn = np.ones_like(s_values)
    run = {"frequency": SWEEP, "vinn_re": vinn.real, "vinn_im": vinn.imag,
           "vcout_re": -amplifier.real, "vcout_im": -amplifier.imag}
    unity, _ = loop.unity_crossing(SWEEP, np.abs(amplifier))
    assert unity > 2.5e9
    def excess(f):
        s_value = 2j * np.pi * f
        return abs(1000 * (1 + s_value / (2 * np.pi * 300e6)) / (1 + s_value / (2 * np.pi * 1e6))
                   / (1 + s_value / (2 * np.pi * 5e9)) ** 2) - 10
    exact = 10 * brentq(excess, 50e6, 200e6)
    assert exact == pytest.approx(1e9, rel=0.1)
    assert loop.open_loop_gbw(run) == pytest.approx(exact, rel=1e-3)


def test_open_loop_gbw_needs_a_crossing():
    vinn = np.ones_like(SWEEP)
    run = {"frequency": SWEEP, "vinn_re": vinn, "vinn_im": 0 * vinn,
           "vcout_re": -5 * vinn, "vcout_im": 0 * vinn}
    with pytest.raises(MeasureError, match="does not fall"):
        loop.open_loop_gbw(run)


STEP_TIME = np.linspace(0, 400e-9, 8001)


def step_response(damping=0.5, natural=50e6, amplitude=10e-3, level=1.0, sign=1):
    """Second-order step at 50 ns."""
    t = np.clip(STEP_TIME - 50e-9, 0, None)
    w = 2 * np.pi * natural
    if damping < 1:
        wd = w * np.sqrt(1 - damping ** 2)
        shape = 1 - np.exp(-damping * w * t) * (np.cos(wd * t) + damping * w / wd * np.sin(wd * t))
    else:
        shape = 1 - np.exp(-w * t) * (1 + w * t)
    return level + sign * amplitude * shape


@pytest.mark.parametrize("damping", [0.45, 0.7, 1.0])
def test_settling_steps_pass(damping):
    loop.step_check(STEP_TIME, step_response(damping), vdd=1.8)


@pytest.mark.parametrize("damping", [0.38, 0.3])
def test_ringing_below_45_degrees_fails(damping):
    # A damping ratio of 0.42 matches a 45 degree margin; 0.38 brings a 27.5 % peak back at 2.1 %
    with pytest.raises(loop.NoMargin, match="slower than a 45 degree loop"):
        loop.step_check(STEP_TIME, step_response(damping), vdd=1.8)


@pytest.mark.parametrize("name, vout, reason", [
    ("inverted", step_response(sign=-1), "did not rise"),
    ("flat", np.full_like(STEP_TIME, 1.0), "did not rise"),
    ("railed flat", np.full_like(STEP_TIME, 1.8), "did not rise"),
    ("railed after the step", step_response(1.0, amplitude=0.79, level=1.0), "rail"),
    ("slow", step_response(1.0, natural=1e6), "still"),
    ("oscillating", 1.0 + 5e-3 * np.sin(2 * np.pi * 100e6 * STEP_TIME), "did not rise|moves before"),
    ("oscillating after the step", step_response(0.0), "still"),
    ("growing", step_response(-0.02), "still"),
])
def test_unstable_steps_fail(name, vout, reason):
    print(f"step case: {name}")
    with pytest.raises(loop.NoMargin, match=reason):
        loop.step_check(STEP_TIME, vout, vdd=1.8)


@pytest.mark.parametrize("ripple, passes", [(0.3e-3, False), (0.03e-3, True)])
def test_ringing_must_decay(ripple, passes):
    # A lasting ripple of 3 % fails, one of 0.3 % is below the floor
    after = STEP_TIME > 50e-9
    vout = step_response(0.7) + after * ripple * np.sin(2 * np.pi * 60e6 * (STEP_TIME - 50e-9))
    if passes:
        loop.step_check(STEP_TIME, vout, vdd=1.8)
    else:
        with pytest.raises(loop.NoMargin, match="does not decay|still"):
            loop.step_check(STEP_TIME, vout, vdd=1.8)


def test_small_lasting_ripple_fails():
    # 1.5 % ripple passes the 2 % settling window, so only the decay check catches it
    after = STEP_TIME > 50e-9
    vout = step_response(0.7) + after * 0.15e-3 * np.sin(2 * np.pi * 60e6 * (STEP_TIME - 50e-9))
    with pytest.raises(loop.NoMargin, match="does not decay|slower than a 45 degree loop"):
        loop.step_check(STEP_TIME, vout, vdd=1.8)


def test_two_mode_ringing_passes():
    # A second peak a little larger than the first, decaying after it, is stable
    t = np.clip(STEP_TIME - 50e-9, 0, None)
    fast = np.exp(-t / 1e-9) * 0.16e-3 * np.sin(2 * np.pi * 400e6 * t)
    slow = -0.18e-3 * (t / 3e-9) * np.exp(1 - t / 3e-9)
    vout = 1.0 + 10e-3 * (1 - np.exp(-t / 0.8e-9)) + fast + slow
    loop.step_check(STEP_TIME, vout, vdd=1.8)


def test_short_step_run_fails():
    keep = STEP_TIME <= 300e-9
    with pytest.raises(MeasureError, match="is needed"):
        loop.step_check(STEP_TIME[keep], step_response()[keep], vdd=1.8)
