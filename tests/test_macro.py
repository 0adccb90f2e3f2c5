import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import babt_top  # noqa: E402


def test_blocks_take_the_top_level_nets():
    ports, blocks = babt_top.instances()
    assert ports[:3] == ["vdd", "vss", "vccd"] and ports[-1] == "pad"
    cell, nets = blocks["xcore"]
    assert cell == "babt_core"
    assert nets["fb"] == "pad" and nets["pd"] == "pd_vdd" and nets["inp"] == "inp"
    assert blocks["xbias"][1]["boost"] == "boost_vdd"
    assert blocks["xmux_b"][1]["ch0"] == "ch8" and blocks["xmux_b"][1]["bus"] == "bus_b"
    assert blocks["xls_t3"] == ("babt_lvlshift", {"in": "trim3", "vccd": "vccd", "vdd": "vdd", "vss": "vss",
                                                  "q": "t3", "q_b": "t_b3"})


def test_every_block_is_placed_once():
    _, blocks = babt_top.instances()
    placed = babt_top.BLOCK_ORDER + babt_top.SHIFTER_ORDER
    assert sorted(placed) == sorted(blocks)


def test_risers_of_two_nets_clash_when_they_overlap():
    assert babt_top.clashes([("a", 10.0, 0.0, 5.0), ("b", 10.5, 4.0, 9.0)]) == ["a and b at x 10.00"]


def test_risers_apart_or_of_one_net_do_not_clash():
    assert babt_top.clashes([("a", 10.0, 0.0, 5.0), ("b", 10.7, 0.0, 5.0)]) == []
    assert babt_top.clashes([("a", 10.0, 0.0, 5.0), ("b", 10.0, 5.4, 9.0)]) == []
    assert babt_top.clashes([("a", 10.0, 0.0, 5.0), ("a", 10.0, 2.0, 9.0)]) == []


def test_subcircuits_join_continuations(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n.subckt one a b\n+ c\nx1 a b c two\n.ends\n.subckt two p q r\n.ends\n")
    found = babt_top.subcircuits(path)
    assert found["one"] == (["a", "b", "c"], [("x1", "two", ["a", "b", "c"])])
    assert found["two"] == (["p", "q", "r"], [])
