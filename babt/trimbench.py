import ast
import math
import numbers
import operator
import os
import re
import sys
import time
from pathlib import Path

from babt.kit import KitError, cell_netlist
from babt.ngspice import NgspiceError, Session
from babt.trim import CODES, VIN, TrimError, search

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "trim.spice"

BITS = 5
CHANNELS = 16
CHANNEL = 3  # on bank A
TRIM_TEMP = 25.0
TRIM_SUPPLIES = {"vdd": 1.8, "vccd": 1.8, "vddio": 3.3}
RAIL_MARGIN = 0.05  # volts
REPEAT_TOLERANCE = 1e-6  # volts, same code read twice
SUPPLY_TOLERANCE = 1e-6  # volts
ANALOG_PATH = "xdut.xtop.xpath."  # nodes set from the first solution
# Newton's default stop leaves the pad up to tens of microvolts off when it starts near the answer, so the
# operating points that start from the first solution converge to these tolerances.
NEWTON = ".options reltol=1e-6 vntol=1e-9"

PAD = "v(pad)"
SUPPLY_NODES = {"vdd": "v(vdd)", "vccd": "v(vccd)", "vddio": "v(vddio)"}
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
FALLBACK = re.compile(r"(?i)transient op")


class BenchError(RuntimeError):
    """The simulation can't give a trustworthy reading."""


# DECK ASSEMBLY

def read_deck(path, seen=()):
    """Logical lines of a SPICE file, continuations joined and includes expanded relative to the file."""
    path = Path(path)
    if path.resolve() in seen:
        raise BenchError(f"{path} includes itself")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"can't read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    out = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            if len(words) < 2:
                raise BenchError(f"{path}: an .include without a file")
            target = Path(words[1].strip("\"'"))
            out += read_deck(target if target.is_absolute() else path.parent / target, (*seen, path.resolve()))
        else:
            out.append(line)
    return out


def subcircuits(lines):
    """Names (lower case) of the subcircuits that the lines define."""
    return {line.split()[1].lower() for line in lines if re.match(r"(?i)\s*\.subckt\s+\S", line)}


def without_subcircuits(lines, names):
    """The lines with the definitions of the named subcircuits taken out."""
    out, depth = [], 0
    for line in lines:
        words = line.lower().split()
        keyword = words[0] if words else ""
        if depth:
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
        elif keyword == ".subckt" and len(words) > 1 and words[1] in names:
            depth = 1
        else:
            out.append(line)
    if depth:
        raise BenchError("a subcircuit definition has no .ends")
    return out


def deck(header, netlist, fixture=FIXTURE, saved=None):
    """The circuit: the sign-off header and netlist, then the fixture without its own copies of the cells."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is not a file")
    if re.search(r"\s", f"{header}{netlist}"):
        raise BenchError("ngspice can't include a path with spaces")
    lines = read_deck(fixture)
    models = [line for line in lines if re.match(r"(?i)\s*\.lib\b", line)]
    if models:
        raise BenchError(f"{fixture} must leave the models to the header, but holds {models[0]!r}")
    cells = subcircuits(read_deck(netlist))
    if not cells:
        raise BenchError(f"{netlist} defines no subcircuit")
    body = [line for line in without_subcircuits(lines, cells) if line.strip().lower() != ".end"]
    logic = kit_cells(instantiated(body) - cells - subcircuits(body))
    # the operating points keep these vectors only
    return ["* BABT trim bench", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", *logic, *body,
            ".save " + " ".join(SAVED if saved is None else saved)]


def instantiated(lines):
    """Names (lower case) of the subcircuits that the X lines call."""
    names = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0][0] in "xX":
            names.add(words[-1].lower())
    return names


def kit_cells(names):
    """The definitions of the kit's sky130_fd_sc_hd cells among names, from the kit's cell netlist.
    A command bench gets only the listed cells in its netlist, so the logic drivers come from here."""
    wanted = {name for name in names if name.startswith("sky130_fd_sc_hd__")}
    if not wanted:
        return []
    library = cell_netlist()
    lines = read_deck(library)
    found = subcircuits(lines)
    if wanted - found:
        raise BenchError(f"{library} defines no {', '.join(sorted(wanted - found))}")
    return [line for line in without_subcircuits(lines, found - wanted) if line.strip() and not line.lstrip().startswith("*")]


# CHECKS

def shifter_levels(code):
    """{node: True where the output sits at VDD} of every level shifter with channel 3 active at a code."""
    levels = {}
    for channel in range(CHANNELS):
        levels[f"en{channel}"] = channel == CHANNEL
        levels[f"en_n{channel}"] = channel != CHANNEL
    levels |= {"sel_a": True, "sel_a_b": False, "sel_b": False, "sel_b_b": True}
    levels |= {"oe": True, "oe_b": False, "pd_b": True, "pd_vdd": False, "boost_b": True, "boost_vdd": False}
    for bit in range(BITS):
        levels[f"t{bit}"] = bool(code >> bit & 1)
        levels[f"t_b{bit}"] = not code >> bit & 1
    return {f"xdut.xtop.{node}": high for node, high in levels.items()}


SAVED = [PAD, *SUPPLY_NODES.values(), *shifter_levels(0)]


def check_levels(volts, code, vdd, margin=RAIL_MARGIN):
    """Raise unless every shifter output is within margin of the rail that the code asks for."""
    wrong = []
    for node, high in shifter_levels(code).items():
        if node not in volts or not math.isfinite(volts[node]):
            wrong.append(f"{node} not read")
        elif abs(volts[node] - (vdd if high else 0.0)) > margin:
            wrong.append(f"{node} = {volts[node]:.4g} V, not {'VDD' if high else '0'}")
    if wrong:
        raise BenchError(f"level shifters off their rails at code {code} (a latch left metastable): {', '.join(wrong)}")


def analysis_temperature(lines):
    """The temperature (C) of the one analysis that the lines report."""
    found = {float(match[1]) for line in lines for match in [TEMPERATURE.search(line)] if match}
    if len(found) != 1:
        raise BenchError(f"the operating point reported {len(found)} temperatures, not one: {sorted(found)}")
    return found.pop()


def check_repeat(code, first, again, before="in the search", after="after more operating points",
                 tolerance=REPEAT_TOLERANCE):
    if not abs(again - first) <= tolerance:
        raise BenchError(f"code {code} read {first:.7f} V {before} and {again:.7f} V {after}, "
                         "so the mismatch sample did not hold")


def offset_mv(pad, vin=VIN):
    if not math.isfinite(pad):
        raise BenchError(f"the pad reads {pad}")
    return abs(pad - vin) * 1e3


def range_ends(readings, vin=VIN, codes=CODES):
    """Signed Vpad - Vin (mV) at the first and last code, and the mean step from one to the other (mV a code)."""
    first, last = 0, codes - 1
    for code in (first, last):
        volts = readings.get(code)
        if isinstance(volts, bool) or not isinstance(volts, numbers.Real) or not math.isfinite(volts):
            raise BenchError(f"code {code} reads {volts!r}, not a pad voltage")
    return {f"code{first}_mv": (readings[first] - vin) * 1e3,
            f"code{last}_mv": (readings[last] - vin) * 1e3,
            "step_mv": (readings[last] - readings[first]) / (last - first) * 1e3}


# SIMULATION

def parameter_sources(lines):
    """{source: expression} of the top-level independent sources whose DC value is one {expression}
    (v1 a 0 {expression}, or v1 a 0 dc {expression} ac 1)."""
    found, depth = {}, 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif not depth and keyword[:1] in ("v", "i") and len(words) >= 4:
            value = words[4] if words[3].lower() == "dc" and len(words) > 4 else words[3] if len(words) == 4 else ""
            match = re.fullmatch(r"\{(.+)\}", value)
            if match:
                found[keyword] = match[1]
    return found


def check_sources_alone(lines, names):
    """Raise if a line other than a .param card or a parameter source uses one of the names in an {expression},
    because altering the sources would leave that line at the value it was loaded with. The files that the
    lines include directly are read too."""
    sources = parameter_sources(lines)
    text = []
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".include" and len(words) > 1:
            try:
                text += Path(words[1].strip("\"'")).read_text().splitlines()
            except (OSError, UnicodeDecodeError) as error:
                raise BenchError(f"can't read {words[1]}: {error}") from None
        elif not (words[:1] and words[0].lower() in sources):
            text.append(line)
    wanted = {name.lower() for name in names}
    for line in text:
        if line.lstrip().startswith("*") or line.lower().lstrip().startswith(".param"):
            continue
        used = {name.lower() for expression in re.findall(r"\{([^{}]*)\}", line)
                for name in re.findall(r"[A-Za-z_]\w*", expression)}
        if used & wanted:
            raise BenchError(f"{line.strip()!r} uses {', '.join(sorted(used & wanted))}, which the bench sets by "
                             "altering sources only")


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, values):
    """The value of an expression of numbers, names of values, + - * / and parentheses."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in values:
                raise BenchError(f"{{{expression}}} needs {node.id}, which the bench does not set")
            return float(values[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise BenchError(f"{{{expression}}} is not an expression that the bench can evaluate")

    try:
        return walk(ast.parse(expression.strip(), mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise BenchError(f"{{{expression}}}: {error}") from None


def alter_sources(spice, sources, values):
    """Set each parameter source {source: expression} to its expression's value under values."""
    for source, expression in sources.items():
        spice.command(f"alter {source} dc={evaluate(expression, values):.12g}")


class TrimBench:
    """The fixture loaded once. Each operating point alters the sources of the code and the supplies and sets
    the temperature, so the mismatch sample is drawn once and every point is checked for what it asked."""

    def __init__(self, spice, lines):
        self.spice = spice
        self.lines = lines
        self.sources = parameter_sources(lines)
        check_sources_alone(lines, [*(f"code{bit}" for bit in range(BITS)), *SUPPLY_NODES])
        self.fallbacks = 0
        self.points = 0
        self.started = False
        spice.command("set num_threads=1")
        spice.circuit(lines)
        spice.command("save all")

    def operate(self, code, supplies, temp):
        """v(pad) at a code, supplies {name: volts} and temperature, after checking that each took effect."""
        pad = self.solve(code, supplies, temp)
        if not self.started:
            self.started = True
            start = self.node_voltages(ANALOG_PATH)
            if start:
                self.load_with(start)
                again = self.solve(code, supplies, temp)
                check_repeat(code, pad, again, "from scratch", "from that solution in a fresh load")
                pad = again
        return pad

    def solve(self, code, supplies, temp):
        if not 0 <= code < CODES:
            raise BenchError(f"code {code} is outside 0 .. {CODES - 1}")
        values = {f"code{bit}": code >> bit & 1 for bit in range(BITS)} | supplies
        alter_sources(self.spice, self.sources, values)
        self.spice.command(f"option temp={temp:.10g}")
        printed = self.spice.command("op")
        self.points += 1
        if any(FALLBACK.search(line) for line in printed):
            self.fallbacks += 1

        used = analysis_temperature(printed)
        if abs(used - temp) > 1e-3:
            raise BenchError(f"the operating point ran at {used:g} C, not {temp:g} C")
        volts = {node: self.spice.value(node) for node in SAVED}
        for name, node in SUPPLY_NODES.items():
            if abs(volts[node] - supplies[name]) > SUPPLY_TOLERANCE:
                raise BenchError(f"{node} is {volts[node]:.6g} V after setting {name} to {supplies[name]:g} V")
        check_levels(volts, code, supplies["vdd"])
        return volts[PAD]

    def node_voltages(self, prefix):
        """{node: volts} of the last operating point's nodes whose names begin with prefix."""
        names = [name for name in self.spice.vectors() if name.lower().startswith(prefix) and "#" not in name]
        return {name: self.spice.value(name) for name in names}

    def load_with(self, start):
        """Load the fixture again with the nodes set to start. Later operating points begin there, and Newton
        converges in tens of iterations where from scratch it needs gmin stepping."""
        nodesets = [f".nodeset v({node})={volts:.12g}" for node, volts in start.items()]
        self.spice.command("remcirc")
        self.spice.circuit([*self.lines, *nodesets, NEWTON])


def corner_from_environment(environ=os.environ):
    """Paths and the corner's supplies and temperature from the SIGNOFF_* variables."""
    missing = [f"SIGNOFF_{name}" for name in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "VCCD", "VDDIO")
               if not environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    if not Path(environ["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR={environ['SIGNOFF_DIR']} is not a folder")
    numbers = {}
    for name in ("VDD", "TEMP", "VCCD", "VDDIO"):
        try:
            numbers[name] = float(environ[f"SIGNOFF_{name}"])
        except ValueError:
            raise BenchError(f"SIGNOFF_{name}={environ[f'SIGNOFF_{name}']!r} is not a number") from None
        if not math.isfinite(numbers[name]):
            raise BenchError(f"SIGNOFF_{name} is {numbers[name]}")
    return {
        "header": Path(environ["SIGNOFF_HEADER"]), "netlist": Path(environ["SIGNOFF_NETLIST"]),
        "folder": Path(environ["SIGNOFF_DIR"]), "temp": numbers["TEMP"],
        "supplies": {"vdd": numbers["VDD"], "vccd": numbers["VCCD"], "vddio": numbers["VDDIO"]},
        "name": f"{environ.get('SIGNOFF_CORNER', '?')} seed {environ.get('SIGNOFF_SEED') or 'nominal'}"}


def run(corner, fixture=FIXTURE):
    """(code, readings, ends, pad at the corner, bench) for one corner and mismatch sample, where
    readings holds the search's codes and ends the first and last code, all at 25 C and 1.8 V."""
    lines = deck(corner["header"], corner["netlist"], fixture)
    (corner["folder"] / "trim.sp").write_text("\n".join(lines) + "\n.end\n")
    spice = Session()
    try:
        bench = TrimBench(spice, lines)

        # TRIM AT 25 C, 1.8 V
        code, readings = search(lambda codes: {c: bench.operate(c, TRIM_SUPPLIES, TRIM_TEMP) for c in codes}, VIN)

        # ENDS OF THE RANGE
        ends = {c: readings[c] if c in readings else bench.operate(c, TRIM_SUPPLIES, TRIM_TEMP) for c in (0, CODES - 1)}

        # a mismatch drawn afresh would move this reading by millivolts
        check_repeat(code, readings[code], bench.operate(code, TRIM_SUPPLIES, TRIM_TEMP))

        # OFFSET AT THE CORNER
        pad = bench.operate(code, corner["supplies"], corner["temp"])
        return code, readings, ends, pad, bench
    finally:
        (corner["folder"] / "trim.log").write_text("\n".join(spice.log) + "\n")
        spice.close()


def main():
    start = time.process_time()
    try:
        corner = corner_from_environment()
        code, readings, ends, pad, bench = run(corner)
        offset = offset_mv(pad)
        range_figures = range_ends(ends)
    except (BenchError, KitError, NgspiceError, TrimError, OSError) as error:
        print(f"trim bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset:.6g}")
    print(f"code = {code}")
    print(f"reads = {len(readings)}")
    for name, value in range_figures.items():
        print(f"{name} = {value:.6g}")
    print(f"{corner['name']}: pad {pad:.7f} V at code {code}; read at 25 C: "
          + ", ".join(f"{c}: {(v - VIN) * 1e3:+.3f} mV" for c, v in readings.items()), file=sys.stderr)
    print(f"{bench.points} operating points, {bench.fallbacks} by transient fallback, "
          f"{time.process_time() - start:.1f} s CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
