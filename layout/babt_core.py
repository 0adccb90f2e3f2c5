import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "analog/babt_buffer.spice", ROOT / "analog/babt_trimdac.spice"]
TARGET = ROOT / "build/layout/babt_core.gds"
GRID = 0.005

# LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC, POLYRES = (66, 20), (66, 44), (95, 20), (66, 13)
NSDM, PSDM, LVTN, RPM = (93, 44), (94, 20), (125, 44), (86, 20)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TEXT = (69, 5)  # labels on met2

# cut: size, space, the metals below and above it, and the larger of their enclosures
CUTS = {VIA2: (0.2, 0.2, MET2, MET3, 0.085), VIA3: (0.2, 0.2, MET3, MET4, 0.09)}

# MOS ROWS
SD = 0.29  # diffusion between two gates, one licon column
BUS, BUS_PITCH = 0.4, 0.7  # met2 buses above and below a row
WIRE = 0.4  # met3 risers and met4 straps
HEAD = 2.08  # res_high_po contact head


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# NETLISTS
@dataclass
class Device:
    name: str
    model: str
    nets: list
    size: dict


def read_devices():
    found = {}
    for path in NETLISTS:
        for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
            words = line.split()
            if not words or words[0][0] not in "xX":
                continue
            nets = [word for word in words[1:] if "=" not in word]
            if not nets[-1].startswith("sky130_fd_pr__"):
                sys.exit(f"{path.name}: {words[0]} is no kit device, and the core is drawn flat")
            size = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not all(re.fullmatch(r"[\d.]+(e-?\d+)?", value) for value in size.values()):
                sys.exit(f"{path.name}: {words[0]} has a size that is no plain number, {size}")
            size = {key: float(value) for key, value in size.items()}
            found[words[0].lower()] = Device(words[0].lower(), nets[-1].removeprefix("sky130_fd_pr__"), nets[:-1], size)
    return found


DEVICES = read_devices()
drawn = Counter()  # fingers or segments placed, by instance


# SHAPES AND NETS
cell = gdstk.Cell("babt_core")
wires = {MET2: [], MET3: [], MET4: []}  # (net, box) of the routing metals, for the vias where like nets cross


@dataclass
class Bus:
    net: str
    box: tuple

    @property
    def x(self):
        return (self.box[0] + self.box[2]) / 2

    @property
    def y(self):
        return (self.box[1] + self.box[3]) / 2


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def grid(layer, box, size, space, margin=0.0):
    x0, y0, x1, y1 = box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin
    columns, rows = int((x1 - x0 + space) / (size + space) + 1e-6), int((y1 - y0 + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} cut fits in {box}")
    left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) / 2
    bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * (size + space)), snap(bottom + j * (size + space))
            rect(layer, x, y, x + size, y + size)


def metal(layer, net, x0, y0, x1, y1):
    """A routing shape. Vias go wherever it crosses a shape of its own net on the layer above or below."""
    box = rect(layer, x0, y0, x1, y1)
    for cut, (size, space, lower, upper, margin) in CUTS.items():
        other = {lower: upper, upper: lower}.get(layer)
        for found, their in wires.get(other, []) if other else []:
            overlap = (max(box[0], their[0]), max(box[1], their[1]), min(box[2], their[2]), min(box[3], their[3]))
            if found == net and min(overlap[2] - overlap[0], overlap[3] - overlap[1]) >= size + 2 * margin - 1e-6:
                grid(cut, overlap, size, space, margin)
    wires[layer].append((net, box))
    return Bus(net, box)


@dataclass
class Lane:
    """A channel track, drawn last and only as far as its risers reach."""

    net: str
    y: float
    landings: list

    @property
    def box(self):
        return (-math.inf, self.y - WIRE / 2, math.inf, self.y + WIRE / 2)


LANES = []


def lanes(bottom, nets):
    found = {net: Lane(net, snap(bottom + 0.3 + n * 0.8), []) for n, net in enumerate(nets)}
    LANES.extend(found.values())
    return found, snap(bottom + len(nets) * 0.8 + 0.2)


def riser(net, x, *ends):
    for bus in ends:
        if bus.net != net or not bus.box[0] + WIRE / 2 <= x <= bus.box[2] - WIRE / 2:
            raise ValueError(f"the {net} riser at x {x} misses the {bus.net} bus at {bus.box}")
        if isinstance(bus, Lane):
            bus.landings.append(x)
    low, high = min(bus.box[1] for bus in ends), max(bus.box[3] for bus in ends)
    if high - low < 0.6:  # met3's least area
        low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
    return metal(MET3, net, x - WIRE / 2, low, x + WIRE / 2, high)


def track(layer, net, x0, x1, y, width=WIRE):
    return metal(layer, net, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def label(net, bus):
    cell.add(gdstk.Label(net, (snap(bus.x), snap(bus.y)), layer=TEXT[0], texttype=TEXT[1]))


def contacts(x, y0, y1):
    """Source or drain contacts"""
    for bottom in spread(y0 + 0.08, y1 - 0.08, 0.17, 0.17):
        rect(LICON, x - 0.085, bottom, x + 0.085, bottom + 0.17)
    rect(LI, x - 0.085, y0, x + 0.085, y1)
    for bottom in spread(y0 + 0.06, y1 - 0.06, 0.17, 0.19):
        rect(MCON, x - 0.085, bottom, x + 0.085, bottom + 0.17)


def spread(low, high, size, space):
    count = int((high - low + space) / (size + space) + 1e-6)
    start = low + (high - low - count * size - (count - 1) * space) / 2
    return [snap(start + n * (size + space)) for n in range(count)]


def via1(x, y):
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def taps(x0, x1, y, kind):
    """Tap strip under a bus"""
    rect(TAP, x0, y - 0.17, x1, y + 0.17)
    rect(NSDM if kind == "n" else PSDM, x0 - 0.125, y - 0.295, x1 + 0.125, y + 0.295)
    for left in spread(x0 + 0.12, x1 - 0.12, 0.17, 0.17):
        rect(LICON, left, y - 0.085, left + 0.17, y + 0.085)
    rect(LI, x0, y - 0.085, x1, y + 0.085)
    for left in spread(x0 + 0.06, x1 - 0.06, 0.17, 0.19):
        rect(MCON, left, y - 0.085, left + 0.17, y + 0.085)
    rect(MET1, x0, y - 0.16, x1, y + 0.16)
    for left in spread(x0 + 0.1, x1 - 0.1, 0.15, 0.17):
        rect(VIA1, left, y - 0.075, left + 0.15, y + 0.075)


# DEVICES
@dataclass
class Row:
    above: dict  # net: Bus, sources and drains, nearest first
    below: dict  # net: Bus, gates
    taps: list
    box: tuple  # lowest bus to the top of the well

    @property
    def top(self):
        return self.box[3]

    @property
    def right(self):
        return self.box[2]

    def buses(self, net):
        return [bus for bus in [*self.above.values(), *self.below.values(), *self.taps] if bus.net == net]

    def tie(self, net, at, *more):
        """A riser at x + at through the row's buses of that net"""
        return riser(net, self.box[0] + at, *self.buses(net), *more)


def chain(start, fingers):
    """Source and drain nets along a row, and the gates' nets. A finger given as None is a dummy on its neighbour's net."""
    nets, gates = [start], []
    for name in fingers:
        here = nets[-1]
        if name is None:
            gates.append(here)
            nets.append(here)
            continue
        drain, gate, source, _ = DEVICES[name].nets
        if here not in (drain, source):
            raise ValueError(f"a finger of {name} cannot follow {here}")
        nets.append(source if here == drain else drain)
        gates.append(gate)
        drawn[name] += 1
    return nets, gates


def mos(x, y, fingers, start, body, above=(), below=(), reach=0.2):
    """One diffusion, buses above and below"""
    named = [DEVICES[name] for name in dict.fromkeys(name for name in fingers if name)]
    kinds = {(one.model, one.size["l"], one.size["w"] / one.size.get("nf", 1)) for one in named}
    if len(kinds) != 1:
        raise ValueError(f"a row holds one kind and size of finger, not {kinds}")
    ((model, length, width),) = kinds
    width = snap(width)
    nets, gates = chain(start, fingers)
    above = list(dict.fromkeys([*above, *nets]))  # a name starting with "-" keeps a level free
    below = list(dict.fromkeys([*below, *(net for net, name in zip(gates, fingers) if name)]))
    bottom = snap(y - 0.8 - BUS - (len(below) - 1) * BUS_PITCH)
    pitch = snap(length + SD)
    right = snap(x + len(gates) * pitch + SD)
    pmos = model.startswith("p")

    rect(DIFF, x, y, right, y + width)
    rect(PSDM if pmos else NSDM, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    if model.endswith("lvt"):
        rect(LVTN, x - 0.18, y - 0.18, right + 0.18, y + width + 0.18)

    # gate contacts and stubs
    # A dummy's gate is tied in met1 to the diffusion on its outer side, so that it needs no bus.
    bottoms = [snap(y - 0.8 - BUS - n * BUS_PITCH) for n in range(len(below))]
    for n, net in enumerate(gates):
        left = snap(x + SD + n * pitch)
        middle = left + length / 2
        rect(POLY, left, y - 0.485, left + length, y + width + 0.13)
        if length < 0.27:
            rect(POLY, middle - 0.135, y - 0.485, middle + 0.135, y - 0.155)
        rect(LICON, middle - 0.085, y - 0.405, middle + 0.085, y - 0.235)
        pad = max(length / 2, 0.165)
        rect(LI, middle - pad, y - 0.405, middle + pad, y - 0.235)
        rect(MCON, middle - 0.085, y - 0.405, middle + 0.085, y - 0.235)
        if fingers[n] is None:
            outer = middle - pitch / 2 if n < len(gates) / 2 else middle + pitch / 2
            rect(MET1, min(outer, middle) - 0.13, y - 0.465, max(outer, middle) + 0.13, y - 0.175)
            rect(MET1, outer - 0.13, y - 0.465, outer + 0.13, y)
            continue
        bus = bottoms[below.index(net)]
        rect(MET1, middle - 0.13, bus + 0.04, middle + 0.13, y - 0.175)
        via1(middle, bus + BUS / 2)
    rect(NPC, x + SD + length / 2 - 0.185, y - 0.505, right - SD - length / 2 + 0.185, y - 0.135)

    # source and drain columns
    bottom_above = [snap(y + width + 0.4 + n * BUS_PITCH) for n in range(len(above) + 1)]
    for n, net in enumerate(nets):
        middle = snap(x + SD / 2 + n * pitch)
        contacts(middle, y, y + width)
        bus = bottom_above[above.index(net)]
        rect(MET1, middle - 0.13, y, middle + 0.13, bus + 0.36)
        via1(middle, bus + BUS / 2)

    # A row taller than the latch-up rule's 15 um from diffusion to tap gets a second strip below its gate buses.
    tap_ys = [bottom_above[-1] + BUS / 2]
    if tap_ys[0] - y > 13:
        bottom = snap(bottom - BUS_PITCH)
        tap_ys.append(bottom + BUS / 2)
    for tap_y in tap_ys:
        taps(x, right, tap_y, "n" if pmos else "p")
    bottom = min(bottom, tap_ys[-1] - 0.4)
    if pmos:
        rect(NWELL, x - 0.55, bottom, right + 0.55, tap_ys[0] + 0.55)
    ends = (x - reach, right + reach)
    row = Row({net: metal(MET2, net, ends[0], bottom_above[n], ends[1], bottom_above[n] + BUS) for n, net in enumerate(above) if net[0] != "-"},
              {net: metal(MET2, net, ends[0], bottoms[n], ends[1], bottoms[n] + BUS) for n, net in enumerate(below)},
              [metal(MET2, body, ends[0], tap_y - BUS / 2, ends[1], tap_y + BUS / 2) for tap_y in tap_ys], (x, bottom, right, tap_ys[0] + 0.55))
    return row


def width_of(fingers):
    one = DEVICES[next(name for name in fingers if name)]
    return snap(len(fingers) * snap(one.size["l"] + SD) + SD)


def common_centroid(first, second, dummies=True):
    """Fingers of two instances in pairs around their drains, mirrored about the middle with the two swapped.
    An odd count puts one finger of each at the ends, on its own drain. Returns the fingers and the net they start from."""
    count = round(DEVICES[first].size.get("nf", 1))
    if count != DEVICES[second].size.get("nf", 1):
        raise ValueError(f"{first} and {second} need one finger count for a common centroid")
    half = ([first, second, second, first] * count)[:count // 2]
    pairs = half + [second if name == first else first for name in reversed(half)]
    # A half such as ab is mirrored without the swap, because abab would set the two centroids a pair apart.
    if half.count(first) * 2 == len(half) and half != half[::-1]:
        pairs = half + half[::-1]
    fingers = [name for name in pairs for _ in range(2)]
    start = DEVICES[first].nets[2]
    if count % 2:
        fingers, start = [first, *fingers, second], DEVICES[first].nets[0]
    return ([None, *fingers, None] if dummies else fingers), start


def split(name, parts=1):
    count = round(DEVICES[name].size.get("nf", 1))
    return [[name] * (count // parts + (n < count % parts)) for n in range(parts)]


# RESISTORS AND CAPACITORS
def resistor(x, y, name, longest=30.0):
    """res_high_po in straight segments"""
    one = DEVICES[name]
    width, length = one.size["w"], one.size["l"]
    count = math.ceil(length / longest - 1e-9)
    bodies = [snap(length / count)] * (count - 1)
    bodies.append(snap(length - sum(bodies)))
    if abs(sum(bodies) - length) > 1e-6:
        raise ValueError(f"{name}: {length} um is off the {GRID} um grid")
    # Each head is 2.08 um of poly beyond the body, with its licon against the body, as in the kit's own cells.
    pitch, height = snap(width + 1.0), snap(max(bodies) + 2 * HEAD)
    ends = []
    for n, body in enumerate(bodies):
        left, right, middle = snap(x + n * pitch), snap(x + n * pitch + width), x + n * pitch + width / 2
        rect(POLY, left, y, right, y + body + 2 * HEAD)
        rect(POLYRES, left, y + HEAD, right, y + HEAD + body)
        for low, high in ((y, y + HEAD), (y + HEAD + body, y + body + 2 * HEAD)):
            inner = high if low == y else low
            rect(LICON, middle - 0.095, max(low + 0.08, inner - 2.0), middle + 0.095, min(high - 0.08, inner + 2.0))
            rect(LI, left, min(low, inner - 0.08), right, max(high, inner + 0.08))
        drawn[name] += 1
        # heads joined alternately at the top and the bottom
        if n + 1 < count:
            head = y + body + HEAD if n % 2 == 0 else y
            rect(LI, right - 0.1, head + 0.45, right + 1.1, head + 1.6)
        ends.append((left, right, body))
    outer = (x, y, x + (count - 1) * pitch + width, y + height)
    rect(NPC, outer[0] - 0.095, outer[1] - 0.095, outer[2] + 0.095, outer[3] + 0.095)
    rect(RPM, outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
    rect(PSDM, outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)

    # terminal pads
    pins = []
    last = y if count % 2 == 0 else y + HEAD + bodies[-1]
    for (left, right, _), head, net in ((ends[0], y, one.nets[0]), (ends[-1], last, one.nets[1])):
        middle = (left + right) / 2
        for bottom in spread(head + 0.1, head + HEAD - 0.1, 0.17, 0.19):
            for offset in (-0.18, 0.18) if width >= 0.9 else (0,):
                rect(MCON, middle + offset - 0.085, bottom, middle + offset + 0.085, bottom + 0.17)
        rect(MET1, left + 0.05, head + 0.03, right - 0.05, head + HEAD - 0.03)
        for bottom in spread(head + 0.25, head + HEAD - 0.25, 0.15, 0.17):
            via1(middle, bottom + 0.075)
        pins.append(metal(MET2, net, left - 0.1, head + 0.15, right + 0.1, head + HEAD - 0.15))
    return pins, outer


def mim(x, y, name):
    """cap_mim_m3_1 with its bottom plate on met3 and its top plate, the first node, on met4."""
    one = DEVICES[name]
    width, length = one.size["w"], one.size["l"]
    rect(CAPM, x, y, x + width, y + length)
    bottom = metal(MET3, one.nets[1], x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    top = rect(MET4, x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    grid(VIA3, (x, y, x + width, y + length), 0.2, 1.8, 0.3)
    wires[MET4].append((one.nets[0], top))
    drawn[name] += 1
    return Bus(one.nets[0], top), bottom


# PLACEMENT
BITS = 5
SAME, APART = 1.0, 2.6  # gaps between rows that share a well (or the substrate), and between wells of other nets
SPINES = ["ia", "ib", "cs", "rr", "out", "pd", "g", "g5", "vbp", "vdd", "vss"]  # met3 down the left side, joining a net's lanes
LEFT = snap(1.0 + len(SPINES) * 0.8 + 2.0)  # where rows and passives start
WIRED = {  # nodes as the netlists have them: drain gate source body, resistor ends and body, top and bottom plate
    "xhd1": "vdd1 pd vdd vdd", "xtail": "cs vbp vdd1 vdd", "xpin": "dinp inp cs cs", "xpfb": "dfb fb cs cs",
    "xcin": "ib y dinp dinp", "xcfb": "ia y dfb dfb", "xdrep": "y y rr rr", "xsink": "y vbn vss vss",
    "xmfb": "ia g vss vss", "xmin": "ib g vss vss", "xilsa": "g vbp vdd1 vdd", "xilsb": "g5 vbp vdd1 vdd",
    "xhd2": "vdd2 pd vdd vdd", "xload": "out vbp vdd2 vdd", "xdrv": "out g5 vss vss",
    "xoffib": "ib pd vss vss", "xoffia": "ia pd vss vss", "xhd": "vddt pd vdd vdd",
    "xsha": "g g ia vss", "xshb": "g5 g5 ib vss",
    "xrep": "cs rr vss", "xrz": "cz out vss",
    "xcba": "g ia", "xcbb": "g5 ib", "xcc": "ib cz",
    **{f"xk{bit}": f"s{bit} vbpc c{bit} vdd" for bit in range(BITS)},
    **{f"xa{bit}": f"ia t_b{bit} s{bit} vdd" for bit in range(BITS)},
    **{f"xb{bit}": f"ib t{bit} s{bit} vdd" for bit in range(BITS)},
    **{f"xs{bit}_{unit}": f"c{bit} vbp vddt vdd" for bit in range(BITS) for unit in range(2 ** bit)},
}
# Unit pairs by bit, point-symmetric about the array's centre. Bit 1 and the slot of bit 0 face each other across it,
# and that slot starts its row, so that the spare finger beside bit 0 can be a dummy on c0.
UNITS = [[4, 3, 4, 4], [4, 2, 3, 1], [0, 3, 2, 4], [4, 4, 3, 4]]


def level(top, gates):
    return snap(top + 1.2 + BUS + gates * BUS_PITCH)


def dac(x, bottom, lane):
    """Trim DAC in one well"""
    starts, left = [], snap(x + 4.0)
    for bit in range(BITS):
        starts.append(left)
        left = snap(left + width_of(split(f"xk{bit}")[0]) + SAME)
    end = left + 1.0

    # SWITCHES
    y = level(bottom, 2)
    switches = [mos(starts[bit] + 0.2, y, [f"xa{bit}", f"xb{bit}"], "ia", "vdd", below=[f"t_b{bit}", f"t{bit}"]) for bit in range(BITS)]
    for net, at in (("ia", end - 0.4), ("ib", end + 0.4)):
        joined = track(MET2, net, switches[0].above[net].box[0], at + 0.4, switches[0].above[net].y)
        riser(net, at, joined, lane[net])
    switch_taps = track(MET2, "vdd", switches[0].taps[0].box[0], end + 1.6, switches[0].taps[0].y)
    for bit, row in enumerate(switches):
        label(f"t{bit}", row.below[f"t{bit}"])
        label(f"t_b{bit}", row.below[f"t_b{bit}"])

    # CASCODES AND HEADER
    y = level(max(row.top for row in switches), 1)
    cascodes = [mos(starts[bit], y, split(f"xk{bit}")[0], f"s{bit}", "vdd") for bit in range(BITS)]
    for bit, row in enumerate(cascodes):
        riser(f"s{bit}", starts[bit] + 1.0, row.above[f"s{bit}"], switches[bit].above[f"s{bit}"])
    gate = track(MET2, "vbpc", cascodes[0].below["vbpc"].box[0], cascodes[-1].below["vbpc"].box[2], cascodes[0].below["vbpc"].y)
    label("vbpc", gate)
    cascode_taps = track(MET2, "vdd", cascodes[0].taps[0].box[0], end + 1.6, cascodes[0].taps[0].y)
    riser("vdd", end + 1.2, lane["vdd"], switch_taps, cascode_taps)
    header = mos(x + 1.0, y, split("xhd")[0], "vdd", "vdd", reach=0.6)
    header.tie("pd", 0.2, lane["pd"])

    # UNIT ARRAY
    units = {bit: iter([f"xs{bit}_{unit}" for unit in range(2 ** bit)]) for bit in range(BITS)}
    rows, top = [], max(row.top for row in [*cascodes, header])
    for slots in UNITS:
        fingers, start = [None], "vddt"
        for slot in slots:
            if slot == 0:
                fingers, start = [None, None, next(units[0])], "c0"
            else:
                fingers += [next(units[slot]), next(units[slot])]
        row = mos(x, level(top, 1), fingers + [None], start, "vdd", above=["vddt"])
        rows.append(row)
        top = row.top
    for bit in range(BITS):
        riser(f"c{bit}", starts[bit] + 0.2, cascodes[bit].above[f"c{bit}"], *[row.above[f"c{bit}"] for row in rows if f"c{bit}" in row.above])
    header.tie("vddt", 0.2, *[row.above["vddt"] for row in rows])
    header.tie("vdd", 1.0, lane["vdd"], *[row.taps[0] for row in rows])
    header.tie("vbp", 1.8, lane["vbp"], *[row.below["vbp"] for row in rows])
    rect(NWELL, x - 0.6, switches[0].box[1], max(end + 2.0, rows[0].right + 0.6), top)
    return top


def join_plates(plate, bottom, lane):
    """Plates to their lanes"""
    left, width = plate.box[0], plate.box[2] - plate.box[0]
    riser(bottom.net, snap(left + 0.25 * width), bottom, lane[bottom.net])
    at = snap(left + 0.6 * width)
    riser(plate.net, at, lane[plate.net])
    edge = plate.box[3] - 1 if lane[plate.net].y > plate.box[3] else plate.box[1] + 1
    metal(MET4, plate.net, at - WIRE / 2, min(edge, lane[plate.net].box[1]), at + WIRE / 2, max(edge, lane[plate.net].box[3]))


def main():
    unknown, missing = sorted(set(DEVICES) - set(WIRED)), sorted(set(WIRED) - set(DEVICES))
    if unknown or missing:
        sys.exit("babt_core.py does not know " * bool(unknown) + ", ".join(unknown) + "; " * bool(unknown and missing)
                 + "babt_core.py draws " * bool(missing) + ", ".join(missing) + " missing from the netlists" * bool(missing))
    for name, nets in WIRED.items():
        if DEVICES[name].nets != nets.split():
            sys.exit(f"{name} is on {' '.join(DEVICES[name].nets)} in the netlist, and babt_core.py draws it on {nets}")
    ports = []  # (net, lane) labelled once the lanes are drawn

    # PASSIVES AND LEVEL SHIFTS
    # The two bypass capacitors lie side by side along the bottom. Beside them each shift device is split into two
    # rows, stacked xsha, xshb, xshb, xsha from the bottom, so that the two share one centroid.
    x, plates, pins, top = LEFT, [], [], 0
    for name in ("xcba", "xcbb"):
        plates.append(mim(x, 1, name))
        x = snap(x + DEVICES[name].size["w"] + 4)
        top = max(top, 1 + DEVICES[name].size["l"])
    halves = {name: iter(split(name, 2)) for name in ("xsha", "xshb")}
    shift_rows, y = [], snap(1 + 0.8 + BUS)
    for name in ("xsha", "xshb", "xshb", "xsha"):
        shift_rows.append(mos(x, y, [None, *next(halves[name]), None], DEVICES[name].nets[2], "vss"))
        y = level(shift_rows[-1].top, 1)
    x, top = snap(shift_rows[0].right + 3), max(top, shift_rows[-1].top)
    for name in ("xrep", "xrz"):
        found, outer = resistor(x, 1, name)
        pins.append(found)
        x, top = snap(outer[2] + 3), max(top, outer[3])

    # The lanes keep 2 um from the capacitors, so every met3 but their own stays 1.34 um from a top plate.
    low, top = lanes(top + 2.0, ["cz", "out", "ia", "ib", "cs", "rr", "g", "g5", "pd", "vss"])
    for plate, bottom in plates:
        join_plates(plate, bottom, low)
    # Each net keeps one track through the whole column, because a lower row's risers pass the rows above.
    for net, at in (("g", 0.2), ("ia", 1.2), ("vss", 2.2), ("ib", 3.2), ("g5", 4.2)):
        riser(net, shift_rows[0].box[0] + at, *[bus for row in shift_rows for bus in row.buses(net)], low[net])
    for first, last in pins:
        if first.x == last.x:  # one segment: the lower pin steps aside
            first = track(MET2, first.net, first.x, first.x + 2, first.y)
            riser(first.net, first.box[2] - 0.2, first, low[first.net])
        else:
            riser(first.net, first.x, first, low[first.net])
        riser(last.net, last.x, last, low[last.net])
    miller_y = snap(top + 2.0)

    # NMOS
    # The clamps flank the mirror, and the drivers sit nearest the Miller capacitor.
    y = level(top, 2)
    offib = mos(LEFT, y, split("xoffib")[0], "vss", "vss", reach=1.0)
    count = round(DEVICES["xmfb"].size.get("nf", 1))
    fingers, start = common_centroid("xmfb", "xmin", dummies=count % 2 == 0)
    mirror = mos(offib.right + 2.2, y, fingers, start, "vss", above=["vss", "ia", "ib"], below=["g"])
    offia = mos(mirror.right + 2.2, y, split("xoffia")[0], "vss", "vss", reach=1.0)
    sink = mos(offia.right + 2.2, y, split("xsink")[0], "vss", "vss")
    drive = []
    for fingers in split("xdrv", 2):
        drive.append(mos((drive[-1] if drive else sink).right + SAME, y, fingers, "vss", "vss"))
    label("vbn", sink.below["vbn"])

    middle, top = lanes(max(row.top for row in [offib, mirror, offia, sink, *drive]) + 0.3, ["vss", "ia", "ib", "out", "y"])
    ports.append(("vss", middle["vss"]))
    for row, net in ((offib, "ib"), (offia, "ia")):
        row.tie("vss", -0.6, middle["vss"])
        row.tie(net, 0.3, middle[net])
        row.tie("pd", 1.2, low["pd"])
    mirror.tie("vss", 0.2, middle["vss"])
    mirror.tie("ia", 1.2, middle["ia"])
    mirror.tie("ib", 2.2, middle["ib"])
    mirror.tie("g", 3.2, low["g"])
    sink.tie("vss", 0.2, middle["vss"])
    sink.tie("y", 1.2, middle["y"])
    for row in drive:
        row.tie("vss", 0.2, middle["vss"])
        row.tie("out", 1.2, middle["out"])
        row.tie("g5", 2.2, low["g5"])

    # N-WELLS OF THEIR OWN
    # Rows of one height line up their bus levels, so dinp and dfb join the pair on their own levels.
    y = level(top, 3)
    cascode_in = mos(LEFT, y, split("xcin")[0], "dinp", "dinp", above=["ib", "dinp"])
    fingers, start = common_centroid("xpin", "xpfb")
    pair = mos(cascode_in.right + APART, y, fingers, start, "cs", above=["cs", "dinp", "dfb"], below=["inp", "fb"])
    cascode_fb = mos(pair.right + APART, y, split("xcfb")[0], "dfb", "dfb", above=["ia", "-", "dfb"])
    replica = mos(cascode_fb.right + APART, y, split("xdrep")[0], "rr", "rr", above=["rr", "y"])
    for net, first, second in (("dinp", cascode_in, pair), ("dfb", pair, cascode_fb)):
        track(MET2, net, first.above[net].box[2] - 0.5, second.above[net].box[0] + 0.5, first.above[net].y)
    cascode_in.tie("dinp", 0.2)
    cascode_fb.tie("dfb", 0.2)
    label("inp", pair.below["inp"])
    label("fb", pair.below["fb"])

    # The Miller capacitor fills the corner beside the two bands, over the lanes that it joins.
    miller = mim(snap(max(row.right for row in [*drive, replica]) + 3.0), miller_y, "xcc")
    join_plates(*miller, low)
    top = max([row.top for row in [cascode_in, pair, cascode_fb, replica]] + [miller[1].box[3] + 1.8])
    upper, top = lanes(top + 0.3, ["ia", "ib", "cs", "rr", "vdd", "vbp", "pd"])
    pair.tie("cs", 0.2, upper["cs"])
    cascode_in.tie("ib", 1.2, upper["ib"])
    cascode_in.tie("y", 2.2, middle["y"])
    cascode_fb.tie("ia", 1.2, upper["ia"])
    cascode_fb.tie("y", 2.2, middle["y"])
    replica.tie("y", 1.2, middle["y"])
    replica.tie("rr", 0.2, upper["rr"])

    # FIRST STAGE SUPPLY
    # The two shift sources share one row, interleaved about its middle like the pair.
    y = level(top, 1)
    header_1 = mos(LEFT, y, split("xhd1")[0], "vdd", "vdd")
    tail = mos(header_1.right + SAME, y, split("xtail")[0], "vdd1", "vdd")
    fingers, start = common_centroid("xilsa", "xilsb")
    sources = mos(tail.right + SAME, y, fingers, start, "vdd", above=["vdd1", "g", "g5"])

    rect(NWELL, header_1.box[0] - 0.6, header_1.box[1], sources.right + 0.6, max(row.top for row in [header_1, tail, sources]))
    supply, top = lanes(max(row.top for row in [header_1, tail, sources]) + 0.3, ["vdd", "vdd1", "cs", "g", "g5", "pd", "vbp"])
    ports += [("pd", supply["pd"]), ("vbp", supply["vbp"])]
    header_1.tie("pd", 0.2, upper["pd"])
    header_1.tie("vdd", 0.2, supply["vdd"])
    header_1.tie("vdd1", 1.2, supply["vdd1"])
    tail.tie("vbp", 0.2, upper["vbp"])
    tail.tie("vdd1", 0.2, supply["vdd1"])
    tail.tie("cs", 1.2, supply["cs"])
    tail.tie("vdd", 2.2, supply["vdd"])
    sources.tie("vbp", 0.2, upper["vbp"])
    for n, net in enumerate(("vdd1", "g", "g5", "vdd")):
        sources.tie(net, 0.2 + n, supply[net])

    # SECOND STAGE
    y = level(top, 1)
    header_2 = mos(LEFT, y, split("xhd2")[0], "vdd", "vdd")
    loads = []
    for fingers in split("xload", 2):
        loads.append(mos((loads[-1] if loads else header_2).right + SAME, y, fingers, "vdd2", "vdd"))
    rect(NWELL, header_2.box[0] - 0.6, header_2.box[1], loads[-1].right + 0.6, max(row.top for row in [header_2, *loads]))
    output, top = lanes(max(row.top for row in [header_2, *loads]) + 0.3, ["vdd", "vdd2", "out"])
    ports += [("vdd", output["vdd"]), ("out", output["out"])]
    header_2.tie("pd", 0.2, supply["pd"])
    header_2.tie("vdd", 0.2, output["vdd"])
    header_2.tie("vdd2", 1.2, output["vdd2"])
    for row in loads:
        row.tie("vbp", 0.2, supply["vbp"])
        for n, net in enumerate(("vdd2", "out", "vdd")):
            row.tie(net, 0.2 + n, output[net])

    # SPINES AND DAC
    # The DAC sits beside both supply bands, its switches just above the lanes that carry ia and ib.
    for n, net in enumerate(SPINES):
        riser(net, 1.0 + n * 0.8, *[lane for lane in LANES if lane.net == net])
    dac(snap(max(row.right for row in [*drive, replica, sources, *loads]) + 3.0), upper["pd"].box[3] + 0.5, upper)

    for lane in LANES:
        if lane.landings:
            box = metal(MET2, lane.net, min(lane.landings) - 0.4, lane.box[1], max(lane.landings) + 0.4, lane.box[3])
            for net, labelled in ports:
                if labelled is lane:
                    label(net, box)


if __name__ == "__main__":
    main()
    missing = [name for name in DEVICES if not drawn[name]]
    if missing:
        sys.exit(f"babt_core.py does not draw {', '.join(missing)}")
    wrong = [f"{name} ({drawn[name]} of {DEVICES[name].size.get('nf', 1):g})" for name in DEVICES
             if "fet" in DEVICES[name].model and drawn[name] != DEVICES[name].size.get("nf", 1)]
    if wrong:
        sys.exit(f"babt_core.py draws the wrong number of fingers of {', '.join(wrong)}")
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(TARGET)
