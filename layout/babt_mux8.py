from pathlib import Path

from draw import BANK_BUS, MET2, begin, check_wiring, finish, label, mos, pin, snap, track

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "analog/babt_mux8.spice"
TARGET = ROOT / "build/layout/babt_mux8.gds"
CHANNELS = 8
PITCH = 1.1  # pin stubs along both edges
CLEAR = 1.2  # met2 kept off the bus pin's end
WIRED = {f"xn{n}": f"ch{n} en{n} bus vss" for n in range(CHANNELS)}
# Pins left to right. Each name goes to the bus in the same place of the row's order.
TOP = ["ch0", "ch1", "ch2", "ch3", "ch4", "ch5", "ch6", "ch7"]
BOTTOM = ["vss", "en0", "en1", "en2", "en3", "en4", "en5", "en6", "en7"]


def main():
    begin("babt_mux8", [NETLIST])
    check_wiring(WIRED, "babt_mux8.py")

    # SWITCH PAIRS
    # Two channels share a diffusion across their bus column. Pairs stand two pin pitches apart, so that every
    # stub lands straight on its own bus.
    left, pairs = 1.2, []
    for k in range(CHANNELS // 2):
        even, odd = 2 * k, 2 * k + 1
        pairs.append(mos(left + 2 * k * PITCH, 0, [f"xn{even}", f"xn{odd}"], f"ch{even}", "vss",
                               above=["bus", f"ch{even}", f"ch{odd}"], below=[f"en{even}", f"en{odd}"]))

    # BANK BUS AND SUBSTRATE
    first = pairs[0].box[0] + 0.085
    bus = track(MET2, "bus", pairs[0].above["bus"].box[0], pairs[-1].above["bus"].box[2] + CLEAR, pairs[0].above["bus"].y)
    label("bus", bus)
    vss = track(MET2, "vss", first - PITCH - 0.2, pairs[-1].taps[0].box[2], pairs[0].taps[0].y)

    # PINS
    bottom = snap(bus.y - BANK_BUS)
    top = snap(vss.box[3] + 0.6)
    gates = [gate for row in pairs for gate in row.below.values()]
    drains = [row.above[net] for row in pairs for net in row.above if net != "bus"]
    for n, (name, landing) in enumerate(zip(BOTTOM, [vss, *gates])):
        pin(name, first + (n - 1) * PITCH, bottom, landing)
    for n, (name, landing) in enumerate(zip(TOP, drains)):
        pin(name, first + n * PITCH, top, landing)


if __name__ == "__main__":
    main()
    finish(TARGET, "babt_mux8.py")
