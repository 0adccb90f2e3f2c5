from pathlib import Path

from draw import (BUS, BUS_PITCH, DEVICES, LANES, MET2, NWELL, PIN_TEXT, WIRE, Bus, begin, check_wiring,
                  common_centroid, finish, join_plate, label, lanes, metal, mim, mos, rect, resistor, riser, snap,
                  split, track, width_of)

# PLACEMENT
ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "analog/babt_buffer.spice", ROOT / "analog/babt_trimdac.spice"]
TARGET = ROOT / "build/layout/babt_core.gds"
BITS = 5
SAME, APART = 1.0, 2.6  # gaps between rows that share a well (or the substrate), and between wells of other nets
# Met3 spines down the left side join a net's lanes. A port's spine goes on to the bottom edge, where it is the pin.
PINS = ["vss", "vdd", "vbn", "vbp", "vbpc", "pd", "inp", "fb", "out", *(f"t{bit}" for bit in range(BITS)),
        *(f"t_b{bit}" for bit in range(BITS))]
SPINES = [*PINS, "ia", "ib", "cs", "rr", "g", "g5"]
LEFT = snap(1.0 + len(SPINES) * 0.8 + 2.0)  # where rows and passives start
BOTTOM = 0.8  # the bottom plates' edge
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
        row.tie(f"t_b{bit}", 0.0, lane[f"t_b{bit}"])
        row.tie(f"t{bit}", row.right - row.box[0], lane[f"t{bit}"])

    # CASCODES AND HEADER
    y = level(max(row.top for row in switches), 1)
    cascodes = [mos(starts[bit], y, split(f"xk{bit}")[0], f"s{bit}", "vdd") for bit in range(BITS)]
    for bit, row in enumerate(cascodes):
        riser(f"s{bit}", starts[bit] + 1.0, row.above[f"s{bit}"], switches[bit].above[f"s{bit}"])
    gate = track(MET2, "vbpc", cascodes[0].below["vbpc"].box[0], end + 2.2, cascodes[0].below["vbpc"].y)
    label("vbpc", gate)
    riser("vbpc", end + 2.0, gate, lane["vbpc"])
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


def main():
    begin("babt_core", NETLISTS)
    check_wiring(WIRED, "babt_core.py")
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
    low, top = lanes(top + 2.0, ["cz", "out", "ia", "ib", "cs", "rr", "g", "g5", "pd", "vss", "vbn"])
    for plate, bottom in plates:
        join_plate(plate, bottom, low, snap(plate.box[0] + 0.6 * (plate.box[2] - plate.box[0])))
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
    fingers, start = common_centroid("xmfb", "xmin")
    mirror = mos(offib.right + 2.2, y, fingers, start, "vss", above=["vss", "ia", "ib"], below=["g"])
    offia = mos(mirror.right + 2.2, y, split("xoffia")[0], "vss", "vss", reach=1.0)
    sink = mos(offia.right + 2.2, y, split("xsink")[0], "vss", "vss")
    drive = []
    for fingers in split("xdrv", 2):
        drive.append(mos((drive[-1] if drive else sink).right + SAME, y, fingers, "vss", "vss"))
    label("vbn", sink.below["vbn"])
    sink.tie("vbn", 2.2, low["vbn"])

    middle, top = lanes(max(row.top for row in [offib, mirror, offia, sink, *drive]) + 0.3, ["vss", "ia", "ib", "out", "y", "inp", "fb"])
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
    pair.tie("inp", 1.2, middle["inp"])
    pair.tie("fb", 2.2, middle["fb"])

    # The Miller capacitor fills the corner beside the two bands, over the lanes that it joins.
    miller = mim(snap(max(row.right for row in [*drive, replica]) + 3.0), miller_y, "xcc")
    join_plate(*miller, low, snap(miller[0].box[0] + 0.6 * (miller[0].box[2] - miller[0].box[0])))
    top = max([row.top for row in [cascode_in, pair, cascode_fb, replica]] + [miller[1].box[3] + 1.8])
    upper, top = lanes(top + 0.3, ["ia", "ib", "cs", "rr", "vdd", "vbp", "pd", "vbpc", *(f"t{bit}" for bit in range(BITS)),
                                   *(f"t_b{bit}" for bit in range(BITS))])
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
        x = 1.0 + n * 0.8
        ends = [lane for lane in LANES if lane.net == net]
        if net in PINS:
            ends.append(Bus(net, (x - WIRE / 2, BOTTOM, x + WIRE / 2, BOTTOM)))
            label(net, Bus(net, (x - WIRE / 2, BOTTOM, x + WIRE / 2, BOTTOM + 1.2)), PIN_TEXT)
        riser(net, x, *ends)
    dac(snap(max(row.right for row in [*drive, replica, sources, *loads]) + 3.0), max(lane.box[3] for lane in upper.values()) + 0.5, upper)

    for lane in LANES:
        if lane.landings:
            box = metal(MET2, lane.net, min(lane.landings) - 0.4, lane.box[1], max(lane.landings) + 0.4, lane.box[3])
            for net, labelled in ports:
                if labelled is lane:
                    label(net, box)


if __name__ == "__main__":
    main()
    finish(TARGET, "babt_core.py")
