import math

import numpy as np
import pytest

from babt import gmid

LENGTH = 2.0
STEP = 0.01


def synthetic_rows():
    # gm/ID falls linearly from 25 (|VDS| 0.2 V) or 30 (|VDS| 0.9 V); id/W = 2 VGS + 0.1 uA/um
    vgs = np.round(np.arange(0, 1.8 + STEP / 2, STEP), 6)
    rows = []
    for vds, top, vth in ((0.2, 25.0, 0.4), (0.9, 30.0, 0.35)):
        gm_id = top - 10 * vgs
        id_per_w = 2 * vgs + 0.1
        gm = gm_id * id_per_w * 1e-6 * 5
        gds = gm / (40 + 100 * vds)
        cgg = np.full_like(vgs, 1e-14)
        ft = gm / (2 * math.pi * cgg)
        rows.append(np.column_stack([vgs, np.full_like(vgs, vds), id_per_w, gm, gds, gm_id,
                                     np.full_like(vgs, vth), ft, cgg]))
    return np.vstack(rows)


@pytest.fixture
def table_file(tmp_path):
    corner = gmid.Corner("tt", "tt", 25.0, 1.8)
    path = tmp_path / "tt" / "nfet_01v8_L2.csv"
    gmid.write_table(path, synthetic_rows(), "nfet_01v8", corner, LENGTH)
    return path


# LOOKUP
def test_gm_id_lookup_low_vds(table_file):
    point = gmid.lookup(gmid.read_table(table_file), 0.2, gm_id=15)
    assert point["vgs"] == pytest.approx(1.0, abs=1e-9)
    assert point["id_per_w"] == pytest.approx(2.1, rel=1e-9)
    assert point["vov"] == pytest.approx(0.6, abs=1e-9)
    assert point["gm_gds"] == pytest.approx(60.0, rel=1e-5)
    assert point["ft"] == pytest.approx(15 * 2.1e-6 * 5 / (2 * math.pi * 1e-14), rel=1e-6)


def test_gm_id_lookup_between_grid_points(table_file):
    point = gmid.lookup(gmid.read_table(table_file), 0.2, gm_id=17.45)
    assert point["vgs"] == pytest.approx(0.755, abs=1e-9)
    assert point["id_per_w"] == pytest.approx(1.61, rel=1e-9)


def test_gm_id_lookup_high_vds_uses_its_own_curve(table_file):
    point = gmid.lookup(gmid.read_table(table_file), 0.9, gm_id=15)
    assert point["vgs"] == pytest.approx(1.5, abs=1e-9)
    assert point["id_per_w"] == pytest.approx(3.1, rel=1e-9)
    assert point["vov"] == pytest.approx(1.15, abs=1e-9)
    assert point["gm_gds"] == pytest.approx(130.0, rel=1e-5)


def test_id_per_w_lookup(table_file):
    table = gmid.read_table(table_file)
    point = gmid.lookup(table, 0.2, id_per_w=2.1)
    assert point["vgs"] == pytest.approx(1.0, abs=1e-9)
    assert point["gm_id"] == pytest.approx(15.0, rel=1e-9)
    between = gmid.lookup(table, 0.2, id_per_w=1.6)
    assert between["vgs"] == pytest.approx(0.75, abs=1e-3)


def test_inversion_coefficient(table_file):
    # plateau 25, half at VGS 1.25 where id/W = 2.6 uA/um, so Ispec = 2.6e-6 * 2 / 2 A
    point = gmid.lookup(gmid.read_table(table_file), 0.2, gm_id=15)
    assert point["ispec"] == pytest.approx(2.6e-6, rel=1e-9)
    assert point["ic"] == pytest.approx(2.1 * LENGTH / 2.6, rel=1e-9)
    assert point["n"] == pytest.approx(1 / (25 * gmid.BOLTZMANN_OVER_Q * 298.15), rel=1e-9)


def test_out_of_range_fails(table_file):
    table = gmid.read_table(table_file)
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 0.2, gm_id=26)
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 0.2, gm_id=5)
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 0.2, id_per_w=10)
    with pytest.raises(gmid.TableError):
        gmid.lookup(table, 0.5, gm_id=15)


def test_hump_takes_lowest_crossing():
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    curve = {"vgs": vgs, "gm_id": np.array([30.0, 20.0, 14.0, 18.0, 10.0, 5.0]),
             "id_per_w": vgs + 1}
    point = gmid.point_at_gm_id(curve, 16)
    assert point["vgs"] == pytest.approx(0.1 + 4 / 6 * 0.1, abs=1e-12)
    assert point["crossings"] == 2


# BAD FILES
def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.read_table(tmp_path / "tt" / "nfet_01v8_L2.csv")


def test_show_on_missing_table_returns_error(tmp_path):
    status = gmid.main(["--root", str(tmp_path), "show", "nfet_01v8", "2", "--gmid", "15"])
    assert status == 1


@pytest.mark.parametrize("damage", ["header", "number", "row", "empty", "nan"])
def test_garbled_table_fails(table_file, damage):
    lines = table_file.read_text().splitlines()
    if damage == "header":
        lines[1] = lines[1].replace("gm_id", "gm")
    elif damage == "number":
        lines[10] = lines[10].replace("e", "x", 1)
    elif damage == "row":
        lines[10] = lines[10].rsplit(",", 1)[0]
    elif damage == "empty":
        lines = lines[:2]
    else:
        lines[10] = "nan" + lines[10][lines[10].index(","):]
    table_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.read_table(table_file)


# MISMATCH
def test_sigma_from_kit_parameter():
    value, coefficient, factor = gmid.vth_sigma("pfet_01v8_lvt", 5, 0.5)
    assert coefficient == pytest.approx(1.089e-2)
    assert factor == 1.0
    assert value == pytest.approx(1.089e-2 / math.sqrt(2.5), rel=1e-9)


def test_sigma_geometry_factor_nfet():
    value, coefficient, factor = gmid.vth_sigma("nfet_01v8", 5, 0.5)
    expected = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 5 + 0.965) * (0.001 * 56 / 2.5 + 0.999)
    assert factor == pytest.approx(expected, rel=1e-9)
    assert value == pytest.approx(3.356e-3 * expected / math.sqrt(2.5), rel=1e-9)
