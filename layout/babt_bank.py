from pathlib import Path

from draw import (BANK_BUS, BUS, BUS_PITCH, MET1, MET2, begin, check_wiring, finish, label, metal, mos, pin, rect,
                  riser, snap, taps, track)

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "analog/babt_bank.spice"
TARGET = ROOT / "build/layout/babt_bank.gds"
REACH = 1.0  # buses beyond the diffusion, room for six stubs under the row
PITCH = 0.9
CLEAR = 1.2  # met2 kept off each bus pin's end
WIRED = {"xna": "bus_a sel_a inp vss", "xnb": "bus_b sel_b inp vss", "xda": "inp sel_a_b inp vss", "xdb": "inp sel_b_b inp vss"}
BOTTOM = ["sel_a", "sel_a_b", "inp", "vss", "sel_b_b", "sel_b"]  # left to right


def main():
    begin("babt_bank", [NETLIST])
    check_wiring(WIRED, "babt_bank.py")

    # SWITCH ROW
    # Both switches and both dummies share one diffusion on inp, each dummy beside its own switch. The lowest
    # level above the row is kept free for the two bank bus pins.
    row = mos(0, 0, ["xna", "xna", "xda", "xdb", "xnb", "xnb"], "inp", "vss", above=["-", "bus_a", "bus_b", "inp"], reach=REACH)
    left, right = row.box[0] - REACH, row.right + REACH

    # BANK BUS PINS
    level = row.above["bus_a"].y - BUS_PITCH
    bus_a = track(MET2, "bus_a", left - CLEAR, left + 0.6, level)
    bus_b = track(MET2, "bus_b", right - 0.6, right + CLEAR, level)
    riser("bus_a", left + 0.2, bus_a, row.above["bus_a"])
    riser("bus_b", right - 0.2, bus_b, row.above["bus_b"])
    label("bus_a", bus_a)
    label("bus_b", bus_b)

    # SUBSTRATE TIES
    # A second tap strip under the gate buses carries the vss pin. A met1 strap up the right side joins it to
    # the row's own strip, because a met3 riser to that strip would end within 0.5 um of the top edge.
    low = snap(min(bus.box[1] for bus in row.below.values()) - 0.3 - BUS / 2)
    taps(left, right, low, "p")
    ground = metal(MET2, "vss", left, low - BUS / 2, right, low + BUS / 2)
    strap, high = snap(row.right + 0.45), row.taps[0].y
    rect(MET1, row.right - 0.2, high - 0.16, strap + 0.15, high + 0.16)
    rect(MET1, strap - 0.15, low, strap + 0.15, high + 0.16)

    # PINS
    landings = {**row.below, "inp": row.above["inp"], "vss": ground}
    for n, net in enumerate(BOTTOM):
        pin(net, left + 0.2 + n * PITCH, snap(level - BANK_BUS), landings[net])


if __name__ == "__main__":
    main()
    finish(TARGET, "babt_bank.py")
