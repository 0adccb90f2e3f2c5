import pytest

from babt.bootstrapbench import BenchError, buffer_prefix, pair_vds

CORE = "xdut.xtop.xpath.xcore"


def test_schematic_and_extracted_nets_are_told_apart(tmp_path):
    assert buffer_prefix("analog/babt_core.spice") == f"{CORE}.xbuf."
    extracted = tmp_path / "core.spice"
    extracted.write_text(".subckt babt_core vdd vss inp\nX0 xbuf_dinp inp xbuf_cs xbuf_cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5\n.ends\n")
    assert buffer_prefix(extracted) == f"{CORE}.xbuf_"
    extracted.write_text(".subckt other a\n.ends\n")
    with pytest.raises(BenchError, match="no babt_core"):
        buffer_prefix(extracted)


def test_pair_vds_is_the_lower_side_in_both_orders():
    prefix = "p."
    assert pair_vds({"p.cs": 0.80, "p.dinp": 0.65, "p.dfb": 0.70}, prefix) == pytest.approx(0.10)
    assert pair_vds({"p.cs": 0.80, "p.dinp": 0.70, "p.dfb": 0.65}, prefix) == pytest.approx(0.10)
    with pytest.raises(KeyError):
        pair_vds({"p.cs": 0.80, "p.dinp": 0.70}, prefix)
