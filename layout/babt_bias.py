from pathlib import Path

from draw import (BUS, BUS_PITCH, DEVICES, LANES, MET2, NWELL, PIN_TEXT, WIRE, Bus, begin, check_wiring,
                  common_centroid, finish, join_plate, label, lanes, metal, mim, mos, rect, resistor, riser, snap,
                  split)

# PLACEMENT
ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "analog/babt_bias.spice"]
TARGET = ROOT / "build/layout/babt_bias.gds"
LEFT, GAP = 1.0, 1.0  # first row, and the space between the bus ends of neighbouring rows
# Every port but ibias is a met3 spine from the bottom edge up the right side, and ibias goes on to the top edge.
# Spines that end in the lower channel come last, so that the resistors can reach out over them.
PINS = ["vdd", "pd", "pd_b", "vbp", "vss", "boost", "boost_b", "vbpc", "vbn"]
SPINES = ["pd_slow", "pd_b_slow", "ibias_sw", *PINS, "ibias"]
WIRED = {  # drain gate source body, resistor ends and body, top and bottom plate
    "xhd": "vddb pd vdd vdd", "xref": "ibias ibias vddb vdd", "xp2": "vbn vbp vddb vdd", "xp3": "vbpc vbpc vddb vdd",
    "xn2": "vbn vbn vss vss", "xn3": "vbpc vbn vss vss", "xbvn": "vbn boost_b vddb vdd",
    "xpark": "vbp pd_b vdd vdd", "xoffpc": "vbpc pd_b vdd vdd", "xoffn": "vbn pd vss vss",
    "xcutp": "ibias pd_slow ibias_sw vdd", "xcutn": "ibias pd_b_slow ibias_sw vss",
    "xbyn": "ibias_sw boost vbp vss", "xbyp": "ibias_sw boost_b vbp vdd",
    "xrf": "ibias_sw vbp vss", "xrdp": "pd pd_slow vss", "xrdn": "pd_b pd_b_slow vss",
    "xcf": "vbp vss", "xcdp": "pd_slow vss", "xcdn": "pd_b_slow vss",
}


def level(top, gates):
    return snap(top + 1.2 + BUS + gates * BUS_PITCH)


def place(x, y, names, start, body, reach=0.2, **buses):
    """A row whose buses start at x"""
    fingers = names if isinstance(names, list) else split(names)[0]
    return mos(snap(x + reach), y, fingers, start, body, reach=reach, **buses)


def after(row):
    return row.above[next(iter(row.above))].box[2] + GAP


def spread_ties(row, nets):
    """Risers 0.8 apart from the left end of a short row's buses"""
    start = row.above[next(iter(row.above))].box[0] - row.box[0] + 0.25
    for n, (net, lane) in enumerate(nets):
        row.tie(net, snap(start + n * 0.8), lane[net])


def main():
    begin("babt_bias", NETLISTS)
    check_wiring(WIRED, "babt_bias.py")

    # NFETS
    y = 3.1
    fingers, start = common_centroid("xn2", "xn3")
    sinks = mos(LEFT, y, fingers, start, "vss", above=["vss", "vbn", "vbpc"])
    cut_n = place(after(sinks), y, "xcutn", "ibias", "vss", reach=1.3)
    bypass_n = place(after(cut_n), y, "xbyn", "ibias_sw", "vss", reach=1.3)
    off_n = place(after(bypass_n), y, "xoffn", "vss", "vss", reach=0.9)
    nfets = [sinks, cut_n, bypass_n, off_n]

    low, top = lanes(max(row.top for row in nfets) + 0.3, ["vss", "vbn", "vbpc", "ibias", "ibias_sw", "pd_b_slow", "vbp",
                                                          "boost", "pd", "boost_b", "pd_b", "pd_slow"])
    sinks.tie("vss", 0.2, low["vss"])
    sinks.tie("vbn", 1.2, low["vbn"])
    sinks.tie("vbpc", 2.2, low["vbpc"])
    sinks.tie("vss", sinks.right - sinks.box[0] - 0.2, low["vss"])
    spread_ties(cut_n, [(net, low) for net in ("ibias", "ibias_sw", "pd_b_slow", "vss")])
    spread_ties(bypass_n, [(net, low) for net in ("ibias_sw", "vbp", "boost", "vss")])
    spread_ties(off_n, [(net, low) for net in ("vbn", "pd", "vss")])

    # The capacitors lie over the sinks, their bottom plates on vss as a shield, clear of the sinks' risers.
    x = LEFT + 5.5
    for name in ("xcf", "xcdp", "xcdn"):
        plate, bottom = mim(x, y + 1.0, name)
        join_plate(plate, bottom, low, snap(plate.box[2] - 1.0))
        x = snap(x + DEVICES[name].size["w"] + 2.0)

    # PFETS
    y = level(top, 2)
    header = mos(LEFT, y, split("xhd")[0], "vdd", "vdd")
    fingers, start = common_centroid("xref", "xp2")
    mirror = place(after(header), y, fingers, start, "vdd", above=["vddb", "ibias", "vbn"])
    cascode = place(after(mirror), y, "xp3", "vddb", "vdd")
    boost_vbn = place(after(cascode), y, "xbvn", "vddb", "vdd")
    park = place(after(boost_vbn), y, "xpark", "vdd", "vdd", reach=0.8)
    cut_p = place(after(park), y, "xcutp", "ibias", "vdd", reach=1.2)
    bypass_p = place(after(cut_p), y, "xbyp", "ibias_sw", "vdd", reach=1.2)
    off_p = place(after(bypass_p), y, "xoffpc", "vdd", "vdd", reach=0.8)
    pfets = [header, mirror, cascode, boost_vbn, park, cut_p, bypass_p, off_p]
    rect(NWELL, LEFT - 0.6, min(row.box[1] for row in pfets), after(off_p) - GAP + 0.6, max(row.top for row in pfets))

    high, top = lanes(max(row.top for row in pfets) + 0.3, ["vdd", "vddb", "vbp", "ibias_sw", "pd", "pd_slow", "pd_b", "pd_b_slow"])
    header.tie("pd", 0.2, low["pd"])
    header.tie("vdd", 1.2, high["vdd"])
    header.tie("vddb", 2.2, high["vddb"])
    header.tie("vdd", header.right - header.box[0] - 0.2, high["vdd"])
    mirror.tie("ibias", 0.2, low["ibias"])
    mirror.tie("vbp", 1.2, low["vbp"])
    mirror.tie("vbn", 2.2, low["vbn"])
    mirror.tie("vddb", 3.2, high["vddb"])
    mirror.tie("vdd", 4.2, high["vdd"])
    cascode.tie("vbpc", 0.2, low["vbpc"])
    cascode.tie("vddb", 1.2, high["vddb"])
    cascode.tie("vdd", 2.2, high["vdd"])
    boost_vbn.tie("vbn", 0.2, low["vbn"])
    boost_vbn.tie("boost_b", 1.2, low["boost_b"])
    boost_vbn.tie("vddb", 2.2, high["vddb"])
    boost_vbn.tie("vdd", 3.2, high["vdd"])
    spread_ties(park, [("pd_b", low), ("vbp", high), ("vdd", high)])
    spread_ties(cut_p, [("ibias", low), ("pd_slow", low), ("ibias_sw", high), ("vdd", high)])
    spread_ties(bypass_p, [("boost_b", low), ("ibias_sw", high), ("vbp", high), ("vdd", high)])
    spread_ties(off_p, [("vdd", high), ("pd_b", low), ("vbpc", low)])

    # RESISTORS
    y, x, top = snap(top + 2.0), LEFT, 0
    for name in ("xrdp", "xrf", "xrdn"):
        (first, last), outer = resistor(x, y, name)
        riser(first.net, first.x, first, high[first.net])
        riser(last.net, last.x, last, high[last.net])
        x, top = snap(outer[2] + 2.0), max(top, outer[3])

    # SPINES
    right = max(max(after(row) for row in [*nfets, *pfets]) + 1.0, outer[2] + 1.5 - (len(SPINES) - 1) * 0.8)
    if last.x - 0.7 < right + SPINES.index("vbp") * 0.8:
        raise ValueError("the last resistor's riser crosses a spine of the upper channel")
    for n, net in enumerate(SPINES):
        at = snap(right + n * 0.8)
        ends = [lane for lane in LANES if lane.net == net]
        if net in PINS:
            ends.append(Bus(net, (at - WIRE / 2, 0, at + WIRE / 2, 0)))
            label(net, Bus(net, (at - WIRE / 2, 0, at + WIRE / 2, 1.2)), PIN_TEXT)
        elif net == "ibias":
            edge = snap(top + 0.5)
            ends.append(Bus(net, (at - WIRE / 2, edge, at + WIRE / 2, edge)))
            label(net, Bus(net, (at - WIRE / 2, edge - 1.2, at + WIRE / 2, edge)), PIN_TEXT)
        riser(net, at, *ends)

    for lane in LANES:
        if lane.landings:
            metal(MET2, lane.net, min(lane.landings) - 0.4, lane.box[1], max(lane.landings) + 0.4, lane.box[3])


if __name__ == "__main__":
    main()
    finish(TARGET, "babt_bias.py")
