import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from babt import trimbench
from babt.ngspice import NgspiceError
from babt.trimbench import (BenchError, TrimBench, analysis_temperature, check_levels, check_repeat,
                            check_sources_alone, corner_from_environment, deck, evaluate, instantiated, kit_cells,
                            offset_mv, parameter_sources, range_ends, run, shifter_levels, subcircuits,
                            without_subcircuits)

ROOT = Path(__file__).parent.parent


def rails(code, vdd=1.8):
    return {node: vdd if high else 0.0 for node, high in shifter_levels(code).items()}


# SHIFTER LEVELS

def test_levels_follow_code_and_channel():
    levels = shifter_levels(0b10110)
    assert [levels[f"xdut.xtop.t{bit}"] for bit in range(5)] == [False, True, True, False, True]
    assert [levels[f"xdut.xtop.t_b{bit}"] for bit in range(5)] == [True, False, False, True, False]
    assert [levels[f"xdut.xtop.en{channel}"] for channel in range(16)] == [c == 3 for c in range(16)]
    assert [levels[f"xdut.xtop.en_n{channel}"] for channel in range(16)] == [c != 3 for c in range(16)]
    assert levels["xdut.xtop.sel_a"] is True and levels["xdut.xtop.sel_b"] is False
    assert levels["xdut.xtop.pd_vdd"] is False and levels["xdut.xtop.pd_b"] is True
    assert levels["xdut.xtop.oe"] is True and levels["xdut.xtop.oe_b"] is False
    assert levels["xdut.xtop.boost_vdd"] is False and levels["xdut.xtop.boost_b"] is True
    assert len(levels) == 52


def test_levels_at_rails_pass():
    check_levels(rails(16), 16, 1.8)
    near = rails(5, 1.62)
    near["xdut.xtop.en3"] -= 0.04
    near["xdut.xtop.t_b1"] += 0.04
    check_levels(near, 5, 1.62)


def test_metastable_latch_fails():
    volts = rails(16)
    volts["xdut.xtop.en3"] = 0.9
    with pytest.raises(BenchError, match=r"xdut\.xtop\.en3 = 0\.9"):
        check_levels(volts, 16, 1.8)
    volts = rails(16)
    volts["xdut.xtop.pd_vdd"] = 0.1
    with pytest.raises(BenchError, match="pd_vdd"):
        check_levels(volts, 16, 1.8)


def test_wrong_bit_fails():
    with pytest.raises(BenchError, match=r"xdut\.xtop\.t0 = 0 V"):
        check_levels(rails(16), 17, 1.8)
    with pytest.raises(BenchError, match=r"xdut\.xtop\.t0 = 1\.8"):
        check_levels(rails(17), 16, 1.8)


def test_rails_of_another_supply_fail():
    with pytest.raises(BenchError, match="off their rails"):
        check_levels(rails(16, 1.8), 16, 1.62)


def test_missing_or_nan_level_fails():
    volts = rails(16)
    del volts["xdut.xtop.oe"]
    with pytest.raises(BenchError, match=r"xdut\.xtop\.oe not read"):
        check_levels(volts, 16, 1.8)
    volts = rails(16)
    volts["xdut.xtop.t4"] = math.nan
    with pytest.raises(BenchError, match=r"xdut\.xtop\.t4 not read"):
        check_levels(volts, 16, 1.8)


# TEMPERATURE, REPEAT AND OFFSET

def test_temperature_read_from_op():
    lines = ["Note: Starting dynamic gmin stepping", "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000"]
    assert analysis_temperature(lines) == -40.0
    assert analysis_temperature(["Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"] * 2) == 125.0


def test_temperature_missing_or_twice_fails():
    with pytest.raises(BenchError, match="0 temperatures"):
        analysis_temperature(["Note: Dynamic gmin stepping completed"])
    with pytest.raises(BenchError, match="2 temperatures"):
        analysis_temperature(["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
                              "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"])


def test_repeat_reading():
    check_repeat(15, 0.6001630, 0.6001635)
    with pytest.raises(BenchError, match="mismatch sample did not hold"):
        check_repeat(15, 0.6001630, 0.6001650)
    with pytest.raises(BenchError, match="mismatch sample did not hold"):
        check_repeat(15, 0.6001650, 0.6001630)
    with pytest.raises(BenchError):
        check_repeat(15, 0.6, math.nan)
    with pytest.raises(BenchError, match="from scratch and 0.6000020 V in a fresh load"):
        check_repeat(0, 0.6, 0.600002, "from scratch", "in a fresh load")


def test_offset_both_signs():
    assert offset_mv(0.6012) == pytest.approx(1.2, abs=1e-9)
    assert offset_mv(0.5988) == pytest.approx(1.2, abs=1e-9)
    assert offset_mv(0.6) == 0.0
    with pytest.raises(BenchError):
        offset_mv(math.nan)


# ENDS OF THE RANGE

def test_range_ends_known_answer():
    figures = range_ends({0: 0.5907, 16: 0.6003, 31: 0.6093})
    assert figures["code0_mv"] == pytest.approx(-9.3, abs=1e-9)
    assert figures["code31_mv"] == pytest.approx(9.3, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(0.6, abs=1e-9)


def test_range_ends_inverted_trim():
    figures = range_ends({31: 0.5950, 0: 0.6136})
    assert figures["code0_mv"] == pytest.approx(13.6, abs=1e-9)
    assert figures["code31_mv"] == pytest.approx(-5.0, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(-0.6, abs=1e-9)
    assert figures == range_ends({0: 0.6136, 31: 0.5950})


@pytest.mark.parametrize("readings", [{0: 0.59}, {31: 0.61}, {}, {0: math.nan, 31: 0.61}, {0: 0.59, 31: "0.61"},
                                      {0: 0.59, 31: None}, {0: True, 31: 0.61}])
def test_range_ends_missing_or_garbled_fails(readings):
    with pytest.raises(BenchError, match="not a pad voltage"):
        range_ends(readings)


# SOURCES OF THE PARAMETERS

def test_parameter_sources_of_the_fixture():
    sources = parameter_sources((ROOT / "benches" / "trim.spice").read_text().splitlines())
    assert sources == {"vdd": "vdd", "vcc": "vccd", "vio": "vddio", "vhi": "vccd",
                       **{f"vt{bit}": f"code{bit}*vccd" for bit in range(5)}}


def test_parameter_sources_take_dc_values_at_the_top_only():
    lines = ["vsrc src 0 dc {vin} ac 1", "vfix a 0 0.6", "ibias 0 b {iref}", ".subckt cell a", "vin a 0 {vx}", ".ends",
             "vpwl c 0 pwl(0 0 1u {vdd})", "vac d 0 dc 0 ac {vdd_ac}"]
    assert parameter_sources(lines) == {"vsrc": "vin", "ibias": "iref"}


def test_evaluate_expressions_of_the_benches():
    values = {"code0": 1, "code1": 0, "vdd": 1.8, "vccd": 1.62}
    assert evaluate("code0*vccd", values) == pytest.approx(1.62)
    assert evaluate("(1-code0)*vdd", values) == 0.0
    assert evaluate("(1 - code1) * VDD / 2 + -0.1", values) == pytest.approx(0.8)
    with pytest.raises(BenchError, match="needs vddio"):
        evaluate("vddio", values)
    for bad in ("sqrt(vdd)", "vdd**2", "vdd > 1", "1/0", "vdd +", "'a'"):
        with pytest.raises(BenchError):
            evaluate(bad, values)


# DECK ASSEMBLY

@pytest.fixture
def files(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (tmp_path / "top.spice").write_text(".include cells/leaf.spice\n.subckt top a b\nx1 a m leaf\n+ \nx2 m b leaf\n.ends\n")
    (tmp_path / "fixture.spice").write_text(".include top.spice\nv1 in 0 1\nxdut in 0\n+ top\n.end\n")
    (tmp_path / "netlist.spice").write_text("* cells\n.subckt LEAF a b\nr1 a b 2k\n.ends\n")
    (tmp_path / "header.spice").write_text(".temp 25\n.param vdd=1.8 vccd=1.8 vddio=3.3\n")
    return tmp_path


def test_deck_drops_the_cells_of_the_netlist(files):
    lines = deck(files / "header.spice", files / "netlist.spice", files / "fixture.spice")
    assert lines[1:3] == [f".include {files / 'header.spice'}", f".include {files / 'netlist.spice'}"]
    assert "r1 a b 1k" not in lines
    assert ".subckt top a b" in lines and "xdut in 0 top" in lines
    assert ".end" not in lines
    assert lines[-1].startswith(".save v(pad) v(vdd) v(vccd) v(vddio) xdut.xtop.en0")


def test_subcircuit_helpers():
    lines = [".subckt a x", "r1 x 0 1", ".ends", ".SUBCKT B y", "xa y a", ".ends b", "xb n B w=1"]
    assert subcircuits(lines) == {"a", "b"}
    assert without_subcircuits(lines, {"a"}) == lines[3:]
    assert without_subcircuits(lines, {"b"}) == lines[:3] + lines[6:]
    assert instantiated(lines) == {"a", "b"}
    with pytest.raises(BenchError, match="no .ends"):
        without_subcircuits([".subckt a x", "r1 x 0 1"], {"a"})


def test_deck_refuses_models_in_the_fixture(files):
    (files / "fixture.spice").write_text(".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include top.spice\n")
    with pytest.raises(BenchError, match="models to the header"):
        deck(files / "header.spice", files / "netlist.spice", files / "fixture.spice")


def test_deck_refuses_missing_or_empty_inputs(files):
    with pytest.raises(BenchError, match="is not a file"):
        deck(files / "header.spice", files / "none.spice", files / "fixture.spice")
    with pytest.raises(BenchError, match="is not a file"):
        deck(files / "none.spice", files / "netlist.spice", files / "fixture.spice")
    (files / "empty.spice").write_text("* nothing\n")
    with pytest.raises(BenchError, match="defines no subcircuit"):
        deck(files / "header.spice", files / "empty.spice", files / "fixture.spice")
    (files / "top.spice").write_text(".include cells/gone.spice\n")
    with pytest.raises(BenchError, match="gone.spice"):
        deck(files / "header.spice", files / "netlist.spice", files / "fixture.spice")


def test_kit_cells_only_those_asked():
    lines = kit_cells({"sky130_fd_sc_hd__inv_2", "sky130_fd_pr__nfet_01v8", "babt_top"})
    assert subcircuits(lines) == {"sky130_fd_sc_hd__inv_2"}
    assert len(lines) == 6
    with pytest.raises(BenchError, match="defines no sky130_fd_sc_hd__inv_99"):
        kit_cells({"sky130_fd_sc_hd__inv_99"})


# ENVIRONMENT

def corner_environment(folder, **changes):
    environ = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "netlist.spice"),
               "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "ff_hot", "SIGNOFF_SEED": "3",
               "SIGNOFF_VDD": "1.98", "SIGNOFF_TEMP": "125", "SIGNOFF_VCCD": "1.62", "SIGNOFF_VDDIO": "3.6"}
    environ.update(changes)
    return {name: value for name, value in environ.items() if value is not None}


def test_corner_from_environment(tmp_path):
    corner = corner_from_environment(corner_environment(tmp_path))
    assert corner["supplies"] == {"vdd": 1.98, "vccd": 1.62, "vddio": 3.6}
    assert corner["temp"] == 125.0
    assert corner["name"] == "ff_hot seed 3"


def test_corner_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_VCCD not set"):
        corner_from_environment(corner_environment(tmp_path, SIGNOFF_VCCD=None))
    with pytest.raises(BenchError, match="SIGNOFF_HEADER not set"):
        corner_from_environment(corner_environment(tmp_path, SIGNOFF_HEADER=""))
    with pytest.raises(BenchError, match="not a number"):
        corner_from_environment(corner_environment(tmp_path, SIGNOFF_TEMP="hot"))
    with pytest.raises(BenchError, match="SIGNOFF_VDD is nan"):
        corner_from_environment(corner_environment(tmp_path, SIGNOFF_VDD="nan"))
    with pytest.raises(BenchError, match="is not a folder"):
        corner_from_environment(corner_environment(tmp_path, SIGNOFF_DIR=str(tmp_path / "gone")))


# WHOLE RUN ON A STAND-IN CIRCUIT
# The stand-in's pad is 0.6 V + OFFSET + STEP (code - 15.5) + v(drift), where v(drift) is 1 mV at 27 C
# and rises 2 % a kelvin, and its shifter outputs follow the bits and VDD. Its analog path is a divider,
# so the fixture is loaded a second time with that node set.

OFFSET, STEP = -3.03e-3, 0.6e-3


def drift(temp):
    return 1e-3 * (1 + 0.02 * (temp - 27))


def stand_in(folder, metastable=None, offset=OFFSET):
    shifters = []
    for channel in range(16):
        on = channel == 3
        shifters += [f"een{channel} en{channel} 0 vdd 0 {int(on)}", f"eenn{channel} en_n{channel} 0 vdd 0 {int(not on)}"]
    shifters += ["esela sel_a 0 vdd 0 1", "eselab sel_a_b 0 vdd 0 0", "eselb sel_b 0 vdd 0 0", "eselbb sel_b_b 0 vdd 0 1"]
    shifters += ["eoe oe 0 vdd 0 1", "eoeb oe_b 0 vdd 0 0", "epdb pd_b 0 vdd 0 1", "epd pd_vdd 0 vdd 0 0",
                 "eboostb boost_b 0 vdd 0 1", "eboost boost_vdd 0 vdd 0 0"]
    for bit in range(5):
        shifters += [f"bn{bit} n{bit} 0 v=v(b{bit})/v(vccd)", f"bt{bit} t{bit} 0 v=v(n{bit})*v(vdd)",
                     f"etb{bit} t_b{bit} 0 vdd t{bit} 1"]
    if metastable:
        shifters = [line if line.split()[1] != metastable else f"e{metastable} {metastable} 0 vdd 0 0.5" for line in shifters]
    gains = " ".join(f"{STEP * 2 ** bit:.6g}" for bit in range(5))
    (folder / "netlist.spice").write_text("\n".join([
        ".subckt fake_path vdd", "rup vdd middle 1k", "rdown middle 0 1k", ".ends",
        ".subckt fake_top vdd vccd b0 b1 b2 b3 b4 pad", *shifters, "xpath vdd fake_path",
        "idrift 0 drift 1m", "rdrift drift 0 1 tc1=0.02",
        f"epad pad 0 poly(6) n0 0 n1 0 n2 0 n3 0 n4 0 drift 0 {0.6 + offset - 15.5 * STEP:.9g} {gains} 1",
        ".ends", ".subckt fake_ip vdd vccd b0 b1 b2 b3 b4 pad", "xtop vdd vccd b0 b1 b2 b3 b4 pad fake_top", ".ends", ""]))
    (folder / "header.spice").write_text(".option seed=1\n.temp 125\n.param vdd=1.98\n.param vccd=1.62 vddio=3.6\n")
    (folder / "fixture.spice").write_text("\n".join([
        ".param code0=0 code1=0 code2=0 code3=0 code4=1", "vdd vdd 0 {vdd}", "vcc vccd 0 {vccd}", "vio vddio 0 {vddio}",
        *(f"vt{bit} bit{bit} 0 {{code{bit}*vccd}}" for bit in range(5)),
        "xdut vdd vccd bit0 bit1 bit2 bit3 bit4 pad fake_ip", ""]))
    return corner_from_environment(corner_environment(folder))




def test_stand_in_known_answer(tmp_path):
    code, readings, ends, pad, bench = run(stand_in(tmp_path), tmp_path / "fixture.spice")
    best = min(range(32), key=lambda c: abs(OFFSET + STEP * (c - 15.5) + drift(25)))
    assert best == 19
    assert code == best
    assert len(readings) <= 8
    for read, volts in readings.items():
        assert volts == pytest.approx(0.6 + OFFSET + STEP * (read - 15.5) + drift(25), abs=1e-9)
    # held at code 19, the corner's 125 C adds 2 mV of drift to the 0.03 mV left at 25 C
    assert offset_mv(pad) == pytest.approx(abs(OFFSET + STEP * 3.5 + drift(125)) * 1e3, abs=1e-6)
    assert offset_mv(pad) == pytest.approx(2.03, abs=1e-6)
    # the first code is read again in the second load
    assert bench.points == len(readings) + 3
    log = (tmp_path / "trim.log").read_text()
    assert log.count("Doing analysis at TEMP = 25.000000") == len(readings) + 2
    assert log.count("Circuit: * babt trim bench") == 2
    # the search read both ends, and they are reused
    assert ends == {0: readings[0], 31: readings[31]}
    figures = range_ends(ends)
    assert figures["code0_mv"] == pytest.approx(-3.03 - 9.3 + 0.96, abs=1e-6)
    assert figures["code31_mv"] == pytest.approx(-3.03 + 9.3 + 0.96, abs=1e-6)
    assert figures["step_mv"] == pytest.approx(0.6, abs=1e-6)


def test_stand_in_ends_read_when_the_search_skips_them(tmp_path, monkeypatch):
    def middle_only(read, vin):
        readings = read([18, 19, 20])
        return 19, readings

    monkeypatch.setattr(trimbench, "search", middle_only)
    code, readings, ends, pad, bench = run(stand_in(tmp_path), tmp_path / "fixture.spice")
    assert sorted(readings) == [18, 19, 20]
    assert bench.points == 3 + 1 + 2 + 2
    assert ends[0] == pytest.approx(0.6 + OFFSET - 15.5 * STEP + drift(25), abs=1e-9)
    assert ends[31] == pytest.approx(0.6 + OFFSET + 15.5 * STEP + drift(25), abs=1e-9)


def test_command_prints_range_figures(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path)
    for name, value in corner_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    whole_run = trimbench.run
    monkeypatch.setattr(trimbench, "run", lambda corner: whole_run(corner, tmp_path / "fixture.spice"))
    assert trimbench.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"offset_mv", "code", "reads", "code0_mv", "code31_mv", "step_mv"}
    assert float(figures["code0_mv"]) == pytest.approx(-11.37, abs=1e-4)
    assert float(figures["code31_mv"]) == pytest.approx(7.23, abs=1e-4)
    assert float(figures["step_mv"]) == pytest.approx(0.6, abs=1e-4)
    assert figures["code"] == "19"


def test_stand_in_metastable_shifter_fails(tmp_path):
    with pytest.raises(BenchError, match=r"xdut\.xtop\.pd_b = 0\.9"):
        run(stand_in(tmp_path, metastable="pd_b"), tmp_path / "fixture.spice")


def test_stand_in_second_load_of_another_sample_fails(tmp_path, monkeypatch):
    corner = stand_in(tmp_path)
    first_load = TrimBench.load_with

    def another_sample(bench, start):
        stand_in(tmp_path, offset=OFFSET + 5e-6)
        first_load(bench, start)

    monkeypatch.setattr(TrimBench, "load_with", another_sample)
    with pytest.raises(BenchError, match="in a fresh load, so the mismatch sample did not hold"):
        run(corner, tmp_path / "fixture.spice")


def test_start_holds_the_analog_path_only(tmp_path):
    stand_in(tmp_path)
    lines = deck(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "fixture.spice")
    with trimbench.Session() as spice:
        bench = TrimBench(spice, lines)
        bench.solve(16, {"vdd": 1.8, "vccd": 1.8, "vddio": 3.3}, 25.0)
        assert "xdut.xtop.t4" in bench.node_voltages("xdut.xtop.")
        assert bench.node_voltages(trimbench.ANALOG_PATH) == {"xdut.xtop.xpath.middle": pytest.approx(0.9, abs=1e-9)}
        # a new supply reaches the divider through its altered source alone
        bench.solve(16, {"vdd": 1.62, "vccd": 1.62, "vddio": 3.0}, 125.0)
        assert bench.node_voltages(trimbench.ANALOG_PATH)["xdut.xtop.xpath.middle"] == pytest.approx(0.81, abs=1e-9)
        assert bench.points == 2


def test_parameters_used_beyond_the_sources_fail(tmp_path):
    stand_in(tmp_path)
    with open(tmp_path / "netlist.spice", "a") as netlist:
        netlist.write(".subckt loaded a\nrload a 0 {1k*vdd}\n.ends\n")
    lines = deck(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "fixture.spice")
    with trimbench.Session() as spice:
        with pytest.raises(BenchError, match=r"'rload a 0 \{1k\*vdd\}' uses vdd"):
            TrimBench(spice, lines)
    check_sources_alone([".param vdd=1.8 half={vdd/2}", "vdd vdd 0 {vdd}", "* r1 a 0 {vdd}", "r2 a 0 {rload}"], ["vdd"])


def test_stand_in_ngspice_error_fails(tmp_path):
    corner = stand_in(tmp_path)
    with open(tmp_path / "netlist.spice", "a") as netlist:
        netlist.write(".subckt broken a\nxr a 0 missing_cell\n.ends\nxbroken n broken\n")
    with pytest.raises(NgspiceError, match="missing_cell"):
        run(corner, tmp_path / "fixture.spice")


def test_command_fails_without_models(tmp_path):
    # the real fixture under a header with no models: ngspice finds no kit devices
    stand_in(tmp_path)
    (tmp_path / "netlist.spice").write_text((ROOT / "analog" / "babt_lvlshift.spice").read_text())
    done = subprocess.run([sys.executable, "-m", "babt.trimbench"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | corner_environment(tmp_path), timeout=300)
    assert done.returncode == 1
    assert "trim bench failed" in done.stderr
    assert "offset_mv" not in done.stdout


def test_command_fails_without_its_corner(tmp_path):
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "babt.trimbench"], cwd=ROOT, capture_output=True, text=True,
                          env=environ, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr
    assert done.stdout == ""
