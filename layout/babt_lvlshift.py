from pathlib import Path

import draw
from draw import DEVICES, MET2, MET3, NWELL, PIN_TEXT, WIRE, begin, check_wiring, finish, label, metal, mos, rect, riser, snap, track

ROOT = Path(__file__).resolve().parents[1]
TARGET = ROOT / "build/layout/babt_lvlshift.gds"
WIRED = {  # drain gate source body
    "xinn": "inb in vss vss", "xinp": "inb in vccd vccd",
    "xpdn_a": "a in vss vss", "xpdn_b": "b inb vss vss",
    "xld_a": "a b vdd vdd", "xld_b": "b a vdd vdd", "xweak": "b vccd vdd vdd",
    "xobn": "q_b b vss vss", "xobp": "q_b b vdd vdd", "xoqn": "q q_b vss vss", "xoqp": "q q_b vdd vdd",
}
RAIL = 0.48
CLEAR = 0.4  # from a rail to any other met2; the macro's bars need 0.3
EDGE = 0.6  # from the top and bottom edges to any met3 but a pin
GAP = 0.65  # between the diffusions of one-finger rows, keeping the implants 0.4 um apart


# ONE-FINGER ROWS
# Magic lists a one-finger device's right-hand diffusion first, and ngspice's first Newton guess follows that
# order. Every device is drawn with its source on the left, in a diffusion of its own, so that the extraction
# lists drain before source as the schematic does. Reversed devices cost the trim bench gmin stepping at
# every operating point.
def upright(x, y, name, **options):
    _, _, source, body = DEVICES[name].nets
    return mos(x, y, [name], source, body, **options)


def side_by_side(x, y, names, **options):
    """Rows with the same bus levels, close enough for their buses to overlap"""
    rows = []
    for name in names:
        rows.append(upright(x, y, name, **options))
        x = rows[-1].right + GAP
    return rows


def main():
    begin("babt_lvlshift", [ROOT / "analog/babt_lvlshift.spice"])
    check_wiring(WIRED, "babt_lvlshift.py")

    # NMOS AND INPUT INVERTER
    # One band, the vccd well on the left. The 0.15 um nfets get one finger to a row, because two gate pads at
    # that pitch break poly and li spacing. Each pair of rows has the same bus levels and is wired like one row.
    vccd_rail_y = 0.6
    y = snap(vccd_rail_y + RAIL + CLEAR + 1.9)
    inp = upright(0.55, y, "xinp", above=["inb", "vccd"], reach=0.45)
    inn = upright(inp.right + 1.25, y, "xinn", above=["inb", "vss"], reach=0.45)
    pdn = side_by_side(inn.right + 1.15, y, ["xpdn_a", "xpdn_b"], above=["a", "vss", "b"], below=["in", "inb"], reach=0.35)
    onb = side_by_side(pdn[1].right + 1.05, y, ["xobn", "xoqn"], above=["q_b", "vss", "q"], below=["b", "q_b"], reach=0.35)
    nmos_top = max(bus.box[3] for row in (inn, *pdn, *onb) for bus in row.taps)

    # PMOS ON VDD
    # The loads stand left of the pull-downs, so that both latch risers land on the second load's buses,
    # and the three output fingers start just clear of them.
    vss_rail_y = snap(nmos_top + CLEAR)
    y = snap(vss_rail_y + RAIL + CLEAR + 1.9)
    ld = side_by_side(pdn[0].box[0] - 2.16, y, ["xld_a", "xld_b"], above=["a", "vdd", "b"], below=["b", "a"], reach=0.35)
    op = side_by_side(ld[1].right + 1.0, y, ["xobp", "xoqp", "xoqp"], above=["q_b", "vdd", "q"], below=["b", "q_b"], reach=0.35)
    vdd_rail_y = snap(max(bus.box[3] for row in (*ld, *op) for bus in row.taps) + CLEAR)
    y = snap(vdd_rail_y + RAIL + CLEAR + 1.2)
    weak = upright(0.55, y, "xweak", above=["b", "vdd"])
    rect(NWELL, min(ld[0].box[0], weak.box[0]) - 0.55, ld[0].box[1], max(op[-1].right, weak.right) + 0.55, weak.top)

    # RAILS
    # Each rail ends exactly on the box's sides, where the macro's bars continue it.
    (left, _), (right, _) = draw.cell.bounding_box()
    rails = {}
    for net, bottom in (("vccd", vccd_rail_y), ("vss", vss_rail_y), ("vdd", vdd_rail_y)):
        rails[net] = metal(MET2, net, left, bottom, right, bottom + RAIL)
        label(net, rails[net])

    # INPUT INVERTER
    entry = track(MET2, "in", inp.below["in"].box[0], pdn[1].below["in"].box[2], pdn[1].below["in"].y)
    inverted = track(MET2, "inb", inp.below["in"].box[0], pdn[1].below["inb"].box[2], pdn[1].below["inb"].y)
    inp.tie("inb", -0.2, inverted)
    inn.tie("inb", -0.2, inverted)
    inn.tie("vss", 0.6, rails["vss"])
    riser("vccd", inp.box[0] + 0.6, rails["vccd"], inp.above["vccd"], *inp.taps, weak.below["vccd"])

    # LATCH
    column = pdn[0].box[0]
    riser("a", column + 0.1, pdn[0].above["a"], ld[1].below["a"], ld[1].above["a"])
    riser("b", column + 0.8, pdn[0].above["b"], ld[1].below["b"], ld[1].above["b"], weak.above["b"])
    riser("vss", column + 1.5, pdn[1].above["vss"], *pdn[1].taps, rails["vss"])
    ld[0].tie("vdd", inn.box[0] + 0.3 - ld[0].box[0], rails["vdd"])
    riser("vdd", inn.box[0] + 0.3, rails["vdd"], weak.above["vdd"], *weak.taps)

    # OUTPUT INVERTERS
    # Each riser lands inside one row's buses, because a via is cut only where a single bus holds all of it.
    column = onb[0].box[0]
    gates = track(MET2, "b", ld[0].below["b"].box[0], op[-1].below["b"].box[2], op[0].below["b"].y)
    riser("b", column + 0.63, onb[0].below["b"], gates)
    riser("vss", column + 2.23, onb[1].above["vss"], *onb[1].taps, rails["vss"])
    op[2].tie("vdd", column + 2.23 - op[2].box[0], rails["vdd"])

    # PINS
    # Stubs are drawn last, so that the box's top and bottom are their ends.
    (_, low), (_, high) = draw.cell.bounding_box()
    risers = [box for _, box in draw.wires[MET3]]
    bottom = snap(min(low, min(box[1] for box in risers) - EDGE))
    top = snap(max(high, max(box[3] for box in risers) + EDGE))
    middle = pdn[0].box[0] + 1.5
    pins = [metal(MET3, "in", middle - WIRE / 2, bottom, middle + WIRE / 2, entry.box[3])]
    for net, at, lowest in (("q_b", -0.07, onb[0].below["q_b"]), ("q", 1.53, onb[1].above["q"])):
        pins.append(metal(MET3, net, column + at - WIRE / 2, lowest.box[1], column + at + WIRE / 2, top))
    for pin in pins:
        label(pin.net, pin, PIN_TEXT)


if __name__ == "__main__":
    main()
    finish(TARGET, "babt_lvlshift.py")
