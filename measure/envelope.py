# RF envelope and settling time

import math

import numpy as np

from measure.rf import check_density, window_integrals
from measure.series import MeasurementError, number, time_series

# Shortest final window, in RF cycles
FINAL_CYCLES = 4

# Spread allowed inside the final window, as a share of the tolerance
FINAL_SPREAD = 0.25


def envelope(t, x, f0, t_from, t_to, steps_per_cycle=8):
    """Fundamental amplitude over one-cycle windows that slide by 1/steps_per_cycle of a cycle.

    Returns the window centres and the peak amplitudes.
    """
    t, x = time_series(t, x)
    f0 = number(f0, "f0", positive=True)
    t_from = number(t_from, "t_from")
    t_to = number(t_to, "t_to")
    period = 1.0 / f0
    if t_from < t[0] or t_to > t[-1]:
        raise MeasurementError(
            f"envelope span {t_from:.6e} to {t_to:.6e} s is outside the record "
            f"({t[0]:.6e} to {t[-1]:.6e} s)"
        )
    if t_to - t_from < period:
        raise MeasurementError(f"envelope span of {t_to - t_from:.6e} s is shorter than one cycle")
    check_density(t, t_from, t_to, f0)

    # Place the windows
    count = int(math.floor((t_to - t_from - period) / period * steps_per_cycle * (1 + 1e-9))) + 1
    starts = t_from + np.arange(count) * (period / steps_per_cycle)
    ends = starts + period

    # Take each window's fundamental
    integrals = window_integrals(t, x, 2 * math.pi * f0, starts, ends)
    return starts + period / 2, 2.0 * np.abs(integrals) / period


def settle_time(t, x, f0, t_edge, tol_db=0.5, final_window=None):
    """Seconds after t_edge until the envelope stays within tol_db of its final value.

    The final value is the fundamental amplitude over the last final_window seconds of the
    record (by default the last fifth of the record after the edge).
    """
    t, x = time_series(t, x)
    f0 = number(f0, "f0", positive=True)
    t_edge = number(t_edge, "t_edge")
    tol_db = number(tol_db, "tol_db", positive=True)
    period = 1.0 / f0
    if not t[0] <= t_edge < t[-1]:
        raise MeasurementError(f"edge at {t_edge:.6e} s is outside the record ({t[0]:.6e} to {t[-1]:.6e} s)")

    # Choose the final window
    if final_window is None:
        final_window = 0.2 * (t[-1] - t_edge)
    final_window = number(final_window, "final_window", positive=True)
    if final_window < FINAL_CYCLES * period:
        raise MeasurementError(
            f"final window of {final_window:.3e} s holds fewer than {FINAL_CYCLES} cycles; "
            "the record after the edge is too short"
        )
    final_start = t[-1] - final_window
    if final_start <= t_edge:
        raise MeasurementError("final window reaches back to the edge; the record is too short")

    # Find the final amplitude
    centres, amplitudes = envelope(t, x, f0, t_edge, t[-1])
    cycles = int(math.floor(final_window / period * (1 + 1e-9)))
    final = 2.0 * abs(window_integrals(t, x, 2 * math.pi * f0, t[-1] - cycles * period, t[-1])[0]) / (
        cycles * period
    )
    if not final > 0:
        raise MeasurementError("the envelope is zero at the end of the record")

    # Compare the envelope with it
    with np.errstate(divide="ignore"):
        error_db = np.abs(20.0 * np.log10(amplitudes / final))
    tail = centres - period / 2 >= final_start
    spread = np.max(error_db[tail])
    if spread > FINAL_SPREAD * tol_db:
        raise MeasurementError(
            f"envelope still moves {spread:.3f} dB in the final window; the record ends before it settles"
        )

    # Find the last instant outside the tolerance
    outside = np.flatnonzero(error_db > tol_db)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    before, after = error_db[last], error_db[last + 1]
    if math.isfinite(before):
        share = (before - tol_db) / (before - after)
    else:
        share = 1.0
    crossing = centres[last] + share * (centres[last + 1] - centres[last])
    return float(crossing - t_edge)
