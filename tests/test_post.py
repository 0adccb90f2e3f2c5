import math

import numpy as np
import pytest

from babt import measure, post




def write(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


# WRDATA FILES

def test_load_reads_pairs(tmp_path):
    scale = np.linspace(0, 1, 5)
    write(tmp_path / "x.dat", scale, scale * 2, scale * 3)
    got, (first, second) = post.load(tmp_path / "x.dat", 2)
    assert np.allclose(got, scale) and np.allclose(first, scale * 2) and np.allclose(second, scale * 3)


def test_load_refuses_missing_garbled_and_short(tmp_path):
    with pytest.raises(post.PostError):
        post.load(tmp_path / "none.dat", 1)
    (tmp_path / "bad.dat").write_text("0 1\n0.5 x\n")
    with pytest.raises(post.PostError):
        post.load(tmp_path / "bad.dat", 1)
    (tmp_path / "one.dat").write_text("0 1\n")
    with pytest.raises(post.PostError):
        post.load(tmp_path / "one.dat", 1)
    (tmp_path / "nan.dat").write_text("0 1\n1 nan\n")
    with pytest.raises(post.PostError):
        post.load(tmp_path / "nan.dat", 1)


def test_load_refuses_wrong_column_count(tmp_path):
    scale = np.linspace(0, 1, 5)
    write(tmp_path / "x.dat", scale, scale)
    with pytest.raises(post.PostError):
        post.load(tmp_path / "x.dat", 2)


# BENCH FIGURES

def ramp(gain):
    time = np.arange(10e-6, 462.5e-6, 1e-6)
    vin = 0.299 + (time - 10e-6) * 1e3
    return time, vin, gain * vin + 0.002


def test_dcsweep_known_gain(tmp_path):
    write(tmp_path / "dcsweep.dat", *ramp(0.995))
    assert post.dcsweep(tmp_path)["gain_error_pct"] == pytest.approx(0.5, rel=1e-3)
    write(tmp_path / "dcsweep.dat", *ramp(1.01))
    assert post.dcsweep(tmp_path)["gain_error_pct"] == pytest.approx(1.0, rel=1e-3)


def test_dcsweep_refuses_a_falling_input_and_one_vector(tmp_path):
    time, vin, vout = ramp(0.995)
    write(tmp_path / "dcsweep.dat", time, vin[::-1], vout[::-1])
    with pytest.raises(post.PostError):
        post.dcsweep(tmp_path)
    write(tmp_path / "dcsweep.dat", time, vout)
    with pytest.raises(post.PostError):
        post.dcsweep(tmp_path)


def test_ac_single_pole(tmp_path):
    frequency = np.logspace(4, 9, 401)
    pole = 20e6
    write(tmp_path / "ac.dat", frequency, 1 / np.sqrt(1 + (frequency / pole) ** 2))
    assert post.ac(tmp_path)["bw_mhz"] == pytest.approx(20, rel=0.01)


def test_loop_two_pole_margin(tmp_path):
    frequency = np.logspace(4, 9, 2001)
    s = 2j * np.pi * frequency
    dominant, second, gain = 2 * np.pi * 1e4, 2 * np.pi * 30e6, 1000
    loop = gain / ((1 + s / dominant) * (1 + s / second))
    crossing = frequency[np.argmin(abs(abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 30e6))
    write(tmp_path / "loop.dat", frequency, loop.real, loop.imag)
    assert post.loop(tmp_path)["pm_deg"] == pytest.approx(expected, abs=0.5)


def test_settle_takes_the_slower_step_in_both_orders(tmp_path):
    time = np.arange(4.9e-6, 9.01e-6, 1e-9)
    for fast, slow in ((20e-9, 60e-9), (60e-9, 20e-9)):
        pad = np.full_like(time, 0.3)
        up = time >= post.SWITCHES[0]
        pad[up] = 0.75 - 0.45 * np.exp(-(time[up] - post.SWITCHES[0]) / fast)
        down = time >= post.SWITCHES[1]
        pad[down] = 0.3 + 0.45 * np.exp(-(time[down] - post.SWITCHES[1]) / slow)
        write(tmp_path / "settle.dat", time, pad)
        expected = max(fast, slow) * math.log(0.45 / post.SETTLE_TOLERANCE)
        assert post.settle(tmp_path)["settle_ns"] == pytest.approx(expected * 1e9, rel=0.02)


def test_startup_known_constant(tmp_path):
    time = np.arange(0.9e-6, 12e-6, 2e-9)
    pad = np.where(time < post.STARTUP, 0.0, 0.6 * (1 - np.exp(-(time - post.STARTUP) / 200e-9)))
    write(tmp_path / "startup.dat", time, pad)
    expected = 200e-9 * math.log(0.6 / post.SETTLE_TOLERANCE)
    assert post.startup(tmp_path)["startup_us"] == pytest.approx(expected * 1e6, rel=0.02)


# WHOLE CIRCUIT

def values(read_error=0.002, release_error=0.0005):
    found = {}
    for index in range(1, post.READS + 1):
        found[f"read{index}_want"] = 0.3 + 0.05 * index
        found[f"read{index}_pad"] = 0.3 + 0.05 * index + read_error
    for index in range(1, 5):
        found[f"release{index}_want"] = 0.3 if index % 2 else 0.75
        found[f"release{index}_pad"] = found[f"release{index}_want"] - release_error
    return found


def test_function_counts_every_check():
    assert post.function_checks(values()) == 10


def test_function_counts_a_missed_read_and_a_held_pad():
    found = values()
    found["read3_pad"] += 0.02
    found["release4_pad"] = 0.3
    assert post.function_checks(found) == 8


def test_function_wrong_sign_of_error_still_counts():
    assert post.function_checks(values(read_error=-0.009)) == 10
    assert post.function_checks(values(read_error=-0.011)) == 2


def test_function_refuses_missing_and_garbled():
    found = values()
    del found["release2_pad"]
    with pytest.raises(post.PostError):
        post.function_checks(found)
    found = values()
    found["read1_pad"] = math.nan
    with pytest.raises(post.PostError):
        post.function_checks(found)


def test_printed_reads_a_log_and_refuses_disagreement(tmp_path):
    (tmp_path / "run.log").write_text("read1_pad           =  3.01e-01\nnoise = x\nread1_pad = 3.01e-01\n")
    assert post.printed(tmp_path / "run.log")["read1_pad"] == pytest.approx(0.301)
    (tmp_path / "run.log").write_text("read1_pad = 0.3\nread1_pad = 0.4\n")
    with pytest.raises(post.PostError):
        post.printed(tmp_path / "run.log")
    with pytest.raises(post.PostError):
        post.printed(tmp_path / "none.log")


def test_main_fails_on_bad_input(tmp_path, capsys):
    assert post.main(["ac", str(tmp_path)]) == 1
    assert post.main(["nobench", str(tmp_path)]) == 2
    assert measure.MeasureError


# POWER-OFF DEFAULT

def poweroff_values():
    found = {"early_idd": -0.02e-6, "active_pad": 0.602}
    for phase in ("early", "lost"):
        found |= {f"{phase}_pd": 1.8, f"{phase}_enable": 1e-6, f"{phase}_oe": 2e-6,
                  f"{phase}_low_pad": 0.301, f"{phase}_high_pad": 0.749}
    return found


def test_poweroff_counts_every_check():
    assert post.poweroff_checks(poweroff_values(), 1.8) == 10


def test_poweroff_catches_a_stuck_enable_and_a_leak():
    found = poweroff_values()
    found["lost_enable"] = 1.8
    found["early_idd"] = -5e-6
    assert post.poweroff_checks(found, 1.8) == 8


def test_poweroff_catches_a_held_pad_at_either_level():
    for level in ("lost_low_pad", "lost_high_pad"):
        found = poweroff_values()
        found[level] = 0.6
        assert post.poweroff_checks(found, 1.8) == 9


def test_poweroff_refuses_missing():
    found = poweroff_values()
    del found["lost_oe"]
    with pytest.raises(post.PostError):
        post.poweroff_checks(found, 1.8)
