# Input checks for measurements

import math

import numpy as np


class MeasurementError(ValueError):
    """Raised when a measurement cannot be made from its input."""


def number(value, name, positive=False, allow_zero=False):
    """Return value as a finite float, optionally required to be positive."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(result):
        raise MeasurementError(f"{name} is not finite ({result})")
    if positive and not (result > 0 or (allow_zero and result == 0)):
        raise MeasurementError(f"{name} must be positive, got {result}")
    return result


def phasor(value, name):
    """Return value as a finite complex number."""
    try:
        result = complex(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a complex number, got {value!r}") from None
    if not (math.isfinite(result.real) and math.isfinite(result.imag)):
        raise MeasurementError(f"{name} is not finite ({result})")
    return result


def values(data, name, minimum=1):
    """Return data as a finite 1-D float array of at least minimum entries."""
    if data is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} points, needs at least {minimum}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasurementError(f"{name} is not finite at index {bad[0]} ({array[bad[0]]})")
    return array


def time_series(t, x, minimum=2):
    """Return t and x as checked arrays with t strictly increasing."""
    t = values(t, "time", minimum)
    x = values(x, "waveform", minimum)
    if t.size != x.size:
        raise MeasurementError(f"time has {t.size} points but waveform has {x.size}")
    steps = np.diff(t)
    backward = np.flatnonzero(steps <= 0)
    if backward.size:
        index = backward[0]
        raise MeasurementError(
            f"time is not strictly increasing at index {index + 1} "
            f"({t[index]:.6e} s then {t[index + 1]:.6e} s)"
        )
    return t, x


def span(t, t_from, t_to, start="window start", end="window end"):
    """Return t_from and t_to as floats, checked to be in order and inside the record t."""
    t_from = number(t_from, start)
    t_to = number(t_to, end)
    if t_to <= t_from:
        raise MeasurementError(f"{end} ({t_to:.6e} s) must be after {start} ({t_from:.6e} s)")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasurementError(
            f"window {t_from:.6e} to {t_to:.6e} s is outside the record "
            f"({t[0]:.6e} to {t[-1]:.6e} s)"
        )
    return t_from, t_to
