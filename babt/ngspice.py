import ctypes
import os
import re
import tempfile
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"

# lines after which a run's figures are worthless, in the wordings of the executable and the library
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^\s*Too (few|many) parameters for subcircuit|"
    r"no circuit loaded|aren't any circuits loaded|circuit not parsed|doAnalyses: |Warning from checkvalid|cannot recover")


class NgspiceError(RuntimeError):
    """ngspice printed an error, a command failed, or the library could not be used."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)), ("vcompdata", ctypes.POINTER(ctypes.c_double * 2)),
                ("vlength", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_state = {"lib": None, "lines": [], "exited": None, "open": False, "callbacks": None}


def _on_char(text, ident, user):
    line = text.decode(errors="replace")
    for prefix in ("stdout ", "stderr "):
        if line.startswith(prefix):
            line = line[len(prefix):]
            break
    _state["lines"].append(line)
    return 0


def _on_stat(text, ident, user):
    return 0


def _on_exit(status, immediate, quitexit, ident, user):
    _state["exited"] = status
    return 0


def _start(library):
    """Load and initialise libngspice once per process; returns the start-up lines printed."""
    if _state["lib"] is not None:
        return []
    try:
        lib = ctypes.CDLL(library)
    except OSError as error:
        raise NgspiceError(f"cannot load {library}: {error}") from None
    lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, ctypes.c_void_p, ctypes.c_void_p,
                                 ctypes.c_void_p, ctypes.c_void_p]
    lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
    lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    lib.ngSpice_CurPlot.restype = ctypes.c_char_p
    lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    callbacks = (_SendChar(_on_char), _SendStat(_on_stat), _ControlledExit(_on_exit))
    _state["callbacks"] = callbacks  # kept alive for as long as the library lives
    # libngspice 45 ignores SPICE_USERINIT_DIR and reads ./.spiceinit, so it starts in an empty folder and
    # the session sources the named file itself, checking each of its settings
    here = os.getcwd()
    userinit = os.environ.get("SPICE_USERINIT_DIR")
    with tempfile.TemporaryDirectory(prefix="babt-ngspice-") as empty:
        if userinit:
            os.chdir(empty)  # as the executable: $SPICE_USERINIT_DIR/.spiceinit replaces ./.spiceinit
        try:
            lib.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, None, None)
        finally:
            os.chdir(here)
    _state["lib"] = lib
    return list(_state["lines"])


def _unload():
    """dlclose libngspice after a controlled exit: it can't be reset in place, but a fresh load works."""
    import _ctypes
    lib, _state["lib"] = _state["lib"], None
    _state["exited"] = None
    if lib is not None:
        _ctypes.dlclose(lib._handle)


def _settings(path):
    """{name: value} of the `set name=value` lines of a start-up file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*set\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            found[match[1]] = match[2].strip("\"'")
    return found


class Session:
    """One ngspice simulator in this process. Raises NgspiceError on any printed error."""

    def __init__(self, library=LIBRARY):
        if _state["open"]:
            raise NgspiceError("libngspice holds one simulator per process, and a Session is already open")
        _state["lines"].clear()
        self.log = _start(library)  # every line printed since start, without the stdout/stderr prefix
        _state["open"] = True
        self.closed = False
        self.init_file = None
        userinit = os.environ.get("SPICE_USERINIT_DIR")
        if userinit:
            self.init_file = Path(userinit, ".spiceinit")
            if not self.init_file.is_file():
                self.close()
                raise NgspiceError(f"SPICE_USERINIT_DIR={userinit} holds no .spiceinit")
            wanted = _settings(self.init_file)
            if self._unset(wanted):
                if re.search(r"\s", str(self.init_file)):  # ngspice's source takes no quotes
                    self.close()
                    raise NgspiceError(f"{self.init_file}: ngspice can't source a path with spaces")
                self.command(f"source {self.init_file}")
            missing = self._unset(wanted)
            if missing:
                self.close()
                raise NgspiceError(f"{self.init_file} was sourced but {', '.join(missing)} are not set")

    def _unset(self, wanted):
        """The names among wanted whose value ngspice doesn't hold."""
        missing = []
        for name, value in wanted.items():
            lines = self._run(f"echo ${name}")
            said = lines[-1].strip() if lines else ""
            if said != value and not _same_number(said, value):
                missing.append(f"{name}={value} (holds {said!r})")
        return missing

    def _call(self, what, name, argument):
        """Call the library; returns the lines printed. A failure raises, and a controlled exit of
        ngspice (it then refuses everything until unloaded) also closes this session and unloads it."""
        if self.closed:
            raise NgspiceError("the session is closed")
        start = len(_state["lines"])
        code = getattr(_state["lib"], name)(argument)
        lines = _state["lines"][start:]
        self.log.extend(lines)
        if _state["exited"] is not None or any("cannot recover" in line for line in lines):
            _state["exited"] = 1 if _state["exited"] is None else _state["exited"]
            self.close()
            raise NgspiceError(f"ngspice stopped on {what} and was unloaded (open a new Session): {' | '.join(errors(lines)[:3] or lines[-3:])}")
        if code != 0:
            raise NgspiceError(f"{what} failed (return {code}): {' | '.join(lines[-5:])}")
        return lines

    def _run(self, text):
        """Send one command and return the lines that it printed, unchecked for printed errors."""
        if "\n" in text:
            raise NgspiceError(f"one command at a time, without newlines: {text!r}")
        return self._call(f"command {text!r}", "ngSpice_Command", text.encode())

    def command(self, text):
        """Run one ngspice command, e.g. 'alterparam code=5', 'reset', 'op', 'option temp=125'.
        Returns the lines printed; raises NgspiceError if any of them is an error."""
        lines = self._run(text)
        _check(lines, f"command {text!r}")
        return lines

    def circuit(self, lines):
        """Load a circuit from a list of lines (title first; '.end' is added if missing)."""
        lines = [str(line) for line in lines]
        if not lines:
            raise NgspiceError("an empty circuit")
        if any("\n" in line for line in lines):
            lines = "\n".join(lines).split("\n")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        printed = self._call("loading the circuit", "ngSpice_Circ", array)
        _check(printed, "loading the circuit")
        if not any(line.startswith("Circuit:") for line in printed):
            raise NgspiceError(f"the circuit did not load: {' | '.join(printed[-5:])}")
        return printed

    def vector(self, name):
        """The values of a vector of the current plot (numpy array; complex if the vector is)."""
        if self.closed:
            raise NgspiceError("the session is closed")
        info = _state["lib"].ngGet_Vec_Info(name.encode())
        if not info:
            plot = _state["lib"].ngSpice_CurPlot()
            raise NgspiceError(f"no vector {name!r} in plot {plot.decode() if plot else None}")
        vec = info.contents
        if vec.vlength <= 0:
            raise NgspiceError(f"vector {name!r} is empty")
        if vec.vrealdata:
            return np.ctypeslib.as_array(vec.vrealdata, shape=(vec.vlength,)).copy()
        if vec.vcompdata:
            pairs = np.array([(vec.vcompdata[i][0], vec.vcompdata[i][1]) for i in range(vec.vlength)])
            return pairs[:, 0] + 1j * pairs[:, 1]
        raise NgspiceError(f"vector {name!r} holds no data")

    def vectors(self):
        """Names of every vector of the current plot."""
        if self.closed:
            raise NgspiceError("the session is closed")
        plot = _state["lib"].ngSpice_CurPlot()
        names = _state["lib"].ngSpice_AllVecs(plot) if plot else None
        if not names:
            raise NgspiceError("no plot holds vectors")
        found = []
        while names[len(found)]:
            found.append(names[len(found)].decode())
        return found

    def value(self, name):
        """The real value of a one-point vector (e.g. a node after 'op'); raises on NaN or a longer vector."""
        data = self.vector(name)
        if data.shape != (1,) or np.iscomplexobj(data):
            raise NgspiceError(f"vector {name!r} is not one real value (length {data.size}, {data.dtype})")
        value = float(data[0])
        if not np.isfinite(value):
            raise NgspiceError(f"vector {name!r} is {value}")
        return value

    def close(self):
        """Remove this session's circuits and plots, and free the process's simulator for another Session."""
        if self.closed:
            return
        try:
            if _state["exited"] is None:
                _state["lib"].ngSpice_Command(b"destroy all")
                for _ in range(1000):  # remcirc removes the current circuit only
                    start = len(_state["lines"])
                    _state["lib"].ngSpice_Command(b"remcirc")
                    if any("no circuit loaded" in line for line in _state["lines"][start:]) or _state["exited"] is not None:
                        break
        finally:
            self.closed = True
            _state["open"] = False
            if _state["exited"] is not None:
                _unload()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def _same_number(a, b):
    try:
        return float(a) == float(b)
    except ValueError:
        return False


def errors(lines):
    """The lines of ngspice's output that are errors (as the sign-off tool reads a log)."""
    return [line.strip() for line in lines if ERROR.search(line)]


def _check(lines, what):
    bad = errors(lines)
    if bad:
        raise NgspiceError(f"ngspice error in {what}: {' | '.join(bad[:3])}")
