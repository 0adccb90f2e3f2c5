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


def test_settle_takes_the_slowest_step_wherever_it_falls(tmp_path):
    time = np.arange(2.9e-6, 10.81e-6, 1e-9)
    levels = (0.3, 0.75) * 5
    for slow_step in range(len(post.SWITCHES)):
        pad = np.full_like(time, levels[0])
        for step, start in enumerate(post.SWITCHES):
            constant = 60e-9 if step == slow_step else 20e-9
            after = time >= start
            pad[after] = levels[step + 1] + (levels[step] - levels[step + 1]) * np.exp(-(time[after] - start) / constant)
        write(tmp_path / "settle.dat", time, pad)
        expected = 60e-9 * math.log(0.45 / post.SETTLE_TOLERANCE)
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


def bank_b_values(read_error=0.002, code=17.0, valid=1.0):
    found = {"bank_b_code_min": code - 0.01, "bank_b_code_max": code + 0.01, "bank_b_trim_valid": valid}
    for index in range(1, post.READS + 1):
        found[f"bank_b_read{index}_want"] = 0.33 + 0.05 * index
        found[f"bank_b_read{index}_pad"] = 0.33 + 0.05 * index + read_error
    return found


def test_bank_b_counts_every_read_with_the_fuse_code():
    assert post.bank_b_reads(bank_b_values()) == 8
    assert post.bank_b_reads(bank_b_values(read_error=-0.009)) == 8
    assert post.bank_b_reads(bank_b_values(read_error=0.011)) == 0


def test_bank_b_counts_a_missed_read():
    found = bank_b_values()
    found["bank_b_read5_pad"] -= 0.02
    assert post.bank_b_reads(found) == 7


def test_bank_b_counts_nothing_without_the_fuse_code():
    assert post.bank_b_reads(bank_b_values(code=16.0)) == 0
    assert post.bank_b_reads(bank_b_values(code=18.0)) == 0
    assert post.bank_b_reads(bank_b_values(valid=0.0)) == 0
    found = bank_b_values()
    found["bank_b_code_max"] = 17.6
    assert post.bank_b_reads(found) == 0


def test_bank_b_refuses_missing_and_garbled():
    found = bank_b_values()
    del found["bank_b_read8_want"]
    with pytest.raises(post.PostError):
        post.bank_b_reads(found)
    found = bank_b_values()
    found["bank_b_trim_valid"] = math.nan
    with pytest.raises(post.PostError):
        post.bank_b_reads(found)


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
    found = {"early_idd": -0.02e-6, "active_pad": 0.602, "pad_low_na": 0.2, "pad_high_na": -0.3}
    for phase in ("early", "lost", "unpowered"):
        found |= {f"{phase}_pd": 1.8, f"{phase}_enable": 1e-6, f"{phase}_oe": 2e-6,
                  f"{phase}_low_pad": 0.301, f"{phase}_high_pad": 0.749}
    for channel in range(post.CHANNELS):
        found[f"node{channel}_na"] = 0.01 * (channel - 8)
    return found


def test_poweroff_counts_every_check():
    assert post.poweroff_checks(poweroff_values(), 1.8) == 12


def test_poweroff_catches_a_stuck_enable_and_a_leak():
    found = poweroff_values()
    found["lost_enable"] = 1.8
    found["early_idd"] = -5e-6
    assert post.poweroff_checks(found, 1.8) == 10


def test_poweroff_catches_a_held_pad_at_either_level():
    for level in ("lost_low_pad", "lost_high_pad", "unpowered_low_pad", "unpowered_high_pad"):
        found = poweroff_values()
        found[level] = 0.6
        assert post.poweroff_checks(found, 1.8) == 11


def test_poweroff_catches_a_joined_node_of_either_sign():
    for current in (11.0, -11.0):
        found = poweroff_values()
        found["node13_na"] = current
        assert post.poweroff_checks(found, 1.8) == 11
        assert post.unpowered_currents(found) == (pytest.approx(11e-9), pytest.approx(0.3e-9))
    found = poweroff_values()
    found["node0_na"] = 9.0
    assert post.poweroff_checks(found, 1.8) == 12


def test_poweroff_refuses_missing():
    found = poweroff_values()
    del found["lost_oe"]
    with pytest.raises(post.PostError):
        post.poweroff_checks(found, 1.8)
    found = poweroff_values()
    del found["node15_na"]
    with pytest.raises(post.PostError):
        post.poweroff_checks(found, 1.8)
    found = poweroff_values()
    found["pad_high_na"] = math.nan
    with pytest.raises(post.PostError):
        post.unpowered_currents(found)


# SIXTEEN-CHANNEL BUS

def leakage_values(shift=2e-6):
    found = {}
    for bank in post.BANKS:
        for level, volts in zip(post.LEVELS, (0.3, 0.75)):
            found[f"bank_{bank}_equal_{level}"] = volts + 0.0004
            found[f"bank_{bank}_mixed_{level}"] = volts + 0.0004 + shift
    return found


def test_leakage_known_shift_in_microvolts(tmp_path):
    found = leakage_values()
    found["bank_b_mixed_low"] -= 9e-6  # 7 uV the other way
    (tmp_path / "run.log").write_text("".join(f"{name} = {value:.9f}\n" for name, value in found.items()))
    figures = post.leakage(tmp_path)
    assert figures["leakage_uv"] == pytest.approx(7.0, abs=0.01)
    assert figures["a_low_uv"] == pytest.approx(2.0, abs=0.01)
    assert figures["b_low_uv"] == pytest.approx(7.0, abs=0.01)


def test_leakage_worst_in_either_bank():
    for bank in post.BANKS:
        found = leakage_values()
        found[f"bank_{bank}_equal_high"] += 50e-6
        errors = post.leakage_errors(found)
        assert max(errors.values()) == pytest.approx(48e-6)
        assert errors[f"{bank}_high"] == pytest.approx(48e-6)


def test_leakage_refuses_missing_and_garbled():
    found = leakage_values()
    del found["bank_a_equal_low"]
    with pytest.raises(post.PostError):
        post.leakage_errors(found)
    found = leakage_values()
    found["bank_b_mixed_high"] = math.nan
    with pytest.raises(post.PostError):
        post.leakage_errors(found)


def charge_values(**events):
    """Printed figures of the charge bench, every event quiet but those given as (net, high, low, pin_high, pin_low)."""
    parts = ("net_fc", "high_fc", "low_fc", "pin_high_mv", "pin_low_mv")
    values = {}
    for event in post.CHARGE_EVENTS:
        for part, value in zip(parts, events.get(event, (0.0, 1.0, -1.0, 2.0, -2.0))):
            values[f"{event}_{part}"] = value
    return values


def charge_log(tmp_path, values):
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_charge_judges_the_peak_not_the_net(tmp_path):
    # a kick that returns: the net is small, the running charge is not
    charge_log(tmp_path, charge_values(enable=(146.0, 200.0, -746.0, 610.0, -120.0)))
    figures = post.charge(tmp_path)
    assert figures["charge_fc"] == pytest.approx(746.0)
    assert figures["enable_peak_fc"] == pytest.approx(-746.0)
    assert figures["enable_net_fc"] == pytest.approx(146.0)
    assert figures["enable_pin_mv"] == pytest.approx(610.0)
    assert figures["disable_peak_fc"] == pytest.approx(1.0)


def test_charge_takes_the_largest_of_either_sign_in_any_order(tmp_path):
    values = charge_values(within_old=(-20.0, 5.0, -120.0, 1.0, -1.0), across_new=(90.0, 110.0, -3.0, 1.0, -1.0))
    charge_log(tmp_path, values)
    assert post.charge(tmp_path)["charge_fc"] == pytest.approx(120.0)
    charge_log(tmp_path, dict(reversed(list(values.items()))))
    assert post.charge(tmp_path)["charge_fc"] == pytest.approx(120.0)


def test_charge_counts_the_start_and_the_end(tmp_path):
    # extremes read a little inside the window still leave zero and the net among them
    charge_log(tmp_path, charge_values(disable=(-300.0, -10.0, -250.0, 1.0, -1.0)))
    figures = post.charge(tmp_path)
    assert figures["disable_peak_fc"] == pytest.approx(-300.0)
    assert figures["charge_fc"] == pytest.approx(300.0)


def test_charge_refuses_missing_garbled_and_disordered(tmp_path):
    values = charge_values()
    del values["disable_high_fc"]
    charge_log(tmp_path, values)
    with pytest.raises(post.PostError):
        post.charge(tmp_path)
    values = charge_values()
    values["enable_pin_low_mv"] = "nan"
    charge_log(tmp_path, values)
    with pytest.raises(post.PostError):
        post.charge(tmp_path)
    charge_log(tmp_path, charge_values(enable_first=(0.0, -5.0, 5.0, 1.0, -1.0)))
    with pytest.raises(post.PostError):
        post.charge(tmp_path)


def test_supply_bias_settling_known_constant(tmp_path):
    time = np.arange(0, 14e-6, 1e-9)
    vbp = np.where(time < post.POWER_UP, 0.0, 1.0 - np.exp(-(time - post.POWER_UP) / 80e-9))
    vbp[time > 8e-6] = 0.0  # the bench powers down after the window
    write(tmp_path / "supply.dat", time, vbp)
    expected = 80e-9 * math.log(1.0 / post.BIAS_TOLERANCE)
    assert post.supply(tmp_path)["vbp_settle_ns"] == pytest.approx(expected * 1e9, rel=0.02)


def test_supply_bias_settling_from_above(tmp_path):
    time = np.arange(0, 6e-6, 1e-9)
    vbp = np.where(time < post.POWER_UP, 0.0, 1.0 + 0.3 * np.exp(-(time - post.POWER_UP) / 40e-9))
    write(tmp_path / "supply.dat", time, vbp)
    expected = 40e-9 * math.log(0.3 / post.BIAS_TOLERANCE)
    assert post.supply(tmp_path)["vbp_settle_ns"] == pytest.approx(expected * 1e9, rel=0.02)


def test_supply_refuses_missing(tmp_path):
    with pytest.raises(post.PostError):
        post.supply(tmp_path)
