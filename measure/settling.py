# Change still to come at the end of a record

import math

from measure.rf import fundamental, mean_over_cycles
from measure.series import MeasurementError, number, time_series

WINDOW_CYCLES = 10
WINDOW_COUNT = 3

# Settled limits on the magnitude of the change still to come
POWER_LIMIT_DB = 0.02
CURRENT_LIMIT_PCT = 0.5

# Window-to-window differences below the floor are taken as the simulator's noise, whose
# ratio says nothing. The change to come is then that of an approach with a time constant
# of SLOWEST_WINDOWS windows (100 ns at 1.9 GHz), and the floors are set so that this stays
# under the settled limits.
SLOWEST_WINDOWS = 19
SLOWEST_RATIO = math.exp(-1.0 / SLOWEST_WINDOWS)
SLOWEST_GAIN = SLOWEST_RATIO / (1.0 - SLOWEST_RATIO)
POWER_FLOOR_DB = POWER_LIMIT_DB / SLOWEST_GAIN
CURRENT_FLOOR_PCT = CURRENT_LIMIT_PCT / SLOWEST_GAIN


def windows(t, f0, t_end=None, t_begin=None):
    """Three consecutive windows of exactly WINDOW_CYCLES whole cycles of f0, the last ending at t_end."""
    f0 = number(f0, "f0", positive=True)
    span = WINDOW_CYCLES / f0
    t_end = float(t[-1]) if t_end is None else number(t_end, "t_end")
    t_begin = float(t[0]) if t_begin is None else number(t_begin, "t_begin")

    # Take an end within rounding of the record's last instant as that instant
    if t[-1] < t_end <= t[-1] + 1e-9 * span:
        t_end = float(t[-1])
    first = t_end - WINDOW_COUNT * span
    available = t_end - max(t_begin, float(t[0]))

    # Allow for rounding in the record's first instant
    if first < max(t_begin, float(t[0])) - 1e-10 * span:
        raise MeasurementError(
            f"{WINDOW_COUNT} windows of {WINDOW_CYCLES} cycles need {1e9 * WINDOW_COUNT * span:.2f} ns "
            f"before {1e9 * t_end:.2f} ns, but the record or level holds only {1e9 * available:.2f} ns"
        )
    if t_end > t[-1]:
        raise MeasurementError(f"window end {t_end:.6e} s is after the record ({t[-1]:.6e} s)")
    return [(max(t_end - (WINDOW_COUNT - k) * span, float(t[0])), t_end - (WINDOW_COUNT - 1 - k) * span)
            for k in range(WINDOW_COUNT)]


def to_come(y1, y2, y3, floor=0.0):
    """Extrapolated final value minus y3, from an exponential approach through three equally spaced values.

    An alternating series (ratio of differences at or below zero) gives the last difference,
    which is more than any decaying approach would leave. Differences that both lie within
    floor give the change of the slowest approach (SLOWEST_WINDOWS). Otherwise a ratio of one
    or more does not converge and raises.
    """
    y1, y2, y3 = (number(y, f"window value {k}") for k, y in enumerate((y1, y2, y3), start=1))
    floor = number(floor, "floor", positive=True, allow_zero=True)
    first, last = y2 - y1, y3 - y2
    if max(abs(first), abs(last)) <= floor:
        return last * SLOWEST_GAIN
    if first == 0.0:
        raise MeasurementError(
            f"the record does not converge: window values {y1:.6g}, {y2:.6g}, {y3:.6g} move only at the end"
        )
    ratio = last / first
    if ratio >= 1.0:
        raise MeasurementError(
            f"the record does not converge: window values {y1:.6g}, {y2:.6g}, {y3:.6g} "
            f"(ratio of differences {ratio:.3f})"
        )
    if ratio <= 0.0:
        return last
    return last * ratio / (1.0 - ratio)


def window_values(t, x, f0, measure, t_end=None, t_begin=None):
    t, x = time_series(t, x)
    return [measure(t, x, f0, start, stop) for start, stop in windows(t, f0, t_end, t_begin)]


def amplitude_to_come_db(t, x, f0, t_end=None, t_begin=None, floor_db=POWER_FLOOR_DB):
    """Change still to come, in dB, of the fundamental amplitude (and so of the power) of x."""
    amplitudes = window_values(t, x, f0, lambda *args: abs(fundamental(*args)), t_end, t_begin)
    if min(amplitudes) <= 0.0:
        raise MeasurementError("the fundamental is zero in a settling window")
    floor = amplitudes[-1] * (10.0 ** (number(floor_db, "floor_db") / 20.0) - 1.0)
    change = to_come(*amplitudes, floor=floor)
    final = amplitudes[-1] + change
    if final <= 0.0:
        raise MeasurementError(
            f"the extrapolated amplitude is not positive (windows {', '.join(f'{a:.6g}' for a in amplitudes)})"
        )
    return 20.0 * math.log10(final / amplitudes[-1])


def mean_approach(t, x, f0, t_end=None, t_begin=None, floor_pct=CURRENT_FLOOR_PCT):
    """Mean of x over the last window and its extrapolated final value."""
    means = window_values(t, x, f0, mean_over_cycles, t_end, t_begin)
    floor = abs(means[-1]) * number(floor_pct, "floor_pct") / 100.0
    return means[-1], means[-1] + to_come(*means, floor=floor)


def mean_to_come_pct(t, x, f0, t_end=None, t_begin=None, floor_pct=CURRENT_FLOOR_PCT):
    """Change still to come of the mean of x, in percent of its extrapolated final value."""
    last, final = mean_approach(t, x, f0, t_end, t_begin, floor_pct)
    if final == 0.0:
        raise MeasurementError("the extrapolated mean is zero, so no percentage can be given")
    return 100.0 * (final - last) / abs(final)
