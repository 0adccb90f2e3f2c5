import argparse
import math
import numbers
import sys
from collections.abc import Mapping
from pathlib import Path

CODES = 32          # five bits
BITS = 5            # of the code in the fuse word, below its parity bit
VIN = 0.6           # volts forced by the tester
LO, HI = 0.0, 1.98  # a pad reading outside this is refused (volts)
MAX_READS = 10      # codes read at most, counted one per code


class TrimError(ValueError):
    """The readings can't give a code to fuse."""


def reads_needed(codes=CODES):
    """The most codes that the procedure reads: ends, bisection, one neighbour (8 for 32 codes)."""
    return 2 + max(0, math.ceil(math.log2(codes - 1))) + 1


def search(read, vin=VIN, codes=CODES, max_reads=MAX_READS, lo=LO, hi=HI):
    """Run the procedure. Returns (code, readings) where readings is {code: volts} of every code read."""
    if not isinstance(codes, numbers.Integral) or codes < 2:
        raise TrimError(f"codes must be an integer of 2 or more, not {codes!r}")
    if not _is_number(vin) or not lo <= vin <= hi:
        raise TrimError(f"vin {vin!r} is not a voltage within {lo} .. {hi} V")
    readings = {}

    def ask(wanted):
        wanted = [c for c in dict.fromkeys(wanted) if c not in readings]
        if not wanted:
            return
        if len(readings) + len(wanted) > max_reads:
            raise TrimError(f"the procedure would read {len(readings) + len(wanted)} codes, more than the bound of {max_reads}")
        answer = read(list(wanted))
        got = _match(answer, wanted, lo, hi)
        readings.update(got)
        _check_monotonic(readings)

    first, last = 0, codes - 1
    ask([first, last])
    below = readings[first] - vin
    above = readings[last] - vin
    if below * above > 0:
        raise TrimError(f"vin {vin} V is outside the trim range: code {first} reads {readings[first]} V and "
                        f"code {last} reads {readings[last]} V, both on the same side")
    a, b = first, last  # readings on opposite sides of vin (or equal to it)
    while b - a > 1 and readings[a] != vin and readings[b] != vin:
        middle = (a + b) // 2
        ask([middle])
        if (readings[middle] - vin) * (readings[a] - vin) > 0:
            a = middle
        else:
            b = middle
    best = _nearest(readings, vin)
    ask([c for c in (best - 1, best + 1) if first <= c <= last])
    return _nearest(readings, vin), dict(sorted(readings.items()))


def choose_code(read, vin=VIN, codes=CODES, max_reads=MAX_READS, lo=LO, hi=HI):
    """The code (0 .. codes-1) to fuse: the one whose reading is nearest vin. See the module's text."""
    return search(read, vin, codes, max_reads, lo, hi)[0]


def fuse_word(code, codes=CODES):
    """The six-bit word to blow: the code in bits 4 to 0 and, in bit 5, the parity bit that makes
    the number of ones in the whole word odd, as the sequencer's fuse read checks it."""
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code < codes:
        raise TrimError(f"code {code!r} is not an integer within 0 .. {codes - 1}")
    parity = 1 - bin(code).count("1") % 2
    return int(code) | parity << BITS


def choose_fuse_word(read, vin=VIN, codes=CODES, max_reads=MAX_READS, lo=LO, hi=HI):
    """(code, fuse word) to fuse, from the same procedure as choose_code."""
    code = choose_code(read, vin, codes, max_reads, lo, hi)
    return code, fuse_word(code, codes)


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _match(answer, wanted, lo, hi):
    """{code: volts} from a tester's answer to a request for `wanted`, checked."""
    if isinstance(answer, Mapping):
        pairs = list(answer.items())
    else:
        try:
            pairs = [tuple(pair) for pair in answer]
        except TypeError:
            raise TrimError(f"the answer {answer!r} is neither a mapping nor a list of (code, volts) pairs") from None
    got = {}
    for pair in pairs:
        if len(pair) != 2:
            raise TrimError(f"{pair!r} is not a (code, volts) pair")
        code, volts = pair
        if not isinstance(code, numbers.Integral) or isinstance(code, bool):
            raise TrimError(f"code {code!r} is not an integer")
        code = int(code)
        if code not in wanted:
            raise TrimError(f"a reading came for code {code}, which was not requested (asked for {sorted(wanted)})")
        if not _is_number(volts):
            raise TrimError(f"the reading for code {code} is {volts!r}, not a finite number")
        volts = float(volts)
        if not lo <= volts <= hi:
            raise TrimError(f"the reading for code {code} is {volts} V, outside {lo} .. {hi} V")
        if code in got and got[code] != volts:
            raise TrimError(f"code {code} was read twice with different values, {got[code]} and {volts} V")
        got[code] = volts
    missing = [code for code in wanted if code not in got]
    if missing:
        raise TrimError(f"no reading for code(s) {missing}")
    return got


def _check_monotonic(readings):
    codes = sorted(readings)
    steps = [readings[b] - readings[a] for a, b in zip(codes, codes[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        table = ", ".join(f"{code}: {readings[code]}" for code in codes)
        raise TrimError(f"the readings are not strictly monotonic in code in one direction: {table}")


def _nearest(readings, vin):
    return min(sorted(readings), key=lambda code: abs(readings[code] - vin))


def load_log(path, codes=CODES):
    """{code: volts} from a tester log: `code,volts` lines in any order, `#` comments, blank lines,
    and an optional header `code,volts`. Raises TrimError on anything else."""
    found = {}
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"can't read {path}: {error}") from None
    header_allowed = True
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = [field.strip() for field in line.split(",")]
        if header_allowed and [field.lower() for field in fields] == ["code", "volts"]:
            header_allowed = False
            continue
        header_allowed = False
        if len(fields) != 2:
            raise TrimError(f"{path}:{number}: {line!r} is not `code,volts`")
        try:
            code = int(fields[0])
        except ValueError:
            raise TrimError(f"{path}:{number}: code {fields[0]!r} is not an integer") from None
        try:
            volts = float(fields[1])
        except ValueError:
            raise TrimError(f"{path}:{number}: reading {fields[1]!r} is not a number") from None
        if not 0 <= code < codes:
            raise TrimError(f"{path}:{number}: code {code} is outside 0 .. {codes - 1}")
        if not math.isfinite(volts):
            raise TrimError(f"{path}:{number}: reading {fields[1]!r} is not a finite number")
        if code in found and found[code] != volts:
            raise TrimError(f"{path}:{number}: code {code} appears twice with different values, {found[code]} and {volts}")
        found[code] = volts
    if not found:
        raise TrimError(f"{path} holds no readings")
    return found


def from_log(log):
    """A read callable that answers from a finished tester log {code: volts} (codes missing from it go unanswered)."""
    return lambda wanted: {code: log[code] for code in wanted if code in log}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m babt.trim", description="Choose BABT's trim code from a tester log.")
    parser.add_argument("--vin", type=float, default=VIN, help="volts forced on the channel (default 0.6)")
    parser.add_argument("--codes", type=int, default=CODES, help="number of trim codes (default 32)")
    parser.add_argument("--max-reads", type=int, default=MAX_READS, help="most codes read (default 10)")
    parser.add_argument("log", help="CSV lines code,volts, any order, # comments")
    args = parser.parse_args(argv)
    try:
        code, readings = search(from_log(load_log(args.log, args.codes)), args.vin, args.codes, args.max_reads)
        word = fuse_word(code, args.codes)
    except TrimError as error:
        print(f"trim error: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"fuse_word = 0b{word:0{BITS + 1}b}")
    print("read: " + ", ".join(f"{c}: {v:.6g}" for c, v in readings.items()), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
