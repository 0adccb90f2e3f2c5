import math

import pytest

from babt import headroom
from babt.headroom import HeadroomError, Point


def operating_point(**changes):
    values = {"cs": 0.72, "dinp": 0.60, "dfb": 0.58, "y": 0.26, "vdd1": 1.79, "ia": 0.44, "ib": 0.50,
              "out": 0.3031, "pcore": 0.3030, "pad": 0.3032, "vdd": 1.80,
              "mux_n_gds": 4e-3, "mux_p_gds": 1e-3, "switch_n_gds": 0.08, "switch_p_gds": 0.02}
    values.update(changes)
    return values


def print_text(values):
    return "\n".join(f"h_{key} = {value:.10e}" for key, value in values.items()) + "\n"


def write_point(folder, name, zero, forced):
    (folder / f"{name}.zero.txt").write_text(print_text(zero))
    (folder / f"{name}.forced.txt").write_text(print_text(forced))


# ON-RESISTANCE
def test_on_resistance_from_two_points():
    # 0.1 mV offset at no current, 2.6 mV at 50 uA
    assert headroom.on_resistance((0.0, 1e-4), (50e-6, 2.6e-3)) == pytest.approx(50.0, rel=1e-9)


def test_on_resistance_either_order():
    forward = headroom.on_resistance((0.0, 1e-4), (50e-6, 2.6e-3))
    backward = headroom.on_resistance((50e-6, 2.6e-3), (0.0, 1e-4))
    assert forward == pytest.approx(backward, rel=1e-12)


def test_on_resistance_negative_slope_fails():
    with pytest.raises(HeadroomError):
        headroom.on_resistance((0.0, 2.6e-3), (50e-6, 1e-4))


def test_on_resistance_same_current_fails():
    with pytest.raises(HeadroomError):
        headroom.on_resistance((50e-6, 1e-4), (50e-6, 2.6e-3))


def test_on_resistance_nan_fails():
    with pytest.raises(HeadroomError):
        headroom.on_resistance((0.0, math.nan), (50e-6, 2.6e-3))


def test_parallel_resistance():
    assert headroom.parallel_resistance(4e-3, 1e-3) == pytest.approx(200.0, rel=1e-9)
    assert headroom.parallel_resistance(1e-3, 4e-3) == pytest.approx(200.0, rel=1e-9)


@pytest.mark.parametrize("conductances", [(0.0, 0.0), (-1e-3, 2e-3), (math.inf, 1e-3), ()])
def test_parallel_resistance_refuses(conductances):
    with pytest.raises(HeadroomError):
        headroom.parallel_resistance(*conductances)


# DERIVATION
def test_derive_known_point():
    zero = operating_point()
    forced = operating_point(out=0.3030 + 1e-4 + 50e-6 * 40.0)
    values = headroom.derive(zero, forced, 0.3, 50e-6)
    assert values["pair_in"] == pytest.approx(0.12)
    assert values["pair_fb"] == pytest.approx(0.14)
    assert values["cascode_in"] == pytest.approx(0.10)
    assert values["cascode_fb"] == pytest.approx(0.14)
    assert values["sink"] == pytest.approx(0.26)
    assert values["tail"] == pytest.approx(1.07)
    assert values["header"] == pytest.approx(0.01)
    assert values["tail_header"] == pytest.approx(1.08)
    assert values["switch_ron"] == pytest.approx(40.0, rel=1e-6)
    assert values["switch_ron_gds"] == pytest.approx(10.0)
    assert values["mux_ron"] == pytest.approx(200.0)
    assert values["offset"] == pytest.approx(3.2e-3)


def test_offset_is_absolute():
    below = headroom.derive(operating_point(pad=0.2990), operating_point(out=0.3040), 0.3, 50e-6)
    above = headroom.derive(operating_point(pad=0.3032), operating_point(out=0.3040), 0.3, 50e-6)
    assert below["offset"] == pytest.approx(1.0e-3)
    assert above["offset"] == pytest.approx(3.2e-3)


# LIMITS
def test_limit_marks_miss():
    values = headroom.derive(operating_point(), operating_point(out=0.3040), 0.3, 50e-6)
    values["cascode_in"] = 0.079
    point = Point("tt", 0.3, values)
    assert headroom.cell(point, "cascode_in", "", "V", 1, 3) == "0.079 miss"
    values["cascode_in"] = 0.081
    assert headroom.cell(point, "cascode_in", "", "V", 1, 3) == "0.081"


def test_header_limit_only_at_ss_cold():
    values = headroom.derive(operating_point(vdd1=1.77), operating_point(out=0.3040), 0.75, 50e-6)
    assert values["header"] == pytest.approx(0.03)
    assert headroom.cell(Point("ss_cold", 0.75, values), "header", "", "V", 1, 3).endswith("miss")
    assert not headroom.cell(Point("tt", 0.75, values), "header", "", "V", 1, 3).endswith("miss")


def test_failed_point_shows_failed():
    rows = headroom.table([Point("ff_hot", 0.3, None, "no DC operating point")], headroom.VOLTAGE_TABLE)
    assert "failed" in rows[-2]


# NGSPICE OUTPUT
def test_parse_print_reads_values():
    values = headroom.parse_print(print_text(operating_point()))
    assert values["cs"] == pytest.approx(0.72)
    assert values["mux_p_gds"] == pytest.approx(1e-3)


def test_parse_print_missing_value_fails():
    values = operating_point()
    del values["dfb"]
    with pytest.raises(HeadroomError, match="dfb"):
        headroom.parse_print(print_text(values))


@pytest.mark.parametrize("text", ["h_cs = 7.2e-01junk\n", "Error: no such vector\n", "h_cs = nan\n",
                                  "h_cs = 0.7\nh_cs = 0.7\n", ""])
def test_parse_print_garbled_fails(text):
    with pytest.raises(HeadroomError):
        headroom.parse_print(text + print_text({key: 0.5 for key in headroom.PROBES if key != "cs"}))


def test_transient_op_fails():
    with pytest.raises(HeadroomError, match="transient"):
        headroom.check_log("Note: Starting dynamic gmin stepping\nTransient op started\nTransient op finished successfully\n")


def test_ngspice_error_fails():
    with pytest.raises(HeadroomError):
        headroom.check_log("Warning from checkvalid: vector xdut.pcore is not available or has zero length.\n")


def test_read_point_missing_file_fails(tmp_path):
    (tmp_path / "tt_vin0.30.zero.txt").write_text(print_text(operating_point()))
    with pytest.raises(HeadroomError, match="forced"):
        headroom.read_point(tmp_path, "tt_vin0.30", "Note: Dynamic gmin stepping completed\n")


def test_read_point_reads_both_steps(tmp_path):
    write_point(tmp_path, "tt_vin0.30", operating_point(), operating_point(out=0.3040))
    steps = headroom.read_point(tmp_path, "tt_vin0.30", "Note: Dynamic gmin stepping completed\n")
    assert steps["forced"]["out"] == pytest.approx(0.3040)
    assert steps["zero"]["out"] == pytest.approx(0.3031)


# DECK AND MODELS
def test_deck_forces_current_and_saves_probes(tmp_path):
    corner = headroom.load_corners()["tt"]
    deck = headroom.build_deck(corner, 0.75, tmp_path)
    assert "vch3 src3 0 0.75\n" in deck
    assert f"alter ipull dc={headroom.FORCED_CURRENT:g}\n" in deck
    assert deck.count("\nop\n") == 2
    saved = next(line for line in deck.splitlines() if line.startswith("save "))
    assert all(probe in saved.split() for probe in headroom.PROBES.values())


def test_passive_corner_swapped():
    corners = headroom.load_corners()
    cold = "\n".join(headroom.model_lines(corners["ss_cold"]))
    assert "parameters_fet_ss.spice" in cold
    assert "parameters_res_high.spice" in cold and "parameters_cap_high.spice" in cold
    assert "rescap/res_high__cap_high.spice" in cold
    assert "res_nom" not in cold and "res_typical" not in cold
    hot = "\n".join(headroom.model_lines(corners["ff_hot"]))
    assert "parameters_res_low.spice" in hot and "res_low__cap_low" in hot
    typical = "\n".join(headroom.model_lines(corners["tt"]))
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical" in typical
