import math
import re
import sys
from pathlib import Path

import gdstk

import draw
from draw import MET2, MET3, PIN_TEXT, TEXT, WIRE, Bus, begin, lanes, metal, riser, snap, track

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "analog/babt_top.spice"
LAYOUTS = ROOT / "build/layout"
TARGET = LAYOUTS / "babt_top.gds"
GAP = 2.0  # between blocks, and between the channel and what it serves
SHIFT_GAP = 1.5  # between shifters, whose rails the macro joins
POWER = 2.0  # vdd and vss straps along the channel
MARGIN = 4.0  # left of both rows, where the rails meet the straps
BOUNDARY = (235, 4)  # the abstract's outline, which Magic's LEF takes as its size
BLOCK_ORDER = ["xmux_a", "xbank", "xmux_b", "xsw", "xbias", "xcore"]  # left to right above the channel
SHIFTER_ORDER = [*(f"xls_ch{n}" for n in range(8)), "xls_bank_a", "xls_bank_b", *(f"xls_ch{n}" for n in range(15, 7, -1)),
                 "xls_oe", "xls_pd", "xls_boost", *(f"xls_t{bit}" for bit in range(5))]


# NETLIST
def subcircuits(path):
    """{name: (ports, [(instance, cell, nets)])} of a file's subcircuits"""
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found[words[1]] = (words[2:], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None and words[0][0] in "xX":
            current[1].append((words[0].lower(), words[-1], words[1:-1]))
    return found


def instances():
    """{instance: (cell, {port: net})} of every block, with babt_path's nets named as babt_top's"""
    netlist = subcircuits(NETLIST)
    cells = {cell for _, cell, _ in netlist["babt_top"][1] + netlist["babt_path"][1]} - {"babt_path"}
    ports = {cell: subcircuits(ROOT / f"analog/{cell}.spice")[cell][0] for cell in cells}
    found = {}
    for name, cell, nets in netlist["babt_top"][1]:
        if cell != "babt_path":
            found[name] = (cell, dict(zip(ports[cell], nets)))
            continue
        outer = dict(zip(netlist["babt_path"][0], nets))
        for inner, inner_cell, inner_nets in netlist["babt_path"][1]:
            found[inner] = (inner_cell, {port: outer.get(net, net) for port, net in zip(ports[inner_cell], inner_nets)})
    return netlist["babt_top"][0], found


# BLOCKS
class Block:
    """A drawn cell with its lower left corner at (x, y), mirrored left to right if asked"""

    def __init__(self, cell, x, y, mirrored=False):
        self.cell, self.mirrored = cell, mirrored
        (left, bottom), (right, top) = cell.bounding_box()
        self.width, self.height = snap(right - left), snap(top - bottom)
        self.box = (snap(x), snap(y), snap(x + self.width), snap(y + self.height))
        self.origin = (snap(x + right if mirrored else x - left), snap(y - bottom))

    def draw(self):
        draw.cell.add(gdstk.Reference(self.cell, self.origin, rotation=math.pi if self.mirrored else 0, x_reflection=self.mirrored))

    def place(self, box):
        x0, y0, x1, y1 = box
        if self.mirrored:
            x0, x1 = -x1, -x0
        return (snap(x0 + self.origin[0]), snap(y0 + self.origin[1]), snap(x1 + self.origin[0]), snap(y1 + self.origin[1]))

    def pins(self, layer):
        """{port: box} of the shapes on one metal that carry a label of that metal"""
        found = {}
        for text in self.cell.labels:
            if (text.layer, text.texttype) != (layer[0], 5):
                continue
            for polygon in self.cell.polygons:
                if (polygon.layer, polygon.datatype) == layer and polygon.contain(text.origin):
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    found[text.text] = self.place((x0, y0, x1, y1))
        return found

    def edge(self, side):
        """{port: box} of the met3 pins on the top or the bottom edge"""
        level, index = (self.box[1], 1) if side == "bottom" else (self.box[3], 3)
        return {port: box for port, box in self.pins(MET3).items() if abs(box[index] - level) < 1e-6}


def read(name):
    path = LAYOUTS / f"{name}.gds"
    if not path.exists():
        sys.exit(f"babt_top.py needs {path.relative_to(ROOT)}: make it first")
    (cell,) = gdstk.read_gds(str(path)).top_level()
    return cell


def clashes(risers):
    """Risers of two nets closer than a met3 pitch with overlapping spans"""
    found = []
    for n, (net, x, low, high) in enumerate(risers):
        for other, x2, low2, high2 in risers[n + 1:]:
            if net != other and abs(x - x2) < WIRE + 0.3 - 1e-6 and low < high2 + 0.3 and low2 < high + 0.3:
                found.append(f"{net} and {other} at x {x:.2f}")
    return found


# PLAN
def plan(cells, blocks, shift):
    """Places both rows and orders the channel's lanes"""
    shifters, x = {}, MARGIN + shift
    for name in SHIFTER_ORDER:
        shifters[name] = Block(cells["babt_lvlshift"], x, 0)
        x += shifters[name].width + SHIFT_GAP
    row_top = max(block.box[3] for block in shifters.values())

    # Shifter outputs meet block inputs in the channel. A net with one pin there is left alone, but for the pad,
    # whose other end rises beside the output switch.
    below, above = {}, {}
    for name, block in shifters.items():
        for port, box in block.edge("top").items():
            below.setdefault(blocks[name][1][port], []).append(box)
    nets = [blocks[name][1][port] for name in BLOCK_ORDER for port in Block(cells[blocks[name][0]], 0, 0).edge("bottom")]
    pins = [*(net for net, boxes in below.items() for _ in boxes), *nets]
    routed = [net for net in dict.fromkeys(pins) if net not in ("vdd", "vss") and (pins.count(net) > 1 or net == "pad")]
    routed.sort(key=lambda net: net not in below)  # the shifters' nets lowest

    # The straps lie along the channel's top, so that the blocks' supply risers cross no lane.
    first = snap(row_top + GAP)
    vss_y = snap(first + len(routed) * 0.8 + 0.5)
    vdd_y = snap(vss_y + POWER + 1.0)
    bottom = snap(vdd_y + POWER + GAP)
    placed, x = {}, MARGIN
    for name in BLOCK_ORDER:
        placed[name] = Block(cells[blocks[name][0]], x, bottom, mirrored=name == "xmux_b")
        x = placed[name].box[2] + (GAP if name in ("xmux_a", "xbank") else 2 * GAP)
    for name, block in placed.items():
        for port, box in block.edge("bottom").items():
            above.setdefault(blocks[name][1][port], []).append(box)
    below = {net: boxes for net, boxes in below.items() if net in routed}
    return shifters, placed, below, above, first, vss_y, vdd_y, routed


def main():
    begin("babt_top", [])
    macro_ports, blocks = instances()
    cells = {cell: read(cell) for cell, _ in blocks.values()}

    # The shifter row is moved along in small steps until no riser of its own meets one from a block.
    for step in range(40):
        shifters, placed, below, above, first, vss_y, vdd_y, routed = plan(cells, blocks, step * 0.1)
        lane_y = {net: snap(first + 0.3 + n * 0.8) for n, net in enumerate(routed)}
        risers = [(net, (box[0] + box[2]) / 2, box[3], lane_y[net]) for net, boxes in below.items() if net in lane_y
                  for box in boxes]
        lane_y.update(vss=vss_y, vdd=vdd_y)
        risers += [(net, (box[0] + box[2]) / 2, lane_y[net], box[1]) for net, boxes in above.items() for box in boxes]
        if not clashes(risers):
            break
    else:
        sys.exit(f"babt_top.py finds no shifter row position clear of the block risers: {', '.join(clashes(risers))}")
    for block in [*shifters.values(), *placed.values()]:
        block.draw()
    ports = []  # (net, box, label layer)

    # RAILS AND STRAPS
    # The shifters' rails run on to the left boundary; vdd and vss meet the straps in the margin.
    first_shifter = shifters[SHIFTER_ORDER[0]]
    right = max(block.box[2] for block in [*shifters.values(), *placed.values()])
    rails = {net: box for net, box in first_shifter.pins(MET2).items() if net in ("vccd", "vdd", "vss")}
    rail = {net: metal(MET2, net, 0, box[1], shifters[SHIFTER_ORDER[-1]].box[2], box[3]) for net, box in rails.items()}
    straps = {"vss": metal(MET2, "vss", 0, vss_y, right, vss_y + POWER), "vdd": metal(MET2, "vdd", 0, vdd_y, right, vdd_y + POWER)}
    for n, net in enumerate(("vss", "vdd")):
        for x in (1.0 + n * 1.6, 1.8 + n * 1.6):
            riser(net, x, rail[net], straps[net])
    for net in ("vccd", "vdd", "vss"):
        ports.append((net, (0, rail[net].box[1], 0.5, rail[net].box[3]), TEXT))
    for net in ("vdd", "vss"):
        ports.append((net, (0, straps[net].box[1], 0.5, straps[net].box[3]), TEXT))

    # BANK BUSES
    bank = placed["xbank"].pins(MET2)
    for mux, port in (("xmux_a", "bus_a"), ("xmux_b", "bus_b")):
        bus = placed[mux].pins(MET2)["bus"]
        if (bus[1], bus[3]) != (bank[port][1], bank[port][3]):
            sys.exit(f"babt_top.py: the bus pin of babt_mux8 and {port} of babt_bank are at other heights")
        metal(MET2, port, min(bus[2], bank[port][2]) - 0.5, bus[1], max(bus[0], bank[port][0]) + 0.5, bus[3])

    # CHANNEL
    channel = {net: lane for net, lane in zip(routed, lanes(first, routed)[0].values())}
    for net, boxes in below.items():
        for box in boxes:
            x = (box[0] + box[2]) / 2
            riser(net, x, Bus(net, (x - WIRE / 2, box[3] - 0.6, x + WIRE / 2, box[3])), channel[net])
    for net, boxes in above.items():
        for box in boxes:
            x = (box[0] + box[2]) / 2
            stub = Bus(net, (x - WIRE / 2, box[1], x + WIRE / 2, box[1] + 0.6))
            riser(net, x, stub, straps[net] if net in straps else channel[net])

    # TOP PINS
    # Channels, the reference and the pad leave straight up; the pad's side is also the buffer's feedback.
    top = snap(max(block.box[3] for block in placed.values()) + GAP)
    for name in ("xmux_a", "xmux_b", "xbias", "xsw"):
        for port, box in placed[name].edge("top").items():
            net = blocks[name][1][port]
            wire = metal(MET3, net, box[0], box[3] - 0.6, box[2], top)
            ports.append((net, (wire.box[0], top - 1.2, wire.box[2], top), PIN_TEXT))
            if net == "pad":
                side = snap(placed[name].box[0] - GAP / 2)
                over = track(MET2, "pad", side - 0.4, wire.box[2], snap(box[3] + 1.5), width=0.6)
                riser("pad", side, over, channel["pad"])

    # BOTTOM PINS
    for name, block in shifters.items():
        for port, box in block.edge("bottom").items():
            ports.append((blocks[name][1][port], box, PIN_TEXT))

    for lane in draw.LANES:
        if lane.landings:
            metal(MET2, lane.net, min(lane.landings) - 0.4, lane.box[1], max(lane.landings) + 0.4, lane.box[3])

    # FLAT CELL
    # The blocks' own labels go, so that only the macro's pins are named.
    draw.cell.flatten()
    for text in list(draw.cell.labels):
        draw.cell.remove(text)
    missing = sorted(set(macro_ports) - {net for net, _, _ in ports})
    if missing:
        sys.exit(f"babt_top.py brings no pin out for {', '.join(missing)}")
    for net, box, layer in ports:
        draw.label(net, Bus(net, box), layer)
    (left, bottom), (right, top) = draw.cell.bounding_box()
    draw.rect(BOUNDARY, left, bottom, right, top)


if __name__ == "__main__":
    main()
    draw.finish(TARGET, "babt_top.py")
