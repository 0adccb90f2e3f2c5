import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from babt import measure


class PostError(ValueError):
    """A bench's output file is missing, garbled or of the wrong shape."""


def load(path, columns):
    """The columns of a wrdata file. wrdata repeats the scale before every vector, so a file of
    n vectors has 2n columns; the scale's copies must agree."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PostError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise PostError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path} holds a value that is not a number")
    for index in range(1, columns):
        if not np.allclose(data[:, 2 * index], data[:, 0], rtol=1e-9, atol=0):
            raise PostError(f"{path}: the scale differs between vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


# STATIC BENCHES

def dcsweep(folder):
    """The ramp's input and pad columns; the time scale only orders them."""
    _, (vin, vout) = load(folder / "dcsweep.dat", 2)
    if not np.all(np.diff(vin) > 0):
        raise PostError(f"{folder / 'dcsweep.dat'}: the input does not rise at every point")
    return {"gain_error_pct": 100 * measure.gain_error_rms(vin, vout, 0.3, 0.75)}


def ac(folder):
    frequency, (magnitude,) = load(folder / "ac.dat", 1)
    return {"bw_mhz": measure.bandwidth_3db(frequency, magnitude) / 1e6}


def loop(folder):
    frequency, (real, imaginary) = load(folder / "loop.dat", 2)
    return {"pm_deg": measure.phase_margin(frequency, real + 1j * imaginary)}


# TRANSIENTS

SETTLE_TOLERANCE = 1e-3  # volts, to the final pad value
SWITCHES = (5.01e-6, 7.01e-6)  # the clock edges that take each new channel in the settling bench
STARTUP = 1.01e-6  # the clock edge that takes en in the start-up bench


def settle(folder):
    time, (pad,) = load(folder / "settle.dat", 1)
    ends = SWITCHES[1:] + (time[-1],)
    times = {}
    for start, end in zip(SWITCHES, ends):
        window = (time >= start - 1e-9) & (time <= end - 1e-9)
        times[f"step at {start * 1e6:g} us"] = measure.settling_time(time[window], pad[window], start, SETTLE_TOLERANCE)
    return {"settle_ns": measure.worst(times, "max")[1] * 1e9}


def startup(folder):
    time, (pad,) = load(folder / "startup.dat", 1)
    return {"startup_us": measure.settling_time(time, pad, STARTUP, SETTLE_TOLERANCE) * 1e6}


# WHOLE CIRCUIT

READS = 8
RELEASES = (("release1", "release2"), ("release3", "release4"))
TOLERANCE = 0.01  # volts, a read and each forced level of a release
POWERDOWN_CURRENT = 2e-6  # amperes, the specification's power-down limit


def printed(path):
    """{name: value} of the lines 'name = number' in an ngspice log; a name printed twice must agree."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if match[1] in found and found[match[1]] != value:
            raise PostError(f"{path}: {match[1]} is printed twice with different values")
        found[match[1]] = value
    return found


def function_checks(values):
    """Count the passed checks: each read, and each release whose every forced level the pad followed."""

    def error(name):
        try:
            pad, want = values[f"{name}_pad"], values[f"{name}_want"]
        except KeyError as missing:
            raise PostError(f"the log has no {missing.args[0]}") from None
        if not (math.isfinite(pad) and math.isfinite(want)):
            raise PostError(f"{name} is not a number")
        return abs(pad - want)

    reads = [error(f"read{index}") <= TOLERANCE for index in range(1, READS + 1)]
    releases = [all(error(name) <= TOLERANCE for name in group) for group in RELEASES]
    return sum(reads) + sum(releases)


def function(folder):
    return {"checks_passed": function_checks(printed(folder / "run.log"))}


def poweroff_checks(values, vdd):
    """Count the passed checks of the bench that powers VDD before vccd and then loses vccd while active."""

    def value(name):
        if name not in values or not math.isfinite(values[name]):
            raise PostError(f"the log has no number for {name}")
        return values[name]

    def released(phase):
        return abs(value(f"{phase}_low_pad") - 0.3) <= TOLERANCE and abs(value(f"{phase}_high_pad") - 0.75) <= TOLERANCE

    checks = []
    for phase in ("early", "lost"):
        checks += [value(f"{phase}_pd") >= 0.9 * vdd, value(f"{phase}_enable") <= 0.1 * vdd,
                   value(f"{phase}_oe") <= 0.1 * vdd, released(phase)]
    checks += [abs(value("early_idd")) <= POWERDOWN_CURRENT, abs(value("active_pad") - 0.6) <= TOLERANCE]
    return sum(checks)


def poweroff(folder):
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise PostError("SIGNOFF_VDD is not set to a number") from None
    return {"checks_passed": poweroff_checks(printed(folder / "run.log"), vdd)}


BENCHES = {"dcsweep": dcsweep, "ac": ac, "loop": loop, "function": function, "settle": settle, "startup": startup, "poweroff": poweroff}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python3 -m babt.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("post: no output folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except (PostError, measure.MeasureError) as error:
        print(f"post: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
