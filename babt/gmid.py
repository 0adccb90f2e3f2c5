import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from babt.kit import KitError, kit_file, model_library

# SETUP
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "babt.limits.toml"
BUILD = ROOT / "build" / "gmid"

CORNER_NAMES = ("tt", "ss_cold", "ff_hot", "fs_hot")
WIDTH = 5.0  # um, nf=1
DIFFUSION = 0.29  # um, source and drain extension for ad/as/pd/ps
VDS_LOW = 0.2
VGS_STEP = 0.005
MAX_JOBS = 4

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": (0.5, 1.0, 2.0, 4.0)},
    "pfet_01v8": {"polarity": -1, "lengths": (0.5, 1.0, 2.0, 4.0, 8.0)},
    "nfet_01v8_lvt": {"polarity": 1, "lengths": (0.5, 1.0, 2.0)},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": (0.5, 1.0, 2.0)},
}

# Magnitudes only: VGS and VDS are VSG and VSD for a pfet, id is |id|, vth is |vth|.
COLUMNS = ("vgs", "vds", "id_per_w", "gm", "gds", "gm_id", "vth", "ft", "cgg")
UNITS = ("V", "V", "uA/um", "S", "S", "1/V", "V", "Hz", "F")
OP_PARAMS = ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    vdd: float


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = Corner(entry["name"], entry["process"],
                                        float(entry["temp"]), float(entry["vdd"]))
    missing = [name for name in CORNER_NAMES if name not in corners]
    if missing:
        raise TableError(f"{path}: corners {missing} not defined")
    return {name: corners[name] for name in CORNER_NAMES}


def length_tag(length):
    return f"{length:g}"


def table_path(corner, device, length, root=BUILD):
    return Path(root) / corner / f"{device}_L{length_tag(length)}.csv"


# DECK
def instance_name(device, index):
    return f"m.xm{index}.msky130_fd_pr__{device}"


def build_deck(device, corner):
    polarity = DEVICES[device]["polarity"]
    lengths = DEVICES[device]["lengths"]
    vds_values = (VDS_LOW, corner.vdd / 2)
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)

    lines = [f"gm/ID sweep {device} {corner.name}",
             f".lib {model_library()} {corner.section}",
             f".temp {corner.temp:g}",
             "vg g 0 0"]
    points = []
    index = 0
    for length in lengths:
        for vds in vds_values:
            lines.append(f"vd{index} d{index} 0 {polarity * vds:.6g}")
            lines.append(f"xm{index} d{index} g 0 0 sky130_fd_pr__{device} "
                         f"l={length:g} w={WIDTH:g} nf=1 ad={area:.4g} as={area:.4g} "
                         f"pd={perimeter:.4g} ps={perimeter:.4g}")
            points.append((index, length, vds))
            index += 1

    vectors = [f"@{instance_name(device, i)}[{p}]" for i, _, _ in points for p in OP_PARAMS]
    stop = polarity * corner.vdd
    step = polarity * VGS_STEP
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              "save " + " ".join(vectors),
              f"dc vg 0 {stop:.6g} {step:.6g}",
              "wrdata {out} " + " ".join(vectors),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", points


def run_sweep(device, corner, root=BUILD):
    work = Path(root) / "scratch" / corner.name
    work.mkdir(parents=True, exist_ok=True)
    deck, points = build_deck(device, corner)
    data_file = work / f"{device}.dat"
    deck = deck.replace("{out}", str(data_file))
    deck_file = work / f"{device}.sp"
    deck_file.write_text(deck)
    if data_file.exists():
        data_file.unlink()

    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck_file)], capture_output=True,
                            text=True, cwd=work)
    (work / f"{device}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data_file.exists():
        raise TableError(f"ngspice failed for {device} at {corner.name}, see {work}/{device}.log")

    raw = np.loadtxt(data_file, skiprows=1, ndmin=2)
    expected = 1 + len(points) * len(OP_PARAMS)
    if raw.shape[1] != expected:
        raise TableError(f"{data_file}: {raw.shape[1]} columns, expected {expected}")

    vgs = np.abs(raw[:, 0])
    written = []
    for length in DEVICES[device]["lengths"]:
        blocks = []
        for index, point_length, vds in points:
            if point_length != length:
                continue
            first = 1 + index * len(OP_PARAMS)
            op = dict(zip(OP_PARAMS, raw[:, first:first + len(OP_PARAMS)].T))
            blocks.append(derive_rows(vgs, vds, op))
        path = table_path(corner.name, device, length, root)
        write_table(path, np.vstack(blocks), device, corner, length)
        written.append(path)
    return written, time.monotonic() - start


def derive_rows(vgs, vds, op):
    current = np.abs(op["id"])
    gm = np.abs(op["gm"])
    gds = np.abs(op["gds"])
    # The model's cgg excludes the overlap terms, so they are added back for ft.
    cgg = np.abs(op["cgg"]) + np.abs(op["cgso"]) + np.abs(op["cgdo"]) + np.abs(op["cgbo"])
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, 0.0)
        ft = np.where(cgg > 0, gm / (2 * math.pi * cgg), 0.0)
    return np.column_stack([vgs, np.full_like(vgs, vds), current / WIDTH * 1e6,
                            gm, gds, gm_id, np.abs(op["vth"]), ft, cgg])


# TABLE FILES
def write_table(path, rows, device, corner, length):
    path.parent.mkdir(parents=True, exist_ok=True)
    meta = (f"# device=sky130_fd_pr__{device} corner={corner.name} section={corner.section} "
            f"temp={corner.temp:g} vdd={corner.vdd:g} l={length:g} w={WIDTH:g} nf=1 vsb=0 "
            f"vth=model_op cgg=intrinsic_plus_overlap magnitudes=yes")
    header = ",".join(f"{name}[{unit}]" for name, unit in zip(COLUMNS, UNITS))
    body = "\n".join(",".join(f"{value:.6e}" for value in row) for row in rows)
    path.write_text(meta + "\n" + header + "\n" + body + "\n")


@dataclass
class Table:
    path: Path
    meta: dict
    data: dict

    @property
    def length(self):
        return float(self.meta["l"])

    @property
    def width(self):
        return float(self.meta["w"])

    @property
    def temp(self):
        return float(self.meta["temp"])

    def vds_values(self):
        return np.unique(self.data["vds"])

    def curve(self, vds):
        values = self.vds_values()
        nearest = values[np.argmin(np.abs(values - vds))]
        if abs(nearest - vds) > 1e-3:
            raise TableError(f"{self.path}: no sweep at |VDS| {vds:g} V "
                             f"(table holds {', '.join(f'{v:g}' for v in values)})")
        mask = np.isclose(self.data["vds"], nearest)
        order = np.argsort(self.data["vgs"][mask])
        return {name: column[mask][order] for name, column in self.data.items()}


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table missing, run 'python3 -m babt.gmid build'")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("#"):
        raise TableError(f"{path}: not a gm/ID table")
    meta = dict(item.split("=", 1) for item in lines[0][1:].split() if "=" in item)
    for key in ("l", "w", "temp"):
        if key not in meta:
            raise TableError(f"{path}: header lacks {key}")
    names = [field.split("[")[0] for field in lines[1].split(",")]
    if tuple(names) != COLUMNS:
        raise TableError(f"{path}: columns {names}, expected {list(COLUMNS)}")
    try:
        rows = np.array([[float(value) for value in line.split(",")]
                         for line in lines[2:] if line.strip()])
    except ValueError as error:
        raise TableError(f"{path}: bad number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(COLUMNS) or len(rows) < 3:
        raise TableError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise TableError(f"{path}: non-finite values")
    return Table(path, meta, {name: rows[:, i] for i, name in enumerate(COLUMNS)})


# LOOKUP
def at_vgs(curve, vgs):
    return {name: float(np.interp(vgs, curve["vgs"], column)) for name, column in curve.items()}


def gm_id_crossings(curve, target):
    """VGS values above the gm/ID peak where gm/ID falls through target, lowest first.

    The pfet_01v8 model has a hump in moderate inversion, so gm/ID is not monotonic there
    and a target can be met more than once.
    """
    vgs, gm_id = curve["vgs"], curve["gm_id"]
    peak = int(np.argmax(gm_id))
    crossings = []
    for i in range(peak, len(vgs) - 1):
        high, low = gm_id[i], gm_id[i + 1]
        if high >= target > low:
            crossings.append(vgs[i] + (high - target) / (high - low) * (vgs[i + 1] - vgs[i]))
    return crossings


def point_at_gm_id(curve, target):
    crossings = gm_id_crossings(curve, target)
    if not crossings:
        raise TableError(f"gm/ID {target:g} outside the table range "
                         f"{curve['gm_id'].min():.4g} to {curve['gm_id'].max():.4g}")
    point = at_vgs(curve, crossings[0])
    point["gm_id"] = float(target)
    point["crossings"] = len(crossings)
    return point


def point_at_id_per_w(curve, target):
    current = curve["id_per_w"]
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise TableError("id/W is not rising with VGS in this table")
    if not current[0] <= target <= current[-1]:
        raise TableError(f"id/W {target:g} uA/um outside the table range "
                         f"{current[0]:.4g} to {current[-1]:.4g}")
    vgs = float(np.interp(math.log(target), np.log(current), curve["vgs"]))
    point = at_vgs(curve, vgs)
    point["id_per_w"] = float(target)
    point["crossings"] = 1
    return point


def specific_current(curve, table):
    """Id/(W/L) per square where gm/ID first falls to half its plateau, divided by 2.

    With the EKV interpolation gm*n*UT/Id = (sqrt(1+4 IC)-1)/(2 IC), which is 1/2 at IC = 2.
    The plateau is the largest gm/ID of the sweep, so n = 1/(UT*plateau).
    """
    plateau = float(curve["gm_id"].max())
    half = point_at_gm_id(curve, plateau / 2)
    return half["id_per_w"] * 1e-6 * table.length / 2, plateau


def lookup(table, vds, gm_id=None, id_per_w=None):
    if (gm_id is None) == (id_per_w is None):
        raise TableError("give exactly one of gm_id and id_per_w")
    curve = table.curve(vds)
    if gm_id is not None:
        point = point_at_gm_id(curve, gm_id)
    else:
        point = point_at_id_per_w(curve, id_per_w)
    ispec, plateau = specific_current(curve, table)
    thermal = BOLTZMANN_OVER_Q * (table.temp + 273.15)
    point["vov"] = point["vgs"] - point["vth"]
    point["gm_gds"] = point["gm"] / point["gds"] if point["gds"] > 0 else math.inf
    point["ic"] = point["id_per_w"] * 1e-6 * table.length / ispec
    point["ispec"] = ispec
    point["n"] = 1 / (thermal * plateau)
    return point


# MISMATCH
def continuous_models(name):
    return kit_file("libs.tech", "combined", "continuous", name)


def subckt_block(device, text):
    match = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise TableError(f"the kit's FET models hold no subcircuit sky130_fd_pr__{device}")
    return match.group(0)


def geometry_factor(expression, width, length):
    if not re.fullmatch(r"[0-9.eE+\-*/() lw]*", expression):
        raise TableError(f"cannot evaluate geometry factor '{expression}'")
    return float(eval(expression, {"__builtins__": {}}, {"l": length, "w": width}))


def mismatch_coefficient(device, width, length):
    """Returns (A_vt in V*um, factor) so that sigma = A_vt*factor/sqrt(W*L*mult)."""
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    models_global = continuous_models("models_global.spice")
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+\-]+)", models_global.read_text())
    if not match:
        raise TableError(f"{models_global}: {name} not found")
    coefficient = float(match.group(1))

    block = subckt_block(device, continuous_models("models_fet.spice").read_text())
    delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}", block, re.MULTILINE)
    if not delvto:
        raise TableError(f"sky130_fd_pr__{device}: no delvto line")
    expression = delvto.group(1).replace(" ", "")
    if f"{name}*" in expression:
        return coefficient, 1.0

    # nfet_01v8 carries the mismatch term inside swx_vth, which delvto then scales
    swx = re.search(r"swx_vth\s*=\s*\{(.*)\}", block)
    if not (swx and name in swx.group(1) and expression.startswith("swx_vth*(")):
        raise TableError(f"sky130_fd_pr__{device}: mismatch term not recognised in delvto")
    return coefficient, geometry_factor(leading_product(expression[len("swx_vth*"):]),
                                        width, length)


def leading_product(expression):
    """The run of parenthesised factors at the start, such as (a)*(b)*(c)."""
    depth = 0
    for position, char in enumerate(expression):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif depth == 0 and char != "*":
            return expression[:position].rstrip("*")
    if depth != 0:
        raise TableError(f"unbalanced delvto expression '{expression}'")
    return expression.rstrip("*")


def vth_sigma(device, width, length, mult=1):
    coefficient, factor = mismatch_coefficient(device, width, length)
    return coefficient * factor / math.sqrt(width * length * mult), coefficient, factor


# COMMANDS
def build(root=BUILD, jobs=MAX_JOBS):
    model_library()  # a missing kit stops the build before any sweep starts
    corners = load_corners()
    tasks = [(device, corner) for corner in corners.values() for device in DEVICES]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_sweep, device, corner, root): (device, corner.name)
                   for device, corner in tasks}
        failures = []
        for future, (device, corner_name) in futures.items():
            try:
                paths, seconds = future.result()
                print(f"{corner_name:8s} {device:14s} {len(paths)} tables  {seconds:5.1f} s")
            except TableError as error:
                failures.append(str(error))
    print(f"total {time.monotonic() - start:.1f} s")
    if failures:
        raise TableError("; ".join(failures))


def format_point(point):
    return (f"id/W {point['id_per_w']:.4g} uA/um  VGS {point['vgs']:.4f} V  "
            f"VGS-Vth {point['vov']*1e3:.1f} mV  ft {point['ft']/1e9:.3g} GHz  "
            f"gm/gds {point['gm_gds']:.1f}  IC {point['ic']:.3g}  gm/ID {point['gm_id']:.2f}")


def show(args):
    table = read_table(table_path(args.corner, args.device, args.length, args.root))
    vds = args.vds if args.vds is not None else VDS_LOW
    point = lookup(table, vds, gm_id=args.gmid, id_per_w=args.id_per_w)
    print(f"{args.device} L={args.length:g} um {args.corner} |VDS|={vds:g} V "
          f"(Vth {point['vth']:.4f} V, n {point['n']:.3f}, "
          f"Ispec {point['ispec']*1e9:.4g} nA per square)")
    print(format_point(point))
    if point["crossings"] > 1:
        print(f"note: gm/ID {args.gmid:g} is met at {point['crossings']} VGS values "
              "(model hump), the lowest is shown")


def sigma(args):
    value, coefficient, factor = vth_sigma(args.device, args.w, args.l, args.mult)
    print(f"sky130_fd_pr__{args.device} W={args.w:g} um L={args.l:g} um mult={args.mult}: "
          f"sigma(dVth) = {value*1e3:.3f} mV")
    print(f"  sw_mm_vth0 = {coefficient*1e3:.4g} mV*um, geometry factor {factor:.4f}, "
          f"sigma = A*factor/sqrt(W*L*mult) with W, L in um")


SUMMARY_POINTS = (
    ("pfet_01v8_lvt", 0.5, (12, 15, 18)),
    ("nfet_01v8_lvt", 1.0, (20, 24)),
    ("pfet_01v8", 4.0, (10,)),
    ("nfet_01v8", 4.0, (10,)),
)


def summary(args):
    corners = CORNER_NAMES
    lines = [f"gm/ID operating points at |VDS| = {VDS_LOW:g} V, VSB = 0, W = {WIDTH:g} um "
             "(id/W in uA/um, |VGS| in V)",
             f"{'device':14s} {'L':>4s} {'gm/ID':>5s}" + "".join(f"  {c + ' id/W':>13s} {'VGS':>6s}"
                                                            for c in corners)]
    for device, length, targets in SUMMARY_POINTS:
        tables = {c: read_table(table_path(c, device, length, args.root)) for c in corners}
        for target in targets:
            cells = []
            for corner in corners:
                try:
                    point = lookup(tables[corner], VDS_LOW, gm_id=target)
                    cells.append(f"  {point['id_per_w']:13.4g} {point['vgs']:6.3f}")
                except TableError:
                    cells.append(f"  {'out of range':>20s}")
            lines.append(f"{device:14s} {length:4g} {target:5g}" + "".join(cells))

    lines += ["", f"Model threshold |Vth| in V at |VDS| = {VDS_LOW:g} V (BSIM4 op vth)",
              f"{'device':14s} {'L':>4s}" + "".join(f" {c:>8s}" for c in corners)]
    for device, spec in DEVICES.items():
        for length in spec["lengths"]:
            values = [read_table(table_path(c, device, length, args.root)).curve(VDS_LOW)["vth"][0]
                      for c in corners]
            lines.append(f"{device:14s} {length:4g}" + "".join(f" {v:8.4f}" for v in values))

    text = "\n".join(lines) + "\n"
    (Path(args.root) / "summary.txt").write_text(text)
    print(text, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m babt.gmid")
    parser.add_argument("--root", type=Path, default=BUILD)
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("build")
    commands.add_parser("summary")

    show_parser = commands.add_parser("show")
    show_parser.add_argument("device", choices=DEVICES)
    show_parser.add_argument("length", type=float)
    show_parser.add_argument("--corner", default="tt", choices=CORNER_NAMES)
    show_parser.add_argument("--vds", type=float)
    target = show_parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--gmid", type=float)
    target.add_argument("--id-per-w", type=float, help="uA/um")

    sigma_parser = commands.add_parser("sigma")
    sigma_parser.add_argument("device", choices=DEVICES)
    sigma_parser.add_argument("--w", type=float, required=True)
    sigma_parser.add_argument("--l", type=float, required=True)
    sigma_parser.add_argument("--mult", type=int, default=1)

    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.root)
        elif args.command == "show":
            show(args)
        elif args.command == "summary":
            summary(args)
        else:
            sigma(args)
    except (TableError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
