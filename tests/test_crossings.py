import sys
import tomllib

import pytest

from babt import crossings, headroom
from babt.crossings import CrossingError, Figure
from babt.headroom import Point

STATIC_OUTPUT = """dcsweep ff_lowvdd: gain_error_pct=0.17802
function ff_lowvdd: checks_passed=7
row gain_error, met on the schematic: 0.178021 % (at most 1) at ff_lowvdd
row function_typical, missed on the schematic: 7 (at least 10) at ff_lowvdd
row function, missed on the schematic: 7 (at least 10) at ff_lowvdd
Not a sign-off. Schematic of babt_bias and 3 more; runs in build/crossings/ff_lowvdd/static/spec
"""

STATIC_VALUES = """row,where,value,unit,netlist
gain_error,ff_lowvdd,0.178021,%,schematic
function_typical,ff_lowvdd,7.0,,schematic
function,ff_lowvdd,7.0,,schematic
"""


# CONFIGURATION
def test_config_holds_the_crossings(tmp_path):
    text = crossings.config_text()
    config = tomllib.loads(text)
    assert config["include"] == "signoff/babt.toml"
    assert [corner["name"] for corner in config["corner"]] == ["ff_lowvdd", "ff_hot_highpass", "ss_cold_lowpass",
                                                               "fs_hot_lowpass", "fs_cold"]
    (tmp_path / "crossings.toml").write_text(text)
    names = [corner.name for corner in crossings.CROSSINGS]
    assert list(headroom.load_corners(tmp_path / "crossings.toml", names).values()) == list(crossings.CROSSINGS)
    cold = config["corner"][2]
    assert (cold["process"], cold["temp"], cold["vdd"], cold["res"], cold["cap"]) == ("ss", -40.0, 1.62, "low", "low")
    assert cold["params"] == {"vccd": 1.62, "vddio": 3.0}


def test_crossings_are_not_signoff_corners():
    signoff = headroom.load_corners()
    assert not {corner.name for corner in crossings.CROSSINGS} & set(signoff)


def test_spec_limits_known_answer():
    assert crossings.spec_limits() == {"gain_error": "<= 1", "function": ">= 10", "function_bank_b": ">= 8",
                                       "leakage": "<= 100", "phase_margin": ">= 55"}


def test_spec_limits_missing_row_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain_error"\nmax = 1.0\n')
    with pytest.raises(CrossingError, match="no row function"):
        crossings.spec_limits(tmp_path / "limits.toml")
    with pytest.raises(CrossingError, match="no row leakage"):
        crossings.spec_limits(crossings.LIMITS_FILE)


def test_loop_command_sets_input_and_load(tmp_path):
    command = crossings.sim_command(tmp_path / "crossings.toml", "ss_cold_lowpass", "loop_0.75")
    assert command[:5] == ["signoff", "sim", str(tmp_path / "crossings.toml"), "loop", "--corner"]
    assert command[command.index("--corner") + 1] == "ss_cold_lowpass"
    assert [command[i + 1] for i, word in enumerate(command) if word == "--at"] == ["vin=0.75", "cload=15p"]
    assert command[-2:] == ["--out", str(tmp_path / "ss_cold_lowpass" / "loop_0.75")]
    assert command[command.index("-j") + 1] == "1"
    assert "--schematic" not in command
    assert "--schematic" in crossings.sim_command(tmp_path / "crossings.toml", "ss_cold_lowpass", "static", True)


def test_extracted_cells_from_the_configuration(tmp_path):
    (tmp_path / "babt.toml").write_text('[[cell]]\nname = "babt_core"\nlayout = "core.gds"\n\n'
                                        '[[cell]]\nname = "babt_mux8"\nschematic = "mux.spice"\n')
    assert crossings.extracted_cells(tmp_path / "babt.toml") == ["babt_core"]
    (tmp_path / "babt.toml").write_text("[library]\n")
    assert crossings.extracted_cells(tmp_path / "babt.toml") == []


# SIGNOFF OUTPUT
def test_row_statuses_known_answer():
    statuses = crossings.row_statuses(STATIC_OUTPUT)
    assert statuses["gain_error"] == ("met", "0.178021 % (at most 1) at ff_lowvdd")
    assert statuses["function"][0] == "missed"
    assert len(statuses) == 3


def test_row_statuses_not_measured():
    statuses = crossings.row_statuses("row phase_margin, not measured: 1 of 1 runs gave no value: no line\n")
    assert statuses == {"phase_margin": ("not measured", "1 of 1 runs gave no value: no line")}


@pytest.mark.parametrize("text", ["row gain_error met: 0.1\n", "row gain_error, passed: 0.1\n",
                                  "row gain_error, met: 0.1\nrow gain_error, missed: 2\n"])
def test_row_statuses_garbled_fails(text):
    with pytest.raises(CrossingError):
        crossings.row_statuses(text)


def test_row_values_known_answer(tmp_path):
    (tmp_path / "values.csv").write_text(STATIC_VALUES)
    values = crossings.row_values(tmp_path / "values.csv")
    assert values == {"gain_error": pytest.approx(0.178021), "function_typical": 7.0, "function": 7.0}
    (tmp_path / "values.csv").write_text(STATIC_VALUES.replace("schematic", "layout"))
    assert crossings.row_values(tmp_path / "values.csv")["gain_error"] == pytest.approx(0.178021)


HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("text", ["", "name,value\ngain_error,0.1\n", STATIC_VALUES + "gain_error,ff_lowvdd,0.2,%,schematic\n",
                                  HEADER + "gain_error,ff_lowvdd,,%,schematic\n", HEADER + "gain_error,ff_lowvdd,nan,%,schematic\n",
                                  HEADER + "gain_error\n", HEADER + "gain_error,ff_lowvdd,0.2,%,drawn\n",
                                  HEADER + "gain_error,ff_lowvdd,0.2,%\n"])
def test_row_values_garbled_fails(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(CrossingError):
        crossings.row_values(tmp_path / "values.csv")


def test_row_values_missing_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="wrote no"):
        crossings.row_values(tmp_path / "values.csv")


def test_figures_take_signoff_verdicts(tmp_path):
    (tmp_path / "values.csv").write_text(STATIC_VALUES)
    found = crossings.figures(crossings.row_statuses(STATIC_OUTPUT), crossings.row_values(tmp_path / "values.csv"),
                              ["gain_error", "function", "phase_margin"])
    assert found["gain_error"] == Figure(pytest.approx(0.178021), "met")
    assert found["function"].text(0) == "7 missed"
    assert found["phase_margin"].text(1) == "failed"
    assert "no row phase_margin" in found["phase_margin"].error


def test_figures_without_value_or_verdict_fail():
    found = crossings.figures({"gain_error": ("met", "0.1 %"), "function": ("not measured", "run failed")},
                              {"function": 10.0}, ["gain_error", "function"])
    assert found["gain_error"].text(3) == "failed"
    assert found["function"].text(0) == "failed"
    assert "run failed" in found["function"].error


# RUNS
def fake_signoff(tmp_path, returncode, output=STATIC_OUTPUT, values=STATIC_VALUES):
    out = tmp_path / "ff_lowvdd" / "static"
    script = (f"import pathlib, sys\nspec = pathlib.Path({str(out)!r}) / 'spec'\nspec.mkdir(parents=True, exist_ok=True)\n"
              f"(spec / 'values.csv').write_text({values!r})\nprint({output!r}, end='')\nsys.exit({returncode})\n")
    return [sys.executable, "-c", script], out


def test_run_with_missed_rows_is_read(tmp_path):
    command, out = fake_signoff(tmp_path, 1)
    found = crossings.run_signoff(command, out, ["gain_error", "function"])
    assert found["gain_error"].text(3) == "0.178 met"
    assert found["function"].text(0) == "7 missed"
    assert "row function, missed" in (out.parent / "static.log").read_text()


def test_run_that_could_not_start_fails_every_row(tmp_path):
    command, out = fake_signoff(tmp_path, 2)
    found = crossings.run_signoff(command, out, ["gain_error", "function"])
    assert [figure.text(3) for figure in found.values()] == ["failed", "failed"]
    assert "returned 2" in found["gain_error"].error


def test_run_without_values_fails(tmp_path):
    command, out = fake_signoff(tmp_path, 0, values="")
    found = crossings.run_signoff(command, out, ["gain_error"])
    assert found["gain_error"].text(3) == "failed"


# DOCUMENT
def point(corner, vin, **changes):
    values = {limit.key: (limit.value + 1.0 if limit.sense == "min" else limit.value - 0.01) for limit in headroom.LIMITS}
    values.update(changes)
    return Point(corner, vin, values, temp=125.0)


def test_headroom_misses_counted_per_crossing():
    points = [point("ff_lowvdd", 0.3, pair_in=0.05, sink=0.1), point("ff_lowvdd", 0.75),
              point("ss_cold_lowpass", 0.3), point("ss_cold_lowpass", 0.75, cascode_fb=0.01)]
    assert crossings.headroom_misses(points, "ff_lowvdd") == "2"
    assert crossings.headroom_misses(points, "ss_cold_lowpass") == "1"
    assert crossings.headroom_misses(points[::-1], "ff_lowvdd") == "2"


def test_headroom_failed_point_is_failed():
    points = [point("fs_hot_lowpass", 0.3), Point("fs_hot_lowpass", 0.75, None, "ngspice returned 1", temp=125.0)]
    assert crossings.headroom_misses(points, "fs_hot_lowpass") == "failed"
    assert crossings.headroom_misses(points, "ff_lowvdd") == "failed"


def test_render_marks_failures_and_its_origin():
    corners = crossings.CROSSINGS[:1]
    results = {"ff_lowvdd": {"gain error (%)": Figure(0.178, "met"), "function (checks of 10)": Figure(7.0, "missed"),
                             "bank B reads (of 8)": Figure(8.0, "met"), "leakage (uV)": Figure(0.27, "met"),
                             "PM at 0.3 V (deg)": Figure(error="not measured: timed out"),
                             "PM at 0.75 V (deg)": Figure(49.58, "missed")}}
    points = [point("ff_lowvdd", 0.3), point("ff_lowvdd", 0.75)]
    commands = [crossings.sim_command(crossings.BUILD / "crossings.toml", "ff_lowvdd", "static")]
    text = crossings.render(corners, points, results, commands, crossings.spec_limits(), 3.0, ["babt_core"])
    assert "generated by ``make crossings``" in text
    assert "They simulate babt_core from its extracted layout and every other cell from its schematic." in text
    plain = crossings.render(corners, points, results, commands, crossings.spec_limits(), 3.0, [])
    assert "They simulate every cell from its schematic." in plain
    row = next(line for line in text.splitlines() if line.startswith("ff_lowvdd  "))
    assert row.split()[1:] == ["ff", "125", "1.62", "low", "1.62", "3"]
    row = [line for line in text.splitlines() if line.startswith("ff_lowvdd ")][-1]
    assert row.split()[1:] == ["0.178", "met", "7", "missed", "8", "met", "0.27", "met", "failed", "49.6", "missed", "0"]
    assert "- ff_lowvdd PM at 0.3 V (deg): not measured: timed out" in text
    assert "- ff_lowvdd: PM at 0.75 V (deg) is 49.6 (limit >= 55)" in text
    assert "- ff_lowvdd: function (checks of 10) is 7 (limit >= 10)" in text
    assert ("signoff sim build/crossings/crossings.toml dcsweep function leakage --corner ff_lowvdd -j 1 "
            "--out build/crossings/ff_lowvdd/static") in text
