import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from babt.kit import KitError, cell_netlist, model_library
from babt.ngspice import errors as ngspice_errors

# SETUP
ROOT = Path(__file__).resolve().parents[1]
LIMITS_FILE = ROOT / "signoff" / "babt.limits.toml"
BUILD = ROOT / "build" / "headroom"
DOC = ROOT / "doc" / "headroom.rst"
STATIC_BENCH = ROOT / "benches" / "babt_static.spice"
ORIGIN = "``make headroom`` (``python3 -m babt.headroom``)"

CORNER_NAMES = ("tt", "ss_cold", "ff_hot", "fs_hot")
INPUTS = (0.3, 0.75)  # V on channel 3
FORCED_CURRENT = 50e-6  # A drawn out of the pad for the output switch's R_on
MAX_JOBS = 3
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
TIMEOUT = 600  # s per ngspice run

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

# NODES AND DEVICES
BUFFER = "xdut.xtop.xpath.xcore.xbuf"
CORE = "xdut.xtop.xpath.xcore"
PATH = "xdut.xtop.xpath"
PROBES = {
    "cs": f"v({BUFFER}.cs)",
    "dinp": f"v({BUFFER}.dinp)",
    "dfb": f"v({BUFFER}.dfb)",
    "y": f"v({BUFFER}.y)",
    "vdd1": f"v({BUFFER}.vdd1)",
    "g": f"v({BUFFER}.g)",
    "g5": f"v({BUFFER}.g5)",
    "ia": f"v({CORE}.ia)",
    "ib": f"v({CORE}.ib)",
    "out": f"v({PATH}.out)",
    "pcore": "v(xdut.pcore)",
    "pad": "v(pad)",
    "vdd": "v(vdd)",
    "mux_gds": f"@m.{PATH}.xmux_a.xn3.msky130_fd_pr__nfet_01v8_lvt[gds]",
    "bank_gds": f"@m.{PATH}.xbank.xna.msky130_fd_pr__nfet_01v8_lvt[gds]",
    "switch_gds": f"@m.{PATH}.xsw.xn.msky130_fd_pr__nfet_01v8_lvt[gds]",
}
STEPS = ("zero", "forced")  # pad current 0, then FORCED_CURRENT

# TABLE
# key, heading, unit, scale, digits
COLUMNS = (
    ("pair_in", "pair VDS inp", "V", 1, 3),
    ("pair_fb", "pair VDS fb", "V", 1, 3),
    ("cascode_in", "cascode VSD inp", "V", 1, 3),
    ("cascode_fb", "cascode VSD fb", "V", 1, 3),
    ("ia", "V(ia)", "V", 1, 3),
    ("ib", "V(ib)", "V", 1, 3),
    ("g", "V(g)", "V", 1, 3),
    ("g5", "V(g5)", "V", 1, 3),
    ("sink", "sink VDS", "V", 1, 3),
    ("tail", "tail VSD", "V", 1, 3),
    ("header", "header VSD", "V", 1, 3),
    ("tail_header", "tail + header", "V", 1, 3),
    ("switch_ron", "switch R_on", "ohm", 1, 1),
    ("switch_ron_gds", "switch 1/gds", "ohm", 1, 1),
    ("mux_ron", "mux R_on", "ohm", 1, 0),
    ("bank_ron", "bank R_on", "ohm", 1, 0),
    ("offset", "offset", "mV", 1e3, 2),
)
VOLTAGE_TABLE = COLUMNS[:12]
SWITCH_TABLE = COLUMNS[12:]


@dataclass(frozen=True)
class Limit:
    key: str
    sense: str  # "min" or "max"
    value: float
    text: str
    corners: tuple = None  # every corner
    thermal: bool = False  # value counts kT/q at the point's temperature

    def bound(self, temp=None):
        if not self.thermal:
            return self.value
        if temp is None or not math.isfinite(temp) or temp <= -273.15:
            raise HeadroomError(f"the limit on {self.key} needs the point's temperature, not {temp}")
        return self.value * BOLTZMANN_OVER_Q * (temp + 273.15)

    def misses(self, corner, value, temp=None):
        if self.corners is not None and corner not in self.corners:
            return False
        bound = self.bound(temp)
        return value < bound if self.sense == "min" else value > bound


LIMITS = (
    Limit("pair_in", "min", 0.12, ">= 0.12"),
    Limit("pair_fb", "min", 0.12, ">= 0.12"),
    Limit("cascode_in", "min", 0.1, ">= 0.1"),
    Limit("cascode_fb", "min", 0.1, ">= 0.1"),
    # weak-inversion saturation of the mirror, 0.137 V at 125 C
    Limit("ia", "min", 4, ">= 4 kT/q", thermal=True),
    Limit("ib", "min", 4, ">= 4 kT/q", thermal=True),
    Limit("sink", "min", 0.15, ">= 0.15"),
    Limit("tail_header", "min", 0.2, ">= 0.2"),
    Limit("header", "max", 0.02, "<= 0.02 (ss_cold)", ("ss_cold",)),
    Limit("switch_ron", "max", 60.0, "<= 60"),
    Limit("mux_ron", "max", 2000.0, "<= 2000"),
)


class HeadroomError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


@dataclass
class Point:
    corner: str
    vin: float
    values: dict = None
    error: str = None
    seconds: float = 0.0
    temp: float = None


def load_corners(path=LIMITS_FILE, names=CORNER_NAMES):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                        entry.get("res", "typ"), entry.get("cap", "typ"), dict(entry.get("params", {})))
    missing = [name for name in names if name not in corners]
    if missing or not names:
        raise HeadroomError(f"{path}: corners {missing or names} not defined")
    return {name: corners[name] for name in names}


# MODELS
def section_lines(path, name):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", Path(path).read_text(), re.S | re.M)
    if not match:
        raise HeadroomError(f"{path} has no section {name}")
    lines = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section_lines(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {Path(path).parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def model_lines(corner, library=None):
    """The kit's process section written out, with the passive corner swapped in, as the sign-off tool does.
    The kit's ss and ff sections carry nominal resistors and capacitors only."""
    library = library or model_library()
    text = "\n".join(section_lines(library, corner.process))
    if corner.res != "typ" or corner.cap != "typ":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise HeadroomError(f"section {corner.process} of {library} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.split("\n")


# DECK
def point_name(corner, vin):
    return f"{corner}_vin{vin:.2f}"


def build_deck(corner, vin, folder=BUILD):
    name = point_name(corner.name, vin)
    params = {"vdd": corner.vdd, **corner.params, "vdd_ac": 0}
    lines = [f"BABT operating point, {corner.name}, channel 3 at {vin:g} V, trim code 16",
             *model_lines(corner),
             f".temp {corner.temp:g}",
             *[f".param {key}={value:g}" for key, value in params.items()],
             f".include {cell_netlist()}",
             f".include {os.path.relpath(STATIC_BENCH, folder)}",
             "",
             f"vch3 src3 0 {vin:g}",
             "cload pad 0 12p",
             "* drawn out of the pad for the output switch's R_on, zero for the first point",
             "ipull pad 0 dc 0",
             "",
             ".control",
             "set num_threads=1",
             "save " + " ".join(PROBES.values())]
    for step in STEPS:
        if step == "forced":
            lines.append(f"alter ipull dc={FORCED_CURRENT:g}")
        lines.append("op")
        lines += [f"let h_{key} = {probe}" for key, probe in PROBES.items()]
        lines.append("print " + " ".join(f"h_{key}" for key in PROBES) + f" > {name}.{step}.txt")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUN
def check_log(text):
    if "Transient op" in text:
        raise HeadroomError("no DC operating point, ngspice fell back to a transient op")
    bad = ngspice_errors(text.splitlines())
    if bad:
        raise HeadroomError("ngspice error: " + " | ".join(bad[:3]))


def parse_print(text, keys=tuple(PROBES)):
    """{key: value} from ngspice's `print h_a h_b ...` of one operating point."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*h_(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise HeadroomError(f"unexpected line in ngspice output: {line!r}")
        key, word = match[1], match[2]
        if key in found:
            raise HeadroomError(f"{key} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise HeadroomError(f"{key} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise HeadroomError(f"{key} = {word}")
        found[key] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise HeadroomError(f"ngspice printed no {', '.join(missing)}")
    return found


def read_point(folder, name, log_text):
    check_log(log_text)
    steps = {}
    for step in STEPS:
        path = Path(folder) / f"{name}.{step}.txt"
        if not path.is_file():
            raise HeadroomError(f"ngspice wrote no {path.name}")
        steps[step] = parse_print(path.read_text())
    return steps


def run_point(corner, vin, folder=BUILD):
    folder = Path(folder)
    name = point_name(corner.name, vin)
    point = Point(corner.name, vin, temp=corner.temp)
    deck = folder / f"{name}.sp"
    deck.write_text(build_deck(corner, vin, folder))
    for step in STEPS:
        (folder / f"{name}.{step}.txt").unlink(missing_ok=True)

    start = time.monotonic()
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        point.error = f"ngspice ran past {TIMEOUT} s"
        return point
    point.seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    try:
        if result.returncode != 0:
            raise HeadroomError(f"ngspice returned {result.returncode}")
        steps = read_point(folder, name, log)
        point.values = derive(steps["zero"], steps["forced"], vin, FORCED_CURRENT)
    except HeadroomError as error:
        point.error = str(error)
    return point


# DERIVATION
def on_resistance(first, second):
    """R from two (current, voltage drop) points of one switch."""
    (current_a, drop_a), (current_b, drop_b) = first, second
    numbers = (current_a, drop_a, current_b, drop_b)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
        raise HeadroomError(f"on-resistance points are not finite numbers: {first}, {second}")
    if current_a == current_b:
        raise HeadroomError("on-resistance needs two different currents")
    resistance = (drop_b - drop_a) / (current_b - current_a)
    if resistance <= 0:
        raise HeadroomError(f"on-resistance came out {resistance:g} ohm")
    return resistance


def parallel_resistance(*conductances):
    """R of devices in parallel from their gds at zero drain-source voltage."""
    if not conductances or not all(math.isfinite(g) for g in conductances):
        raise HeadroomError(f"conductances are not finite numbers: {conductances}")
    if any(g < 0 for g in conductances) or sum(conductances) <= 0:
        raise HeadroomError(f"conductances {conductances} give no resistance")
    return 1.0 / sum(conductances)


def derive(zero, forced, vin, current):
    values = {
        "pair_in": zero["cs"] - zero["dinp"],
        "pair_fb": zero["cs"] - zero["dfb"],
        "cascode_in": zero["dinp"] - zero["ib"],
        "cascode_fb": zero["dfb"] - zero["ia"],
        "ia": zero["ia"],
        "ib": zero["ib"],
        "g": zero["g"],
        "g5": zero["g5"],
        "sink": zero["y"],
        "tail": zero["vdd1"] - zero["cs"],
        "header": zero["vdd"] - zero["vdd1"],
        "tail_header": zero["vdd"] - zero["cs"],
        "switch_ron": on_resistance((0.0, zero["out"] - zero["pcore"]), (current, forced["out"] - forced["pcore"])),
        "switch_ron_gds": parallel_resistance(zero["switch_gds"]),
        "mux_ron": parallel_resistance(zero["mux_gds"]),
        "bank_ron": parallel_resistance(zero["bank_gds"]),
        "offset": abs(zero["pad"] - vin),
    }
    return values


# DOCUMENT
def cell(point, key, heading, unit, scale, digits):
    if point.values is None:
        return "failed"
    value = point.values[key]
    text = f"{value * scale:.{digits}f}"
    for limit in LIMITS:
        if limit.key == key and limit.misses(point.corner, value, point.temp):
            text += " miss"
    return text


def rst_table(header, rows):
    widths = [max(len(row[i]) for row in [header, *rows]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def table(points, columns):
    limit_text = {limit.key: limit.text for limit in LIMITS}
    header = ["corner", "Vin (V)", *[f"{heading} ({unit})" for _, heading, unit, _, _ in columns]]
    rows = [["limit", "", *[limit_text.get(key, "") for key, *_ in columns]]]
    for point in points:
        rows.append([point.corner, f"{point.vin:.2f}", *[cell(point, *column) for column in columns]])
    return rst_table(header, rows)


def miss_lines(points):
    headings = {key: rest for key, *rest in COLUMNS}
    lines = []
    for point in points:
        if point.values is None:
            continue
        for limit in LIMITS:
            value = point.values[limit.key]
            if limit.misses(point.corner, value, point.temp):
                heading, unit, scale, digits = headings[limit.key]
                bound = f"{limit.text}, {limit.bound(point.temp) * scale:.{digits}f}" if limit.thermal else limit.text
                lines.append(f"- {point.corner} at {point.vin:g} V: {heading} is {value * scale:.{digits}f} {unit} "
                             f"(limit {bound} {unit})")
    return lines


def render(points, corners, origin=ORIGIN, folder=BUILD):
    lines = ["Operating-point headroom",
             "========================",
             "",
             f"Generated by {origin} from ngspice operating points of the "
             "schematic netlists in ``analog/`` in the testbench ``benches/babt_static.spice`` "
             f"(decks in ``{os.path.relpath(Path(folder).resolve(), ROOT)}/``).",
             "",
             "The testbench holds channel 3 selected and the bus active at trim code 16. The source of channel 3 is held at "
             "the input voltage behind its 10 kohm, and the pad is loaded by the ESD pad and 12 pF. "
             "Every corner is simulated at Vin 0.3 V and 0.75 V, the bottom and top of the input range. "
             "Voltages are taken from the buffer's internal nodes.",
             "",
             "Corners:",
             ""]
    for corner in corners.values():
        passive = "" if corner.res == "typ" else f", res {corner.res}, cap {corner.cap}"
        supplies = ", ".join(f"{key} {value:g} V" for key, value in corner.params.items())
        lines.append(f"- {corner.name}: {corner.process}, {corner.temp:g} C, VDD {corner.vdd:g} V, {supplies}{passive}")
    lines += ["",
              "Headroom",
              "--------",
              "",
              "The pair's VDS is taken from cs to each drain (dinp on the input side, dfb on the feedback side). "
              "Each cascode's VSD runs from its source to the mirror node below it (dinp to ib, dfb to ia). "
              "The replica sink's VDS is V(y), and the first stage's tail and header are taken from vdd1 to cs "
              "and from vdd to vdd1.",
              "",
              *table(points, VOLTAGE_TABLE),
              "",
              "Switches and offset",
              "-------------------",
              "",
              f"The output switch's R_on is taken from two operating points, with 0 and {FORCED_CURRENT * 1e6:g} uA "
              "drawn out of the pad, as the change of V(out) - V(pad side of the switch) over the change of current. "
              "The column 1/gds is the same switch from its gds at zero current, as a cross-check. "
              "Note that gds leaves out the resistance between a device's terminals and its internal nodes "
              "(the device's own vds reads below the terminal drop), so 1/gds reads low. "
              "Channel 3's switch and bank A's switch carry no DC current, so their R_on can only be had as 1/gds, "
              "and they read low in the same way. "
              "The offset is abs(V(pad) - Vin) at zero pad current.",
              "",
              *table(points, SWITCH_TABLE),
              ""]
    lines += ["Each limit is the buffer's design target for that node. It is applied at both input voltages, "
              "although it binds only at the end of the range where the node is hardest pressed. "
              "The mirror drains are held to 4 kT/q at the corner's own temperature, the edge of weak-inversion saturation. "
              "A cell that misses its limit is marked miss.", ""]
    misses = miss_lines(points)
    if misses:
        lines += ["Misses", "------", "", *misses, ""]
    failed = [point for point in points if point.values is None]
    if failed:
        lines += ["Points without a result:", ""]
        lines += [f"- {point.corner} at {point.vin:g} V: {point.error}" for point in failed]
        lines.append("")
    return "\n".join(lines)


def build(folder=BUILD, doc=DOC, jobs=MAX_JOBS, corners=None, origin=ORIGIN):
    """Points of the corners {name: Corner} (by default the sign-off corners) and the table written to doc."""
    corners = corners or load_corners()
    model_library()
    cell_netlist()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_point, corner, vin, folder) for corner in corners.values() for vin in INPUTS]
        points = [future.result() for future in futures]
    elapsed = time.monotonic() - start
    doc = Path(doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(render(points, corners, origin, folder))
    return points, elapsed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m babt.headroom")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--limits", type=Path, default=LIMITS_FILE, help="TOML file whose [[corner]] entries are read")
    parser.add_argument("--corners", default=",".join(CORNER_NAMES), help="names, with commas between them")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    origin = ORIGIN if not argv else f"``python3 -m babt.headroom {' '.join(argv)}``"
    try:
        corners = load_corners(args.limits, [name for name in args.corners.split(",") if name])
        points, elapsed = build(args.build, args.doc, args.jobs, corners, origin)
    except (HeadroomError, KitError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for point in points:
        state = point.error or "ok"
        print(f"{point.corner:8s} {point.vin:.2f} V  {point.seconds:5.1f} s  {state}")
    print(f"{len(miss_lines(points))} cells miss their limit; {elapsed:.1f} s; wrote {args.doc}")
    failed = [point for point in points if point.values is None]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
