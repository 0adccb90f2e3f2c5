import math
from collections.abc import Mapping

import numpy as np


class MeasureError(ValueError):
    """The data can't give this measurement."""


def _arrays(*pairs, minimum=2):
    """Checked 1-D float arrays of one length, at least `minimum` long, all finite."""
    out = []
    for name, data in pairs:
        try:
            array = np.asarray(data, dtype=complex if np.iscomplexobj(data) else float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not numeric") from None
        if array.ndim != 1:
            raise MeasureError(f"{name} is not a 1-D array")
        if array.size < minimum:
            raise MeasureError(f"{name} has {array.size} samples, fewer than {minimum}")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds NaN or infinite values")
        out.append(array)
    if len({array.size for array in out}) > 1:
        raise MeasureError(f"{', '.join(name for name, _ in pairs)} differ in length: {[array.size for array in out]}")
    return out


def _scalar(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{name} {value!r} must be a finite{' positive' if positive else ''} number")
    return value


def settling_time(t, v, t_step, tol, hold=None):
    """Time after t_step after which |v - v_final| stays within tol, with v_final the last sample.
    The crossing of the tolerance band is interpolated linearly between samples. The wave must stay
    in the band for at least `hold` seconds at the end of the record (default: a tenth of the time
    after t_step), otherwise it has not settled, or the record is too short to tell."""
    t, v = _arrays(("t", t), ("v", v))
    t_step, tol = _scalar("t_step", t_step), _scalar("tol", tol, positive=True)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t is not strictly increasing")
    if not t[0] <= t_step < t[-1]:
        raise MeasureError(f"t_step {t_step} is outside the record {t[0]} .. {t[-1]}")
    hold = 0.1 * (t[-1] - t_step) if hold is None else _scalar("hold", hold, positive=True)
    after = np.nonzero(t >= t_step)[0]
    if after.size < 3:
        raise MeasureError(f"only {after.size} samples after t_step")
    error = np.abs(v - v[-1])
    outside = after[error[after] > tol]
    if outside.size == 0:
        settled = t_step
    else:
        i = outside[-1]  # last sample outside the band; i + 1 is inside (the last sample always is)
        e0, e1 = error[i], error[i + 1]
        settled = t[i] + (t[i + 1] - t[i]) * (e0 - tol) / (e0 - e1)
    if t[-1] - settled < hold:
        raise MeasureError(f"never settles within {tol}: in the band only for the last {t[-1] - settled:.4g} s of the record, "
                           f"less than {hold:.4g} s")
    return settled - t_step


def gain_error_rms(vin, vout, lo, hi):
    """RMS over [lo, hi] of dVout/dVin - 1, from a DC sweep, by finite differences between neighbouring
    points (only the intervals inside [lo, hi]). A fraction: 0.003 is 0.3 %. vin may rise or fall."""
    vin, vout = _arrays(("vin", vin), ("vout", vout))
    lo, hi = _scalar("lo", lo), _scalar("hi", hi)
    if not lo < hi:
        raise MeasureError(f"lo {lo} is not below hi {hi}")
    steps = np.diff(vin)
    if np.all(steps < 0):
        vin, vout, steps = vin[::-1], vout[::-1], -steps[::-1]
    elif not np.all(steps > 0):
        raise MeasureError("vin is not strictly monotonic")
    slack = 1e-9 * max(1.0, abs(lo), abs(hi))
    if vin[0] > lo + slack or vin[-1] < hi - slack:
        raise MeasureError(f"the sweep {vin[0]} .. {vin[-1]} does not cover {lo} .. {hi}")
    inside = (vin[:-1] >= lo - slack) & (vin[1:] <= hi + slack)
    if not np.any(inside):
        raise MeasureError(f"no sweep interval lies inside {lo} .. {hi}")
    slope = np.diff(vout)[inside] / steps[inside]
    return float(np.sqrt(np.mean((slope - 1.0) ** 2)))


def _log_interpolate(f, y, i, target):
    """The frequency between f[i-1] and f[i] where y (linear in log f) reaches target."""
    y0, y1 = y[i - 1], y[i]
    fraction = (target - y0) / (y1 - y0)
    return float(10 ** (math.log10(f[i - 1]) + fraction * (math.log10(f[i]) - math.log10(f[i - 1]))))


def _frequencies(f):
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("f must be positive and strictly increasing")


def bandwidth_3db(f, mag):
    """The first frequency where the magnitude falls 3 dB (to 1/sqrt 2) below its value at the lowest
    frequency. mag is a linear magnitude, or complex (its modulus is used). Interpolated in dB against log f."""
    f, mag = _arrays(("f", f), ("mag", mag))
    f, mag = f.real, np.abs(mag)
    _frequencies(f)
    if mag[0] <= 0:
        raise MeasureError("the low-frequency magnitude is zero")
    db = 20 * np.log10(np.maximum(mag, 1e-300) / mag[0])
    target = -10 * math.log10(2)  # -3.0103 dB
    below = np.nonzero(db <= target)[0]
    if below.size == 0:
        raise MeasureError(f"the magnitude never falls 3 dB (lowest {db.min():.3g} dB up to {f[-1]:.4g} Hz)")
    return _log_interpolate(f, db, below[0], target)


def phase_margin(f, loop_gain_complex):
    """180 + phase of T (degrees) where |T| first falls through 1. T is the loop gain of a negative-feedback
    loop as a voltage injection gives it, T = -v(return side)/v(forward side), so its phase is near 0 at
    low frequency (refused otherwise, which catches a sign error). Interpolated against log f."""
    f, loop = _arrays(("f", f), ("loop_gain_complex", loop_gain_complex))
    f, loop = f.real, loop.astype(complex)
    _frequencies(f)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at the lowest frequency, not above 1: no unity crossing to find")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"T has phase {phase[0]:.1f} deg at low frequency; pass T = -v(return)/v(forward)")
    db = 20 * np.log10(np.maximum(magnitude, 1e-300))
    below = np.nonzero(db <= 0)[0]
    if below.size == 0:
        raise MeasureError(f"|T| never falls to 1 (lowest {magnitude.min():.4g} up to {f[-1]:.4g} Hz)")
    i = below[0]
    unity = _log_interpolate(f, db, i, 0.0)
    fraction = (math.log10(unity) - math.log10(f[i - 1])) / (math.log10(f[i]) - math.log10(f[i - 1]))
    return float(180 + phase[i - 1] + fraction * (phase[i] - phase[i - 1]))


def worst(values, sense):
    """The worst of several results: sense 'max' (the largest is worst) or 'min'.
    A sequence gives the value; a mapping {label: value} gives (label, value), ties going to the
    smallest label, so the answer doesn't depend on the order. NaN, non-numbers or nothing raise."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense is 'max' or 'min', not {sense!r}")
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick the worst of")
    checked = []
    for label, value in items:
        if isinstance(value, bool):
            raise MeasureError(f"value {value!r} for {label!r} is not a number")
        checked.append((label, _scalar(f"value for {label!r}", value)))
    sign = -1 if sense == "max" else 1
    label, value = min(checked, key=lambda item: (sign * item[1], str(item[0])))
    return (label, value) if isinstance(values, Mapping) else value
