import math
from dataclasses import dataclass

import numpy as np

BITS = 5
CODES = 2 ** BITS
REFERENCE_CODE = 16  # the code at which the block runs take their operating point
BOLTZMANN = 1.380649e-23
NOISE_BAND = (100.0, 10e6)  # hertz
NODES = ("ia", "ib", "out")


class ModelError(ValueError):
    """A parameter is missing, not a number, or outside what the equations allow."""


def _real(name, value, positive=False):
    if isinstance(value, (bool, str, bytes)):
        raise ModelError(f"{name} is {value!r}, not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{name} is {value!r}, not a finite{' positive' if positive else ''} number")
    return value


def bit(code, k):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ModelError(f"code {code!r} is not an integer in 0 .. {CODES - 1}")
    return code >> k & 1


# SMALL-SIGNAL CORE
# The core at its operating point is three nodal equations, one each at ia, ib and out:
#   G @ dV + g_in * dVin + dI = 0
# with G[i][j] the change of the current that the core delivers into node i for a volt on node j
# (fb is tied to out), g_in the same for the input, and dI a current injected from outside (the DAC).

@dataclass(frozen=True)
class Core:
    conductance: tuple  # 3 x 3, siemens, rows and columns in the order ia, ib, out
    input_conductance: tuple  # 3, siemens

    def __post_init__(self):
        matrix = np.array(self.conductance, dtype=object)
        if matrix.shape != (3, 3):
            raise ModelError(f"the conductance matrix is {matrix.shape}, not 3 x 3")
        if len(self.input_conductance) != 3:
            raise ModelError(f"the input conductances are {len(self.input_conductance)}, not 3")
        for i in range(3):
            _real(f"input conductance at {NODES[i]}", self.input_conductance[i])
            for j in range(3):
                _real(f"conductance {NODES[i]} from {NODES[j]}", matrix[i][j])
        if abs(np.linalg.det(self.matrix())) < 1e-30:
            raise ModelError("the conductance matrix is singular")

    def matrix(self):
        return np.array(self.conductance, dtype=float)

    def response(self, injected=(0.0, 0.0, 0.0), input_volts=0.0):
        """The node changes (ia, ib, out) for currents injected at the nodes and a change of the input."""
        drive = np.array(injected, dtype=float) + np.array(self.input_conductance, dtype=float) * input_volts
        return np.linalg.solve(self.matrix(), -drive)

    def closed_loop_gain(self):
        return float(self.response(input_volts=1.0)[2])

    def pad_per_ampere(self, into_ia, into_ib):
        """Change of the output for a current into ia and another into ib."""
        return float(self.response(injected=(into_ia, into_ib, 0.0))[2])


# OFFSET AGAINST CODE
# A set bit k steers its current I_k from ib into ia, so it moves the output by
#   w_k = dVout for (+I_k into ia, -I_k into ib)
# and offset(code) = offset at the reference code + sum over k of (b_k(code) - b_k(reference)) * w_k.

@dataclass(frozen=True)
class Offset:
    core: Core
    reference_offset_v: float  # the block's own offset at the reference code
    bit_currents_a: tuple  # the current of each bit's cell, bit 0 first

    def __post_init__(self):
        _real("reference offset", self.reference_offset_v)
        if len(self.bit_currents_a) != BITS:
            raise ModelError(f"{len(self.bit_currents_a)} bit currents, not {BITS}")
        for k, current in enumerate(self.bit_currents_a):
            _real(f"bit {k} current", current, positive=True)

    def bit_weights_v(self, unit_errors=(0.0,) * BITS):
        """Output step of each bit; unit_errors scales each bit's current by (1 + error)."""
        if len(unit_errors) != BITS:
            raise ModelError(f"{len(unit_errors)} bit errors, not {BITS}")
        return [self.core.pad_per_ampere(current * (1 + error), -current * (1 + error))
                for current, error in zip(self.bit_currents_a, unit_errors)]

    def offset_v(self, code, mismatch_v=0.0, unit_errors=(0.0,) * BITS):
        weights = self.bit_weights_v(unit_errors)
        moved = sum((bit(code, k) - bit(REFERENCE_CODE, k)) * weights[k] for k in range(BITS))
        return self.reference_offset_v + mismatch_v + moved

    def curve_v(self, mismatch_v=0.0, unit_errors=(0.0,) * BITS):
        return [self.offset_v(code, mismatch_v, unit_errors) for code in range(CODES)]


def worst_difference(predicted, measured):
    """(code, largest |predicted - measured|) over every code, ties to the lowest code."""
    if len(predicted) != CODES or len(measured) != CODES:
        raise ModelError(f"{len(predicted)} predicted and {len(measured)} measured codes, not {CODES} each")
    differences = [abs(_real(f"prediction at code {c}", p) - _real(f"reading at code {c}", m))
                   for c, (p, m) in enumerate(zip(predicted, measured))]
    code = max(range(CODES), key=lambda c: (differences[c], -c))
    return code, differences[code]


# GAIN ERROR
# The closed-loop gain e(v) - 1 is taken from the nodal equations at several input levels, and the gain
# error over the range is its RMS, sqrt(1 / (b - a) * integral of e(v)^2 dv), by the trapezoidal rule,
# as the ramp bench measures it in 1 mV steps.

def gain_error(levels):
    """RMS of (closed-loop gain - 1) over {input volts: Core}, a fraction."""
    if len(levels) < 2:
        raise ModelError(f"{len(levels)} input levels; the range needs at least 2")
    volts = sorted(_real("input level", level) for level in levels)
    if len(set(volts)) < len(volts):
        raise ModelError("two cores at one input level")
    squares = [(levels[v].closed_loop_gain() - 1) ** 2 for v in volts]
    area = sum((b - a) * (sa + sb) / 2 for a, b, sa, sb in zip(volts, volts[1:], squares, squares[1:]))
    return math.sqrt(area / (volts[-1] - volts[0]))


# NOISE
# Each group of devices adds a white density W and a flicker density K / f at the input, so over the band
#   v^2 = sum over groups of W (f2 - f1) + K ln(f2 / f1)
# and the 10 kohm source adds 4 k T R.

@dataclass(frozen=True)
class NoiseGroup:
    white_v2_hz: float
    flicker_v2: float  # K, the flicker density times frequency

    def __post_init__(self):
        if _real("white density", self.white_v2_hz) < 0 or _real("flicker coefficient", self.flicker_v2) < 0:
            raise ModelError("a noise density can't be negative")


def noise_rms(groups, band=NOISE_BAND):
    """Input-referred RMS noise (V) of {name: NoiseGroup} over the band."""
    low, high = (_real("band edge", edge, positive=True) for edge in band)
    if not low < high:
        raise ModelError(f"the band {low} .. {high} Hz is empty")
    if not groups:
        raise ModelError("no noise groups")
    power = sum(group.white_v2_hz * (high - low) + group.flicker_v2 * math.log(high / low) for group in groups.values())
    return math.sqrt(power)


def resistor_noise(ohms, kelvin):
    """The white density 4 k T R of a resistor (V^2/Hz)."""
    return NoiseGroup(4 * BOLTZMANN * _real("temperature", kelvin, positive=True) * _real("resistance", ohms, positive=True), 0.0)
