from pathlib import Path

import draw
from draw import MET2, MET3, NWELL, PIN_TEXT, WIRE, begin, check_wiring, finish, label, metal, mos, rect, riser, snap, track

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
PAIR = 1.38  # diffusion pitch of two one-finger rows, keeping nsdm 0.4 um apart


def main():
    begin("babt_lvlshift", [ROOT / "analog/babt_lvlshift.spice"])
    check_wiring(WIRED, "babt_lvlshift.py")

    # NMOS AND INPUT INVERTER
    # One band, the vccd well on the left. The 0.15 um nfets get one finger to a row, because two gate pads at
    # that pitch break poly and li spacing. Each pair of rows has the same bus levels and lies close enough
    # for them to overlap, so the pair is wired like one row.
    vccd_rail_y = 0.6
    y = snap(vccd_rail_y + RAIL + CLEAR + 1.9)
    inp = mos(0.55, y, ["xinp"], "inb", "vccd", reach=0.45)
    inn = mos(inp.right + 1.25, y, ["xinn"], "inb", "vss", reach=0.45)
    pdn = [mos(inn.right + 1.15 + n * PAIR, y, [name], net, "vss", above=["a", "vss", "b"], below=["in", "inb"], reach=0.35)
           for n, (name, net) in enumerate((("xpdn_a", "a"), ("xpdn_b", "b")))]
    onb = [mos(pdn[1].right + 1.05 + n * PAIR, y, [name], net, "vss", above=["q_b", "vss", "q"], below=["b", "q_b"], reach=0.35)
           for n, (name, net) in enumerate((("xobn", "q_b"), ("xoqn", "vss")))]
    nmos_top = max(bus.box[3] for row in (inn, *pdn, *onb) for bus in row.taps)

    # PMOS ON VDD
    vss_rail_y = snap(nmos_top + CLEAR)
    y = snap(vss_rail_y + RAIL + CLEAR + 1.9)
    ld = mos(pdn[0].box[0], y, ["xld_a", "xld_b"], "a", "vdd")
    op = mos(onb[0].box[0] - 0.35, y, ["xobp", "xoqp", "xoqp"], "q_b", "vdd", reach=0.4)
    vdd_rail_y = snap(max(bus.box[3] for row in (ld, op) for bus in row.taps) + CLEAR)
    y = snap(vdd_rail_y + RAIL + CLEAR + 1.2)
    weak = mos(0.55, y, ["xweak"], "b", "vdd")
    rect(NWELL, min(ld.box[0], weak.box[0]) - 0.55, min(ld.box[1], op.box[1]), max(op.right, weak.right) + 0.55, weak.top)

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
    # The loads stand over the pull-downs and the output pfets over the output nfets, so that each riser
    # column serves both bands.
    column = pdn[0].box[0]
    riser("a", column + 0.1, pdn[0].above["a"], ld.below["a"], ld.above["a"])
    riser("b", column + 1.5, pdn[1].above["b"], ld.below["b"], ld.above["b"], weak.above["b"])
    riser("vss", column + 0.8, pdn[0].above["vss"], *pdn[0].taps, rails["vss"])
    ld.tie("vdd", column + 0.8 - ld.box[0], rails["vdd"])
    riser("vdd", inn.box[0] + 0.3, rails["vdd"], weak.above["vdd"], *weak.taps)

    # OUTPUT INVERTERS
    column = onb[0].box[0]
    track(MET2, "b", ld.below["b"].box[0], op.below["b"].box[2], op.below["b"].y)
    riser("b", column + 0.6, onb[0].below["b"], op.below["b"])
    riser("vss", column + 2.0, onb[1].above["vss"], *onb[1].taps, rails["vss"])
    op.tie("vdd", column + 2.0 - op.box[0], rails["vdd"])

    # PINS
    # Stubs are drawn last, so that the box's top and bottom are their ends.
    (_, low), (_, high) = draw.cell.bounding_box()
    risers = [box for _, box in draw.wires[MET3]]
    bottom = snap(min(low, min(box[1] for box in risers) - EDGE))
    top = snap(max(high, max(box[3] for box in risers) + EDGE))
    middle = pdn[0].box[0] + 1.5
    pins = [metal(MET3, "in", middle - WIRE / 2, bottom, middle + WIRE / 2, entry.box[3])]
    for net, at, lowest in (("q_b", -0.1, onb[0].below["q_b"]), ("q", 1.3, onb[1].above["q"])):
        pins.append(metal(MET3, net, column + at - WIRE / 2, lowest.box[1], column + at + WIRE / 2, top))
    for pin in pins:
        label(pin.net, pin, PIN_TEXT)


if __name__ == "__main__":
    main()
    finish(TARGET, "babt_lvlshift.py")
