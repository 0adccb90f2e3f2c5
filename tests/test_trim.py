import math
import subprocess
import sys
from pathlib import Path

import pytest

from babt.trim import (MAX_READS, TrimError, choose_code, choose_fuse_word, from_log, fuse_word, load_log, reads_needed,
                       search)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def answering(log, order="ascending", calls=None):
    """A read callable answering from a log, each batch as (code, volts) pairs in the given order."""
    def read(codes):
        if calls is not None:
            calls.append(list(codes))
        answer = [(code, log[code]) for code in codes if code in log]
        return sorted(answer, reverse=order == "descending")
    return read


def linear(offset, step):
    return {code: 0.6 + offset + step * (code - 15.5) for code in range(32)}


def test_known_answer():
    # 0.6 + 4.0 mV + 0.6 mV (code - 15.5) crosses 0.6 V at code 8.83: code 9 reads 0.1 mV, code 8 0.5 mV, code 10 0.7 mV
    log = load_log(CASES / "trim_known.csv")
    assert choose_code(from_log(log)) == 9


def test_inverted_polarity():
    # 0.6 + 4.0 mV - 0.6 mV (code - 15.5) crosses at 22.17: code 22
    assert choose_code(from_log(load_log(CASES / "trim_inverted.csv"))) == 22


@pytest.mark.parametrize("fraction", [-0.99, -0.66, -0.35, -0.05, 0.0, 0.02, 0.31, 0.6, 0.86, 0.99])
@pytest.mark.parametrize("step", [0.6e-3, -0.6e-3, 0.45e-3, -0.75e-3])
def test_matches_exhaustive_search(fraction, step):
    log = linear(fraction * 15.5 * abs(step), step)  # offsets across the trim range, +/- 15.5 steps
    calls = []
    code = choose_code(answering(log, calls=calls))
    best = min(range(32), key=lambda c: (abs(log[c] - 0.6), c))
    assert code == best
    assert sum(map(len, calls)) <= reads_needed() <= MAX_READS


def test_both_orders_same_code():
    for log in (linear(0.004, 0.0006), linear(-0.0031, -0.0006)):
        up, down = choose_code(answering(log, "ascending")), choose_code(answering(log, "descending"))
        assert up == down
    files = [load_log(CASES / name) for name in ("trim_known_ascending.csv", "trim_known_descending.csv", "trim_known.csv")]
    assert [choose_code(from_log(log)) for log in files] == [9, 9, 9]


def test_mapping_answer_accepted():
    log = linear(0.004, 0.0006)
    assert choose_code(lambda codes: {code: log[code] for code in reversed(codes)}) == 9


def test_first_batch_is_both_ends():
    calls = []
    choose_code(answering(linear(0.004, 0.0006), calls=calls))
    assert sorted(calls[0]) == [0, 31]


def test_read_count_bound():
    assert reads_needed(32) == 8
    calls = []
    code, readings = search(answering(linear(0.0, 0.0006), calls=calls))
    assert len(readings) == sum(map(len, calls)) <= 8
    with pytest.raises(TrimError, match="bound"):
        choose_code(answering(linear(0.004, 0.0006)), max_reads=5)
    # a tester that answers every request, however many, never makes the procedure read past the bound
    with pytest.raises(TrimError, match="bound"):
        choose_code(answering(linear(0.004, 0.0006)), max_reads=2 + 4)


@pytest.mark.parametrize("name, message", [
    ("trim_missing.csv", "no reading"),
    ("trim_nonmonotonic.csv", "monotonic"),
    ("trim_out_of_range.csv", "outside"),
    ("trim_outside.csv", "outside the trim range"),
])
def test_bad_logs_refused(name, message):
    with pytest.raises(TrimError, match=message):
        choose_code(from_log(load_log(CASES / name)))


@pytest.mark.parametrize("name, message", [
    ("trim_garbled.csv", "not a number"),
    ("trim_nan.csv", "not a finite number"),
    ("trim_duplicate.csv", "twice"),
])
def test_bad_log_files_refused(name, message):
    with pytest.raises(TrimError, match=message):
        load_log(CASES / name)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


@pytest.mark.parametrize("bad", ["0.6O3", None, math.nan, math.inf, -0.1, 2.5, True])
def test_bad_reading_values_refused(bad):
    log = linear(0.004, 0.0006)
    log[15] = bad
    with pytest.raises(TrimError):
        choose_code(answering(log))


def test_missing_reading_in_batch_refused():
    log = linear(0.004, 0.0006)
    del log[31]
    with pytest.raises(TrimError, match=r"no reading for code\(s\) \[31\]"):
        choose_code(answering(log))


def test_unrequested_code_refused():
    log = linear(0.004, 0.0006)
    with pytest.raises(TrimError, match="not requested"):
        choose_code(lambda codes: [(code, log[code]) for code in codes] + [(5, log[5])])


def test_duplicate_reading_refused_unless_equal():
    log = linear(0.004, 0.0006)
    with pytest.raises(TrimError, match="twice"):
        choose_code(lambda codes: [(code, log[code]) for code in codes] + [(codes[0], log[codes[0]] + 1e-3)])
    assert choose_code(lambda codes: [(code, log[code]) for code in codes] * 2) == 9


def test_non_monotonic_in_later_read_refused():
    log = linear(0.004, 0.0006)
    # monotonic among 0, 31, 15 and 7, so the bisection runs into [6, 7]; the neighbour 8 then reads below 7
    log[7] = log[11] + 1e-4
    with pytest.raises(TrimError, match="monotonic"):
        choose_code(answering(log))


def test_flat_response_refused():
    log = {code: 0.6 for code in range(32)}
    with pytest.raises(TrimError, match="monotonic"):
        choose_code(answering(log))


def test_target_outside_either_side():
    with pytest.raises(TrimError, match="outside the trim range"):
        choose_code(answering(linear(-0.015, 0.0006)))
    with pytest.raises(TrimError, match="outside the trim range"):
        choose_code(answering(linear(0.015, -0.0006)))


# FUSE WORD

def test_fuse_word_known_answer():
    # code 9 (01001) has two ones, so the parity bit is set; code 22 (10110) has three, so it is clear
    assert choose_fuse_word(from_log(load_log(CASES / "trim_known.csv"))) == (9, 0b101001)
    assert fuse_word(22) == 0b010110
    assert fuse_word(0) == 0b100000
    assert fuse_word(31) == 0b011111


def test_fuse_word_every_code_has_odd_parity():
    for code in range(32):
        word = fuse_word(code)
        assert word & 0b11111 == code
        assert bin(word).count("1") % 2 == 1
        assert 0 <= word < 64
    assert len({fuse_word(code) for code in range(32)}) == 32


@pytest.mark.parametrize("code", [-1, 32, 9.0, "9", None, True, math.nan])
def test_fuse_word_refuses_a_garbled_code(code):
    with pytest.raises(TrimError):
        fuse_word(code)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "babt.trim", *args], cwd=ROOT, capture_output=True, text=True)


def test_command_line():
    done = run_cli("--vin", "0.6", str(CASES / "trim_known.csv"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["code = 9", "fuse_word = 0b101001"]
    assert run_cli("--vin", "0.6", str(CASES / "trim_inverted.csv")).stdout.splitlines() == ["code = 22", "fuse_word = 0b010110"]


@pytest.mark.parametrize("name", ["trim_missing.csv", "trim_garbled.csv", "trim_nan.csv", "trim_out_of_range.csv",
                                  "trim_nonmonotonic.csv", "trim_outside.csv", "trim_duplicate.csv", "no_such_file.csv"])
def test_command_line_refuses(name):
    done = run_cli("--vin", "0.6", str(CASES / name))
    assert done.returncode != 0
    assert "code =" not in done.stdout and "fuse_word" not in done.stdout
    assert "trim error" in done.stderr
