import math

import numpy as np
import pytest

from babt.measure import MeasureError, bandwidth_3db, gain_error_rms, phase_margin, settling_time, worst

TAU = 20e-9


def rc_step(v0, v1, t_step=100e-9, length=40 * TAU, points=20001):
    t = np.linspace(0, t_step + length, points)
    v = np.where(t < t_step, v0, v1 + (v0 - v1) * np.exp(-(t - t_step) / TAU))
    return t, v


@pytest.mark.parametrize("v0, v1", [(0.3, 0.75), (0.75, 0.3)])  # rising and falling edges
def test_settling_rc(v0, v1):
    t, v = rc_step(v0, v1)
    tol = 1e-3
    # |v - v_final| = |step| exp(-x/tau) (the final sample is exp(-40) from v1, far below tol)
    expected = TAU * math.log(abs(v1 - v0) / tol)
    assert settling_time(t, v, 100e-9, tol) == pytest.approx(expected, rel=2e-3)
    assert settling_time(t, v, 100e-9, 1e-2) == pytest.approx(TAU * math.log(abs(v1 - v0) / 1e-2), rel=2e-3)


def test_settling_counts_from_the_step():
    t, v = rc_step(0.3, 0.75, t_step=300e-9)
    assert settling_time(t, v, 300e-9, 1e-3) == pytest.approx(TAU * math.log(0.45 / 1e-3), rel=2e-3)


def test_settling_never_settles():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(t, 0.3 + 0.45 * t / 1e-6, 0.0, 1e-3)  # a ramp to the end
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(t, 0.5 + 0.1 * np.sin(2 * np.pi * 5e6 * t), 0.0, 1e-3)  # ringing that never dies


@pytest.mark.parametrize("t, v, t_step", [
    ([], [], 0.0),
    ([0.0], [0.3], 0.0),
    ([0, 1e-9, 2e-9, 3e-9], [0.3, math.nan, 0.75, 0.75], 0.0),
    ([0, 1e-9, 2e-9], [0.3, 0.75, 0.75, 0.75], 0.0),
    ([0, 1e-9, 2e-9, 3e-9], [0.3, 0.5, 0.75, 0.75], 5e-9),
    ([0, 2e-9, 1e-9, 3e-9], [0.3, 0.5, 0.75, 0.75], 0.0),
    ([0, 1e-9, 2e-9, 3e-9], ["0.3", "x", 0.75, 0.75], 0.0),
    (np.linspace(0, 1e-6, 100), np.ones(100), 0.999e-6),
])
def test_settling_bad_input(t, v, t_step):
    with pytest.raises(MeasureError):
        settling_time(t, v, t_step, 1e-3)


def test_gain_error_linear():
    vin = np.arange(0.3, 0.75 + 1e-12, 1e-3)
    assert gain_error_rms(vin, 0.99 * vin + 0.004, 0.3, 0.75) == pytest.approx(0.01, rel=1e-6)
    assert gain_error_rms(vin, 1.003 * vin - 0.001, 0.3, 0.75) == pytest.approx(0.003, rel=1e-6)
    assert gain_error_rms(vin[::-1], (1.003 * vin - 0.001)[::-1], 0.3, 0.75) == pytest.approx(0.003, rel=1e-6)


def test_gain_error_only_inside_range():
    vin = np.linspace(0.0, 1.0, 1001)
    vout = np.where(vin < 0.3, 2 * vin - 0.3, np.where(vin > 0.75, 2 * vin - 0.75, vin))
    vout = np.where((vin >= 0.3) & (vin <= 0.75), 1.002 * vin, vout)
    assert gain_error_rms(vin, vout, 0.3, 0.75) == pytest.approx(0.002, rel=1e-6)


def test_gain_error_rms_not_mean():
    vin = np.linspace(0.3, 0.75, 451)
    slope = np.where(np.arange(450) % 2 == 0, 1.01, 0.99)  # errors +1 % and -1 %: mean 0, RMS 1 %
    vout = np.concatenate([[0.3], 0.3 + np.cumsum(slope * np.diff(vin))])
    assert gain_error_rms(vin, vout, 0.3, 0.75) == pytest.approx(0.01, rel=1e-6)


@pytest.mark.parametrize("vin, vout", [
    (np.linspace(0.35, 0.75, 41), np.linspace(0.35, 0.75, 41)),          # does not reach lo
    (np.linspace(0.3, 0.7, 41), np.linspace(0.3, 0.7, 41)),              # does not reach hi
    (np.r_[0.3, 0.5, 0.4, 0.75], np.r_[0.3, 0.5, 0.4, 0.75]),            # not monotonic
    (np.r_[0.3, 0.5, 0.5, 0.75], np.r_[0.3, 0.5, 0.5, 0.75]),            # repeated point
    (np.linspace(0.3, 0.75, 4), np.r_[0.3, math.nan, 0.6, 0.75]),        # NaN
    (np.linspace(0.3, 0.75, 4), np.linspace(0.3, 0.75, 5)),              # lengths differ
    ([], []),
])
def test_gain_error_bad_input(vin, vout):
    with pytest.raises(MeasureError):
        gain_error_rms(vin, vout, 0.3, 0.75)


def test_bandwidth_single_pole():
    f = np.logspace(3, 10, 141)
    fc = 14e6
    for gain in (1.0, 0.98, 2.0):
        h = gain / (1 + 1j * f / fc)
        assert bandwidth_3db(f, np.abs(h)) == pytest.approx(fc, rel=5e-3)
        assert bandwidth_3db(f, h) == pytest.approx(fc, rel=5e-3)


def test_bandwidth_two_poles():
    f = np.logspace(3, 10, 701)
    p = 10e6  # two equal poles: |H| = 1/(1 + (f/p)^2) = 1/sqrt 2 at f = p sqrt(sqrt 2 - 1)
    assert bandwidth_3db(f, 1 / (1 + 1j * f / p) ** 2) == pytest.approx(p * math.sqrt(math.sqrt(2) - 1), rel=2e-3)


@pytest.mark.parametrize("f, mag", [
    (np.logspace(3, 6, 31), 1 / np.abs(1 + 1j * np.logspace(3, 6, 31) / 1e8)),   # never falls 3 dB
    (np.logspace(3, 6, 4), [1, math.nan, 0.5, 0.1]),
    (np.logspace(6, 3, 4), [1, 0.9, 0.5, 0.1]),                                   # f falling
    ([0, 1e3, 1e4, 1e5], [1, 0.9, 0.5, 0.1]),
    ([], []),
])
def test_bandwidth_bad_input(f, mag):
    with pytest.raises(MeasureError):
        bandwidth_3db(f, mag)


def two_pole_loop(a0=3000.0, p1=5e3, p2=25e6):
    f = np.logspace(1, 10, 1801)
    loop = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    # |T| = 1: (1 + x/p1^2)(1 + x/p2^2) = a0^2 with x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))
    return f, loop, margin


def test_phase_margin_two_pole():
    f, loop, margin = two_pole_loop()
    assert 40 < margin < 80
    assert phase_margin(f, loop) == pytest.approx(margin, abs=0.2)
    f, loop, margin = two_pole_loop(p2=8e6)
    assert phase_margin(f, loop) == pytest.approx(margin, abs=0.2)


def test_phase_margin_refuses_wrong_sign():
    f, loop, margin = two_pole_loop()
    with pytest.raises(MeasureError, match="phase"):
        phase_margin(f, -loop)  # v(return)/v(forward) without the minus sign


@pytest.mark.parametrize("make", [
    lambda f: 0.5 / (1 + 1j * f / 1e6),           # |T| < 1 from the start
    lambda f: 1e6 / (1 + 1j * f / 1e12),          # |T| never falls to 1 in the sweep
])
def test_phase_margin_no_crossing(make):
    f = np.logspace(1, 9, 161)
    with pytest.raises(MeasureError):
        phase_margin(f, make(f))


def test_phase_margin_bad_input():
    f, loop, _ = two_pole_loop()
    loop = loop.copy()
    loop[10] = complex(math.nan, 0)
    with pytest.raises(MeasureError):
        phase_margin(f, loop)
    with pytest.raises(MeasureError):
        phase_margin(f[:-1], two_pole_loop()[1])  # lengths differ
    with pytest.raises(MeasureError):
        phase_margin([], [])


def test_worst_both_orders():
    values = [1.2e-3, 2.9e-3, -0.4e-3, 2.1e-3]
    assert worst(values, "max") == worst(values[::-1], "max") == 2.9e-3
    assert worst(values, "min") == worst(values[::-1], "min") == -0.4e-3
    corners = {"tt": 61.0, "ss_cold": 48.5, "ff_hot": 52.0}
    assert worst(corners, "min") == worst(dict(reversed(list(corners.items()))), "min") == ("ss_cold", 48.5)
    assert worst(corners, "max") == ("tt", 61.0)
    tie = {"b": 1.0, "a": 1.0, "c": 0.5}
    assert worst(tie, "max") == worst(dict(reversed(list(tie.items()))), "max") == ("a", 1.0)


@pytest.mark.parametrize("values, sense", [
    ([], "max"), ([1.0, math.nan, 2.0], "max"), ([math.nan, 1.0], "min"), ([1.0, "x"], "max"),
    ([1.0, None], "min"), ([1.0, 2.0], "largest"), ({"tt": math.nan}, "max"), ([True, 0.5], "max"),
])
def test_worst_bad_input(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense)
