import os
import subprocess
import sys
from pathlib import Path

import pytest

from babt.ngspice import LIBRARY, NgspiceError, Session, errors

ROOT = Path(__file__).parent.parent
pytestmark = pytest.mark.skipif(not Path(LIBRARY).exists(), reason=f"{LIBRARY} is not installed")

DIVIDER = ["divider", ".param rb=1k", "v1 in 0 1.8", "ra in out 1k", "rb out 0 {rb}"]


@pytest.fixture
def spice():
    with Session() as session:
        yield session


def test_divider_alterparam(spice):
    spice.circuit(DIVIDER)
    spice.command("op")
    assert spice.value("v(out)") == pytest.approx(0.9, abs=1e-9)
    assert spice.value("v1#branch") == pytest.approx(-0.9e-3, abs=1e-12)
    for rb, expected in ((3e3, 1.35), (500.0, 0.6), (1e3, 0.9)):
        spice.command(f"alterparam rb={rb:g}")
        spice.command("reset")
        spice.command("op")
        assert spice.value("v(out)") == pytest.approx(1.8 * rb / (1e3 + rb), abs=1e-9)
        assert spice.value("out") == pytest.approx(expected, abs=1e-9)


def test_temperature_moves_values(spice):
    spice.circuit(["tc", "v1 in 0 1", "ra in out 1k tc1=1e-2", "rb out 0 1k",
                   "i1 0 d 10u", "d1 d 0 dm", ".model dm d is=1e-15"])
    spice.command("op")
    assert spice.value("v(out)") == pytest.approx(0.5, abs=1e-9)
    cold_diode = spice.value("v(d)")
    spice.command("option temp=125")
    spice.command("op")
    ra = 1e3 * (1 + 1e-2 * (125 - 27))  # tnom 27 C
    assert spice.value("v(out)") == pytest.approx(1e3 / (1e3 + ra), abs=1e-9)
    assert cold_diode - spice.value("v(d)") > 0.1  # about 2 mV/K over 98 K


def test_vector_of_a_transient(spice):
    spice.circuit(["rc", "v1 in 0 pulse(0 1 0 1n 1n 1 2)", "r1 in out 1k", "c1 out 0 1n"])
    spice.command("tran 10n 10u")
    time, out = spice.vector("time"), spice.vector("v(out)")
    assert len(time) == len(out) > 10
    assert out[-1] == pytest.approx(1.0, abs=1e-3)  # 10 time constants
    with pytest.raises(NgspiceError, match="not one real value"):
        spice.value("v(out)")


@pytest.mark.parametrize("lines", [
    ["bad subcircuit", "v1 in 0 1", "x1 in 0 nosuch"],
    ["bad model", "v1 in 0 1", "d1 in 0 nomodel"],
    ["bad parameter", "v1 in 0 1", "r1 in 0 {nosuch}"],
])
def test_broken_circuit_raises(spice, lines):
    with pytest.raises(NgspiceError):
        spice.circuit(lines)


def test_failed_commands_raise(spice):
    spice.circuit(DIVIDER)
    spice.command("op")
    for command in ("alterparam nosuch=3", "nosuchcommand", "print v(nosuch)"):
        with pytest.raises(NgspiceError):
            spice.command(command)
    with pytest.raises(NgspiceError, match="no vector"):
        spice.value("v(nosuch)")
    spice.command("op")  # the session still works after refused commands
    assert spice.value("v(out)") == pytest.approx(0.9, abs=1e-9)


def test_no_circuit_raises(spice):
    with pytest.raises(NgspiceError):
        spice.command("op")


def test_one_session_at_a_time(spice):
    with pytest.raises(NgspiceError, match="one simulator"):
        Session()


def test_error_lines_recognised():
    printed = ["Doing analysis at TEMP = 27.000000", "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-25",
               "tran simulation(s) aborted", "Error: no such vector v(x)", "Warning: singular matrix"]
    assert errors(printed) == printed[1:4]
    assert errors(["Reference value :  0.00000e+00", "No. of Data Rows : 1", "rms error = 3"]) == []


def test_userinit_dir_is_read(tmp_path):
    """libngspice 45 ignores SPICE_USERINIT_DIR and reads ./.spiceinit; the session must source the folder's file
    (and not the current folder's, as the ngspice executable does)."""
    init, here = tmp_path / "init", tmp_path / "here"
    init.mkdir(), here.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset babt_marker=7\n")
    (here / ".spiceinit").write_text("set babt_cwd=1\n")
    script = ("from babt.ngspice import Session\n"
              "s = Session()\n"
              "print('marker', s.command('echo $babt_marker')[-1])\n"
              "print('behaviour', s.command('echo $ngbehavior')[-1])\n"
              "print('threads', s.command('echo $num_threads')[-1])\n"
              "s._run('echo $babt_cwd')\n"
              "print('cwd', s.log[-1])\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", script], cwd=here, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "marker 7" in done.stdout and "behaviour hsa" in done.stdout and "threads 1" in done.stdout
    assert "cwd Error: babt_cwd: no such variable." in done.stdout
    (init / ".spiceinit").unlink()
    done = subprocess.run([sys.executable, "-c", script], cwd=here, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "holds no .spiceinit" in done.stderr


def test_controlled_exit_recovers():
    """An undefined parameter makes ngspice exit in a controlled way; the next Session works again."""
    with Session() as session:
        with pytest.raises(NgspiceError, match="unloaded"):
            session.circuit(["bad parameter", "v1 in 0 1", "r1 in 0 {nosuch}"])
        assert session.closed
    with Session() as session:
        session.circuit(DIVIDER)
        session.command("op")
        assert session.value("v(out)") == pytest.approx(0.9, abs=1e-9)
