import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

# LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC, POLYRES = (66, 20), (66, 44), (95, 20), (66, 13)
NSDM, PSDM, LVTN, RPM = (93, 44), (94, 20), (125, 44), (86, 20)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TEXT, PIN_TEXT = (69, 5), (70, 5)  # labels on met2, pin labels on met3

# cut: size, space, the metals below and above it, and the larger of their enclosures
CUTS = {VIA2: (0.2, 0.2, MET2, MET3, 0.085), VIA3: (0.2, 0.2, MET3, MET4, 0.09)}

# MOS ROWS
SD = 0.29  # diffusion between two gates, one licon column
SHORT_SD = 0.35  # the same between gates under 0.27 um long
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


def read_devices(netlists):
    found = {}
    for path in netlists:
        for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
            words = line.split()
            if not words or words[0][0] not in "xX":
                continue
            nets = [word for word in words[1:] if "=" not in word]
            if not nets[-1].startswith("sky130_fd_pr__"):
                sys.exit(f"{path.name}: {words[0]} is no kit device, and every block is drawn flat")
            size = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not all(re.fullmatch(r"[\d.]+(e-?\d+)?", value) for value in size.values()):
                sys.exit(f"{path.name}: {words[0]} has a size that is no plain number, {size}")
            size = {key: float(value) for key, value in size.items()}
            found[words[0].lower()] = Device(words[0].lower(), nets[-1].removeprefix("sky130_fd_pr__"), nets[:-1], size)
    return found


DEVICES = {}
drawn = Counter()  # fingers or segments placed, by instance


# SHAPES AND NETS
cell = None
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


def begin(name, netlists):
    """A new flat cell drawn from the kit devices of these netlists"""
    global cell
    cell = gdstk.Cell(name)
    DEVICES.clear()
    DEVICES.update(read_devices(netlists))
    drawn.clear()
    LANES.clear()
    for shapes in wires.values():
        shapes.clear()
    return cell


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


def label(net, bus, layer=TEXT):
    cell.add(gdstk.Label(net, (snap(bus.x), snap(bus.y)), layer=layer[0], texttype=layer[1]))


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
    # A gate under 0.27 um long gets a poly pad of 0.27 um and an li pad of 0.33 um at its contact, which at the
    # usual 0.29 um between gates come too close to a neighbour's for poly.2 and li.3.
    sd = SHORT_SD if length < 0.27 and len(gates) > 1 else SD
    pitch = snap(length + sd)
    right = snap(x + len(gates) * pitch + sd)
    pmos = model.startswith("p")

    rect(DIFF, x, y, right, y + width)
    rect(PSDM if pmos else NSDM, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    if model.endswith("lvt"):
        rect(LVTN, x - 0.18, y - 0.18, right + 0.18, y + width + 0.18)

    # gate contacts and stubs
    # A dummy's gate is tied in met1 to the diffusion on its outer side, so that it needs no bus.
    bottoms = [snap(y - 0.8 - BUS - n * BUS_PITCH) for n in range(len(below))]
    for n, net in enumerate(gates):
        left = snap(x + sd + n * pitch)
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
    rect(NPC, x + sd + length / 2 - 0.185, y - 0.505, right - sd - length / 2 + 0.185, y - 0.135)

    # source and drain columns
    bottom_above = [snap(y + width + 0.4 + n * BUS_PITCH) for n in range(len(above) + 1)]
    for n, net in enumerate(nets):
        middle = snap(x + sd / 2 + n * pitch)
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

def join_plate(plate, bottom, lane, at):
    """A MIM's plates to their lanes: the bottom plate by a riser at a quarter of its width, the top plate by a
    met4 strap from its far edge to a riser at x"""
    left, width = plate.box[0], plate.box[2] - plate.box[0]
    riser(bottom.net, snap(left + 0.25 * width), bottom, lane[bottom.net])
    riser(plate.net, at, lane[plate.net])
    edge = plate.box[3] - 1 if lane[plate.net].y > plate.box[3] else plate.box[1] + 1
    metal(MET4, plate.net, at - WIRE / 2, min(edge, lane[plate.net].box[1]), at + WIRE / 2, max(edge, lane[plate.net].box[3]))


# CHECKS AND OUTPUT
def check_wiring(wired, script):
    """Every device of the netlists drawn by the script, on the nets that the netlists give it"""
    unknown, missing = sorted(set(DEVICES) - set(wired)), sorted(set(wired) - set(DEVICES))
    if unknown or missing:
        sys.exit(f"{script} does not know " * bool(unknown) + ", ".join(unknown) + "; " * bool(unknown and missing)
                 + f"{script} draws " * bool(missing) + ", ".join(missing) + " missing from the netlists" * bool(missing))
    for name, nets in wired.items():
        if DEVICES[name].nets != nets.split():
            sys.exit(f"{name} is on {' '.join(DEVICES[name].nets)} in the netlist, and {script} draws it on {nets}")


def finish(target, script):
    """Checks that every device and finger was placed, then writes the cell"""
    missing = [name for name in DEVICES if not drawn[name]]
    if missing:
        sys.exit(f"{script} does not draw {', '.join(missing)}")
    wrong = [f"{name} ({drawn[name]} of {DEVICES[name].size.get('nf', 1):g})" for name in DEVICES
             if "fet" in DEVICES[name].model and drawn[name] != DEVICES[name].size.get("nf", 1)]
    if wrong:
        sys.exit(f"{script} draws the wrong number of fingers of {', '.join(wrong)}")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(target)


# EDGE PINS
# The mux banks and the bank switch meet on one met2 track, this far above each cell's bottom edge.
BANK_BUS = 9.6


def pin(name, x, edge, bus, width=WIRE):
    """A met3 stub from a top or bottom edge of the cell to a bus, labelled as the port name"""
    x = snap(x)
    if not bus.box[0] + width / 2 - 1e-6 <= x <= bus.box[2] - width / 2 + 1e-6:
        raise ValueError(f"the {name} pin at x {x} misses the {bus.net} bus at {bus.box}")
    low, high = (edge, bus.box[3]) if edge < bus.y else (bus.box[1], edge)
    if high - low < 1.2:
        raise ValueError(f"the {name} pin is {high - low:.3f} um long, under the 1.2 um that the macro needs")
    stub = metal(MET3, bus.net, x - width / 2, low, x + width / 2, high)
    label(name, stub, PIN_TEXT)
    return stub
