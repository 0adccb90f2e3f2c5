import argparse
import csv
import math
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from babt import headroom
from babt.headroom import Corner
from babt.kit import KitError

# SETUP
ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
SIGNOFF_CONFIG = "signoff/babt.toml"
LIMITS_FILE = ROOT / "signoff" / "babt.limits.toml"
JOBS = 2  # crossings at once, one core each
ORIGIN = "``make crossings`` (``python3 -m babt.crossings``)"

CROSSINGS = (
    Corner("ff_lowvdd", "ff", 125.0, 1.62, "low", "low", {"vccd": 1.62, "vddio": 3.0}),
    Corner("ff_hot_highpass", "ff", 125.0, 1.98, "high", "high", {"vccd": 1.62, "vddio": 3.6}),
    Corner("ss_cold_lowpass", "ss", -40.0, 1.62, "low", "low", {"vccd": 1.62, "vddio": 3.0}),
    Corner("fs_hot_lowpass", "fs", 125.0, 1.62, "low", "low", {"vccd": 1.62, "vddio": 3.0}),
    # slow nfet at its coldest, where an nfet_01v8_lvt switch conducts least
    Corner("fs_cold", "fs", -40.0, 1.62, "high", "high", {"vccd": 1.62, "vddio": 3.0}),
)
LOOP_INPUTS = (0.3, 0.75)  # V on channel 3
LOOP_LOAD_PF = 15  # the heaviest load of the phase-margin row

# RUNS AND COLUMNS
# run: benches and --at settings of one signoff sim at one crossing
RUNS = {"static": (("dcsweep", "function", "leakage"), ())}
RUNS |= {f"loop_{vin:.2f}": (("loop",), (f"vin={vin:g}", f"cload={LOOP_LOAD_PF}p")) for vin in LOOP_INPUTS}

# heading, row, run, digits
COLUMNS = (("gain error (%)", "gain_error", "static", 3),
           ("function (checks of 10)", "function", "static", 0),
           ("bank B reads (of 8)", "function_bank_b", "static", 0),
           ("leakage (uV)", "leakage", "static", 2),
           *((f"PM at {vin:g} V (deg)", "phase_margin", f"loop_{vin:.2f}", 1) for vin in LOOP_INPUTS))

NETLISTS = ("schematic", "layout", "configured")
ROW_LINE = re.compile(r"row (\w[\w.+-]*), (not measured|measured|met|missed)( on the schematic)?: (.*)")


class CrossingError(RuntimeError):
    pass


@dataclass
class Figure:
    value: float = None
    status: str = None  # signoff's word for the row, met or missed
    error: str = None

    def text(self, digits):
        if self.error is not None:
            return "failed"
        return f"{self.value:.{digits}f} {self.status}"


# CONFIGURATION
def config_text(crossings=CROSSINGS, include=SIGNOFF_CONFIG):
    """A signoff configuration that adds the crossings to the sign-off configuration's corners and benches."""
    lines = [f'include = "{include}"', ""]
    for corner in crossings:
        params = ", ".join(f"{key} = {float(value)!r}" for key, value in corner.params.items())
        lines += ["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"', f"vdd = {float(corner.vdd)!r}",
                  f"temp = {float(corner.temp)!r}", f'res = "{corner.res}"', f'cap = "{corner.cap}"', f"params = {{{params}}}", ""]
    return "\n".join(lines)


def extracted_cells(path=ROOT / SIGNOFF_CONFIG):
    """The cells that the sign-off configuration simulates from their layout."""
    with open(path, "rb") as handle:
        return [cell["name"] for cell in tomllib.load(handle).get("cell", []) if "layout" in cell]


def spec_limits(*paths):
    """{row: limit text} of the rows that the table shows, from the locked limits and the project's own rows."""
    paths = paths or (LIMITS_FILE, ROOT / SIGNOFF_CONFIG)
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows |= {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    limits = {}
    for _, name, _, _ in COLUMNS:
        if name not in rows:
            raise CrossingError(f"{', '.join(str(path) for path in paths)} hold no row {name}")
        row = rows[name]
        limits[name] = " and ".join(f"{sign} {row[key]:g}" for key, sign in (("min", ">="), ("max", "<=")) if key in row)
    return limits


# SIGNOFF OUTPUT
def row_statuses(text):
    """{row: (status, detail)} from the `row NAME, STATUS: ...` lines that signoff sim prints."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.fullmatch(line.strip())
        if not match:
            raise CrossingError(f"unexpected row line from signoff: {line!r}")
        if match[1] in found:
            raise CrossingError(f"row {match[1]} printed twice")
        found[match[1]] = (match[2], match[4])
    return found


def row_values(path):
    """{row: value} from the values.csv that signoff sim leaves, one value a row."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"signoff wrote no {path}")
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingError(f"{path} does not begin with the columns row, where, value, unit, netlist")
    values = {}
    for line in table[1:]:
        if len(line) != 5:
            raise CrossingError(f"{path}: line {line!r} does not have five columns")
        name, where, word, _, netlist = line
        if name in values:
            raise CrossingError(f"{path}: row {name} has more than one value (the second at {where})")
        if netlist not in NETLISTS:
            raise CrossingError(f"{path}: row {name} at {where} names the netlist {netlist!r}")
        try:
            value = float(word)
        except ValueError:
            raise CrossingError(f"{path}: row {name} at {where} has the value {word!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path}: row {name} at {where} is {word}")
        values[name] = value
    return values


def figures(statuses, values, rows):
    """{row: Figure} for the rows wanted from one run."""
    found = {}
    for name in rows:
        if name not in statuses:
            found[name] = Figure(error=f"signoff printed no row {name}")
        elif statuses[name][0] not in ("met", "missed"):
            found[name] = Figure(error=f"{statuses[name][0]}: {statuses[name][1]}")
        elif name not in values:
            found[name] = Figure(error=f"values.csv holds no {name}")
        else:
            found[name] = Figure(values[name], statuses[name][0])
    return found


# RUN
def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def sim_command(config, corner, run, schematic=False):
    benches, settings = RUNS[run]
    return ["signoff", "sim", str(shown(config)), *benches, "--corner", corner,
            *[word for setting in settings for word in ("--at", setting)], *["--schematic"] * schematic,
            "-j", "1", "--out", str(shown(Path(config).parent / corner / run))]


def run_signoff(command, out, rows):
    """{row: Figure} of one signoff sim, every row failed if the run could not be read."""
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    try:
        # exit 1 stands for a missed row as well as a failed run, so each row is read
        if done.returncode not in (0, 1):
            raise CrossingError(f"signoff sim returned {done.returncode}: {(done.stderr or done.stdout).strip()[-300:]}")
        return figures(row_statuses(done.stdout), row_values(out / "spec" / "values.csv"), rows)
    except CrossingError as error:
        return {name: Figure(error=str(error)) for name in rows}


def run_crossing(config, corner, schematic=False):
    """({column heading: Figure}, commands) of one crossing."""
    results, commands = {}, []
    for run in RUNS:
        columns = [(heading, name) for heading, name, column_run, _ in COLUMNS if column_run == run]
        command = sim_command(config, corner, run, schematic)
        commands.append(command)
        found = run_signoff(command, Path(config).parent / corner / run, [name for _, name in columns])
        results |= {heading: found[name] for heading, name in columns}
        print(f"{corner:16s} {run:10s} " + ", ".join(f"{name} {figure.text(3)}" for name, figure in found.items()))
    return results, commands


def run_crossings(folder=BUILD, crossings=CROSSINGS, schematic=False, origin=ORIGIN):
    """(headroom points, {crossing: {column heading: Figure}}, commands)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(config_text(crossings))
    corners = {corner.name: corner for corner in crossings}

    # HEADROOM
    points, seconds = headroom.build(folder / "headroom", folder / "headroom.rst", JOBS, corners, origin)
    print(f"headroom: {len(points)} points, {len(headroom.miss_lines(points))} cells miss, {seconds:.0f} s")

    # BENCHES
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {corner: pool.submit(run_crossing, config, corner, schematic) for corner in corners}
        done = {corner: future.result() for corner, future in futures.items()}
    results = {corner: found for corner, (found, _) in done.items()}
    commands = [command for _, corner_commands in done.values() for command in corner_commands]
    return points, results, commands


# DOCUMENT
def headroom_misses(points, corner):
    mine = [point for point in points if point.corner == corner]
    if not mine or any(point.values is None for point in mine):
        return "failed"
    return str(len(headroom.miss_lines(mine)))


def render(crossings, points, results, commands, limits, minutes, extracted, folder=BUILD, origin=ORIGIN):
    netlists = f"{' and '.join(extracted)} from its extracted layout and every other cell" if extracted else "every cell"
    lines = ["Crossings of the operating ranges",
             "=================================",
             "",
             f"This file is generated by {origin} and is rewritten on every run.",
             "",
             "Each sign-off corner ties its process corner to one supply, one temperature and one passive corner. "
             "The crossings below are other pairings that the specification's ranges allow, and the specification "
             "asks for the shortest bench of each block to be run once at them, outside CI, before the corners "
             "count as closed.",
             "",
             *headroom.rst_table(["crossing", "process", "temp (C)", "VDD (V)", "res and cap", "vccd (V)", "vddio (V)"],
                                 [[corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:g}", corner.res,
                                   f"{corner.params['vccd']:g}", f"{corner.params['vddio']:g}"] for corner in crossings]),
             "",
             "Results",
             "-------",
             "",
             "The benches are those of the sign-off configuration: the DC sweep for gain error, the whole circuit "
             "under the sequencer for function on bank A and the reads on bank B, the operating points of the leakage "
             f"bench, and the loop gain into {LOOP_LOAD_PF} pF for phase margin at each input. "
             f"They simulate {netlists} from its schematic. "
             "Every figure carries the verdict that ``signoff sim`` gave its row. "
             "A figure whose run gave no result is written as failed. "
             "The last column counts the cells of the operating-point headroom table, at both inputs, that miss "
             "their design target. That table is taken on the schematic netlists, and the same command writes it to "
             f"``{shown(Path(folder) / 'headroom.rst')}``.",
             ""]
    header = ["crossing", *[heading for heading, *_ in COLUMNS], "headroom misses"]
    rows = [["limit", *[limits[name] for _, name, _, _ in COLUMNS], "0"]]
    for corner in crossings:
        rows.append([corner.name, *[results[corner.name][heading].text(digits) for heading, _, _, digits in COLUMNS],
                     headroom_misses(points, corner.name)])
    lines += [*headroom.rst_table(header, rows), ""]

    rows_of = {heading: name for heading, name, _, _ in COLUMNS}
    misses = [f"- {corner}: {heading} is {figure.value:.3g} (limit {limits[rows_of[heading]]})"
              for corner, found in results.items() for heading, figure in found.items() if figure.status == "missed"]
    misses += headroom.miss_lines(points)
    if misses:
        lines += ["Misses", "------", "", *misses, ""]
    failed = [f"- {corner} {heading}: {figure.error}" for corner, found in results.items()
              for heading, figure in found.items() if figure.error is not None]
    failed += [f"- {point.corner} headroom at {point.vin:g} V: {point.error}" for point in points if point.values is None]
    if failed:
        lines += ["Runs without a result", "---------------------", "", *failed, ""]

    lines += ["Commands",
              "--------",
              "",
              f"The run took {minutes:.1f} minutes. It wrote the configuration ``{shown(Path(folder) / 'crossings.toml')}``, "
              "which adds the crossings to the corners and benches of the sign-off configuration, "
              f"and ran these commands from the project's root, {JOBS} crossings at a time:",
              "",
              ".. code-block:: sh",
              "",
              *[f"   {shlex.join(command)}" for command in commands],
              ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m babt.crossings")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--schematic", action="store_true", help="every cell from its schematic, even where it has a layout")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    origin = ORIGIN if not argv else f"``python3 -m babt.crossings {' '.join(argv)}``"
    start = time.monotonic()
    try:
        limits, extracted = spec_limits(), [] if args.schematic else extracted_cells()
        points, results, commands = run_crossings(args.build, schematic=args.schematic, origin=origin)
    except (CrossingError, headroom.HeadroomError, KitError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    minutes = (time.monotonic() - start) / 60
    args.doc.write_text(render(CROSSINGS, points, results, commands, limits, minutes, extracted, args.build, origin))
    failed = [figure for found in results.values() for figure in found.values() if figure.error is not None]
    failed += [point for point in points if point.values is None]
    print(f"{len(failed)} figures without a result; wrote {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
