from pathlib import Path

from draw import begin, check_wiring, finish, mos, pin, snap, split

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "analog/babt_outsw.spice"
TARGET = ROOT / "build/layout/babt_outsw.gds"
WIRED = {"xn": "out oe pad vss"}
WIDE = 1.0  # out and pad stubs, which carry the pad current


def main():
    begin("babt_outsw", [NETLIST])
    check_wiring(WIRED, "babt_outsw.py")

    # SWITCH
    row = mos(0, 0, split("xn")[0], "out", "vss", above=["out", "pad"])

    # PINS
    bottom = snap(row.below["oe"].box[1] - 0.8)
    top = snap(row.taps[0].box[3] + 0.6)
    pin("vss", 0.2, bottom, row.taps[0])
    pin("out", 1.5, bottom, row.above["out"], WIDE)
    pin("oe", 2.8, bottom, row.below["oe"])
    pin("pad", 4.0, top, row.above["pad"], WIDE)


if __name__ == "__main__":
    main()
    finish(TARGET, "babt_outsw.py")
