import math

import pytest

from babt import headroom
from babt.headroom import HeadroomError, Point


def operating_point(**changes):
    values = {"cs": 0.72, "dinp": 0.60, "dfb": 0.58, "y": 0.26, "vdd1": 1.79, "ia": 0.44, "ib": 0.50, "g": 0.47, "g5": 0.53,
              "out": 0.3031, "pcore": 0.3030, "pad": 0.3032, "vdd": 1.80,
              "mux_gds": 5e-3, "bank_gds": 2e-3, "switch_gds": 0.1}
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
    assert values["bank_ron"] == pytest.approx(500.0)
    assert values["offset"] == pytest.approx(3.2e-3)


def test_offset_is_absolute():
    below = headroom.derive(operating_point(pad=0.2990), operating_point(out=0.3040), 0.3, 50e-6)
    above = headroom.derive(operating_point(pad=0.3032), operating_point(out=0.3040), 0.3, 50e-6)
    assert below["offset"] == pytest.approx(1.0e-3)
    assert above["offset"] == pytest.approx(3.2e-3)


# LIMITS
def test_limit_marks_miss():
    values = headroom.derive(operating_point(), operating_point(out=0.3040), 0.3, 50e-6)
    floor = next(limit.value for limit in headroom.LIMITS if limit.key == "cascode_in")
    values["cascode_in"] = floor - 0.001
    point = Point("tt", 0.3, values)
    assert headroom.cell(point, "cascode_in", "", "V", 1, 3) == f"{floor - 0.001:.3f} miss"
    values["cascode_in"] = floor + 0.001
    assert headroom.cell(point, "cascode_in", "", "V", 1, 3) == f"{floor + 0.001:.3f}"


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
    assert values["bank_gds"] == pytest.approx(2e-3)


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


# CORNER LIST AND OUTPUT PATHS
CROSSING = """[[corner]]
name = "ff_lowvdd"
process = "ff"
vdd = 1.62
temp = 125
res = "low"
cap = "low"
params = {vccd = 1.62, vddio = 3.0}
"""


def test_corners_from_another_file(tmp_path):
    (tmp_path / "crossings.toml").write_text(CROSSING)
    corners = headroom.load_corners(tmp_path / "crossings.toml", ["ff_lowvdd"])
    assert corners == {"ff_lowvdd": headroom.Corner("ff_lowvdd", "ff", 125.0, 1.62, "low", "low",
                                                    {"vccd": 1.62, "vddio": 3.0})}
    assert list(headroom.load_corners(names=["ff_hot", "tt"])) == ["ff_hot", "tt"]


def test_unknown_or_no_corner_fails(tmp_path):
    (tmp_path / "crossings.toml").write_text(CROSSING)
    with pytest.raises(HeadroomError, match="ss_cold"):
        headroom.load_corners(tmp_path / "crossings.toml", ["ff_lowvdd", "ss_cold"])
    with pytest.raises(HeadroomError, match="not defined"):
        headroom.load_corners(tmp_path / "crossings.toml", [])


def test_command_refuses_unknown_corner(tmp_path, capsys):
    (tmp_path / "crossings.toml").write_text(CROSSING)
    status = headroom.main(["--limits", str(tmp_path / "crossings.toml"), "--corners", "ff_lowvdd,fs_cold",
                            "--doc", str(tmp_path / "headroom.rst"), "--build", str(tmp_path / "build")])
    assert status == 1
    assert "fs_cold" in capsys.readouterr().err
    assert not (tmp_path / "headroom.rst").exists()
    (tmp_path / "garbled.toml").write_text("[[corner]\n")
    assert headroom.main(["--limits", str(tmp_path / "garbled.toml"), "--doc", str(tmp_path / "headroom.rst")]) == 1


def test_limits_apply_at_a_crossing():
    values = headroom.derive(operating_point(), operating_point(out=0.3040), 0.3, 50e-6)
    values |= {"cascode_in": 0.2, "cascode_fb": 0.2}
    assert headroom.miss_lines([Point("ff_lowvdd", 0.3, values, temp=125.0)]) == []
    values["pair_in"] = 0.05
    assert headroom.cell(Point("ff_lowvdd", 0.3, values, temp=125.0), "pair_in", "", "V", 1, 3) == "0.050 miss"
    assert len(headroom.miss_lines([Point("ff_lowvdd", 0.3, values, temp=125.0)])) == 1


def test_render_names_its_origin_and_folder(tmp_path):
    corners = headroom.load_corners(names=["tt"])
    text = headroom.render([], corners, "``make crossings``", headroom.ROOT / "build" / "crossings" / "headroom")
    assert "Generated by ``make crossings`` from" in text
    assert "(decks in ``build/crossings/headroom/``)" in text
    assert "Generated by ``make headroom`` (``python3 -m babt.headroom``)" in headroom.render([], corners)


# MIRROR DRAINS AGAINST kT/q
def mirror_limit():
    return next(limit for limit in headroom.LIMITS if limit.key == "ia")


def test_mirror_limit_follows_temperature():
    # 4 kT/q is 0.1372 V at 125 C and 0.0804 V at -40 C
    limit = mirror_limit()
    assert limit.bound(125.0) == pytest.approx(0.13723, abs=1e-4)
    assert limit.bound(-40.0) == pytest.approx(0.08035, abs=1e-4)
    assert limit.misses("ff_hot", 0.135, 125.0)
    assert not limit.misses("ss_cold", 0.090, -40.0)
    assert not limit.misses("ff_hot", 0.139, 125.0)


def test_mirror_limit_without_temperature_fails():
    with pytest.raises(HeadroomError):
        mirror_limit().misses("tt", 0.1, None)
    with pytest.raises(HeadroomError):
        mirror_limit().bound(float("nan"))


def test_mirror_miss_names_its_bound():
    values = {key: 1.0 for key, *_ in headroom.COLUMNS}
    values |= {"ia": 0.120, "ib": 0.150, "header": 0.001}
    lines = headroom.miss_lines([Point("fs_hot", 0.75, values, temp=125.0)])
    assert lines == ["- fs_hot at 0.75 V: V(ia) is 0.120 V (limit >= 4 kT/q, 0.137 V)"]
