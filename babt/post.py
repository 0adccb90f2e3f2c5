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
SWITCHES = (3.01e-6, 3.81e-6, 4.61e-6, 5.41e-6, 6.21e-6, 7.01e-6, 9.21e-6, 10.01e-6)  # the clock edges that take each new channel in the settling bench
STARTUP = 1.01e-6  # the clock edge that takes en in the start-up bench
POWER_UP = 0.23e-6  # the clock edge on which pd falls in the supply bench
BIAS_WINDOW = 4e-6  # end of the record of vbp after power-up, well before the bench powers down
BIAS_TOLERANCE = 5e-3  # volts, of vbp's final value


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


def supply(folder):
    """Time from power-up until vbp stays within 5 mV of its value 4 us later."""
    time, (vbp,) = load(folder / "supply.dat", 1)
    window = (time >= POWER_UP - 20e-9) & (time <= BIAS_WINDOW)
    return {"vbp_settle_ns": measure.settling_time(time[window], vbp[window], POWER_UP, BIAS_TOLERANCE) * 1e9}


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


FUSE_CODE = 17  # the code of the function bench's fuse word
CODE_TOLERANCE = 0.25  # codes, the trim bits read as a weighted sum of rail fractions
VALID_LEVEL = 0.9  # fraction of vccd


def read_error(values, name):
    """|pad - want| of one read or release level, in volts."""
    try:
        pad, want = values[f"{name}_pad"], values[f"{name}_want"]
    except KeyError as missing:
        raise PostError(f"the log has no {missing.args[0]}") from None
    if not (math.isfinite(pad) and math.isfinite(want)):
        raise PostError(f"{name} is not a number")
    return abs(pad - want)


def number(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise PostError(f"the log has no number for {name}")
    return values[name]


def function_checks(values):
    """Count the passed checks on bank A: each read, and each release whose every forced level the pad followed."""
    reads = [read_error(values, f"read{index}") <= TOLERANCE for index in range(1, READS + 1)]
    releases = [all(read_error(values, name) <= TOLERANCE for name in group) for group in RELEASES]
    return sum(reads) + sum(releases)


def fuse_loaded(values, code=FUSE_CODE):
    """True when the trim bits held the fuse word's code, with trim_valid high, through every read on bank B."""
    low, high = number(values, "bank_b_code_min"), number(values, "bank_b_code_max")
    return abs(low - code) <= CODE_TOLERANCE and abs(high - code) <= CODE_TOLERANCE \
        and number(values, "bank_b_trim_valid") >= VALID_LEVEL


def bank_b_reads(values):
    """Count the reads on bank B within tolerance; none counts unless the fuse word's code was applied."""
    reads = [read_error(values, f"bank_b_read{index}") <= TOLERANCE for index in range(1, READS + 1)]
    return sum(reads) if fuse_loaded(values) else 0


def function(folder):
    values = printed(folder / "run.log")
    return {"checks_passed": function_checks(values), "bank_b_reads": bank_b_reads(values),
            "fuse_loaded": int(fuse_loaded(values))}


UNPOWERED_NODE_CURRENT = 10e-9  # amperes, 0.1 mV on a 10 kohm node
CHANNELS = 16


def unpowered_currents(values):
    """(worst node, worst pad) current in amperes while VDD is absent, from the printed nA, by magnitude."""
    nodes = [abs(number(values, f"node{channel}_na")) for channel in range(CHANNELS)]
    pads = [abs(number(values, name)) for name in ("pad_low_na", "pad_high_na")]
    return max(nodes) * 1e-9, max(pads) * 1e-9


def poweroff_checks(values, vdd):
    """Count the passed checks of the bench that powers VDD before vccd, loses vccd while active, and then
    holds the nodes live with VDD absent."""

    def released(phase):
        return abs(number(values, f"{phase}_low_pad") - 0.3) <= TOLERANCE and \
            abs(number(values, f"{phase}_high_pad") - 0.75) <= TOLERANCE

    checks = []
    for phase in ("early", "lost"):
        checks += [number(values, f"{phase}_pd") >= 0.9 * vdd, number(values, f"{phase}_enable") <= 0.1 * vdd,
                   number(values, f"{phase}_oe") <= 0.1 * vdd, released(phase)]
    checks += [abs(number(values, "early_idd")) <= POWERDOWN_CURRENT, abs(number(values, "active_pad") - 0.6) <= TOLERANCE]
    checks += [unpowered_currents(values)[0] <= UNPOWERED_NODE_CURRENT, released("unpowered")]
    return sum(checks)


def poweroff(folder):
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise PostError("SIGNOFF_VDD is not set to a number") from None
    values = printed(folder / "run.log")
    node, pad = unpowered_currents(values)
    return {"checks_passed": poweroff_checks(values, vdd), "unpowered_node_na": node * 1e9, "unpowered_pad_na": pad * 1e9}


# SIXTEEN-CHANNEL BUS

BANKS = ("a", "b")
LEVELS = ("low", "high")  # the selected node at 0.3 and at 0.75 V
CHARGE_EVENTS = ("enable_first", "across_new", "across_old", "within_new", "within_old",
                 "across_back_new", "across_back_old", "disable", "enable", "enable_soon")


def leakage_errors(values):
    """{bank_level: |read with the other nodes at the far end - read with all nodes equal|} in volts."""
    return {f"{bank}_{level}": abs(number(values, f"bank_{bank}_mixed_{level}") - number(values, f"bank_{bank}_equal_{level}"))
            for bank in BANKS for level in LEVELS}


def leakage(folder):
    errors = leakage_errors(printed(folder / "run.log"))
    figures = {f"{name}_uv": error * 1e6 for name, error in errors.items()}
    return {"leakage_uv": measure.worst(figures, "max")[1], **figures}


def signed_peak(high, low):
    """Of the running figure's highest and lowest points from the window's start, the larger in magnitude."""
    return high if abs(high) >= abs(low) else low


def charge_events(values):
    """{event: (peak, net, pin)}: the running charge's peak and the net charge in fC that the node gave,
    and the pin's largest excursion from its source in mV, each with its sign."""
    events = {}
    for event in CHARGE_EVENTS:
        net, high, low = (number(values, f"{event}_{part}_fc") for part in ("net", "high", "low"))
        pin_high, pin_low = (number(values, f"{event}_pin_{part}_mv") for part in ("high", "low"))
        if high < low or pin_high < pin_low:
            raise PostError(f"{event}: a highest point lies below its lowest")
        # The running charge is zero at the window's start and the net at its end, and meas can miss
        # either by interpolating at the window's edges, so both stand among the extremes.
        high, low = max(high, net, 0.0), min(low, net, 0.0)
        events[event] = (signed_peak(high, low), net, signed_peak(pin_high, pin_low))
    return events


def charge(folder):
    """The largest peak of the running charge, either sign, that a node gave or took at any event (fC)."""
    events = charge_events(printed(folder / "run.log"))
    figures = {}
    for event, (peak, net, pin) in events.items():
        figures |= {f"{event}_peak_fc": peak, f"{event}_net_fc": net, f"{event}_pin_mv": pin}
    peaks = {event: abs(peak) for event, (peak, _, _) in events.items()}
    return {"charge_fc": measure.worst(peaks, "max")[1], **figures}


BENCHES = {"dcsweep": dcsweep, "ac": ac, "loop": loop, "function": function, "settle": settle, "startup": startup,
           "supply": supply, "poweroff": poweroff, "leakage": leakage, "charge": charge}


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
