from collections import Counter
from pathlib import Path

import pytest

from babt.modelbench import (BenchError, core_groups, definitions_of, device_group, device_totals, flatten, group_of,
                             latest_plot)

ROOT = Path(__file__).parent.parent


# CORE DEVICES

def test_schematic_core_devices_fall_in_their_groups():
    groups = core_groups(ROOT / "analog" / "babt_core.spice")
    assert groups["xcore.xbuf.xpin"] == groups["xcore.xbuf.xpfb"] == "pair"
    assert groups["xcore.xbuf.xcin"] == groups["xcore.xbuf.xcfb"] == "cascodes"
    assert groups["xcore.xbuf.xmfb"] == groups["xcore.xbuf.xmin"] == "mirror"
    for name in ("xsha", "xshb", "xilsa", "xilsb"):
        assert groups[f"xcore.xbuf.{name}"] == "shifts"
    for name in ("xtail", "xdrv", "xload", "xsink", "xrep", "xcc", "xrz"):
        assert groups[f"xcore.xbuf.{name}"] == "core_rest"
    counts = Counter(groups.values())
    # 31 units, 5 cascodes, 10 switches and the header
    assert counts["dac"] == 47
    assert counts["pair"] == 2 and counts["mirror"] == 2 and counts["shifts"] == 4


def test_extracted_nets_name_the_same_groups():
    lines = [
        ".subckt babt_core vdd vss inp fb out vbn vbp",
        "X0 xbuf_dinp inp xbuf_cs xbuf_cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5",
        "X1 ib xbuf_g vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5",
        "X2 xbuf_g xbuf_g ia vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5",
        "X3 ia xbuf_y xbuf_dfb xbuf_dfb sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5",
        "X4 xdac_c0 vbp xdac_vddt vdd sky130_fd_pr__pfet_01v8 w=1 l=3",
        "X5 out xbuf_g5 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5",
        "C0 ia vss 1f",
        ".ends",
    ]
    devices = flatten(definitions_of(lines), "babt_core")
    assert [group_of(cell, nets) for _, cell, nets in devices] == ["pair", "mirror", "shifts", "cascodes", "dac", "core_rest"]


def test_a_core_without_its_pair_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt babt_core vdd vss ia\nX1 ia ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(BenchError, match="no device of the core's pair"):
        core_groups(netlist)
    netlist.write_text(".subckt other a\n.ends\n")
    with pytest.raises(BenchError, match="defines no babt_core"):
        core_groups(netlist)


# NOISE VECTORS

VECTORS = [
    "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8_lvt",
    "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8_lvt.1overf",
    "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8_lvt.id",
    "onoise_r.xcore.xbuf.xrep.rbody",
    "onoise_r.xcore.xbuf.xrep.rbody_thermal",
    "onoise_r.xcore.xbuf.xrep.rbody_1overf",
    "onoise_rsrc",
    "onoise_rsrc_thermal",
    "onoise.m.xbias.xref.msky130_fd_pr__pfet_01v8",
]


def test_device_totals_leave_out_the_parts():
    assert device_totals(VECTORS) == [VECTORS[0], VECTORS[3], VECTORS[6], VECTORS[8]]
    assert device_totals(VECTORS[::-1]) == [VECTORS[8], VECTORS[6], VECTORS[3], VECTORS[0]]


def test_noise_vectors_find_their_device():
    groups = {"xcore.x1": "mirror", "xcore.xbuf.xrep": "core_rest", "xcore.x12": "pair"}
    assert device_group(VECTORS[0], groups) == "mirror"
    assert device_group(VECTORS[3], groups) == "core_rest"
    assert device_group("onoise_rsrc", groups) == "source"
    assert device_group(VECTORS[8], groups) == "bias"
    with pytest.raises(BenchError, match="names no device"):
        device_group("onoise.m.xcore.x2.msky130_fd_pr__nfet_01v8", groups)
    with pytest.raises(BenchError, match="not a device"):
        device_group("inoise_spectrum", groups)


# PLOTS

class Listing:
    def __init__(self, lines):
        self.lines = lines

    def command(self, text):
        assert text == "setplot"
        return self.lines


def test_latest_plot_is_the_first_of_its_kind_listed():
    spice = Listing(["List of plots available:", "Current noise5\t* block (Integrated Noise)",
                     "noise4\t* block (Noise Spectral Density Curves)", "noise2\t* block (Noise Spectral Density Curves)",
                     "op1\t* block (Operating Point)"])
    assert latest_plot(spice, "Noise Spectral Density Curves") == "noise4"
    assert latest_plot(spice, "Integrated Noise") == "noise5"
    with pytest.raises(BenchError, match="no plot of Transient"):
        latest_plot(spice, "Transient Analysis")
