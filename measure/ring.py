# Free-running ring: swing, decay and frequency

import numpy as np

from measure.rf import check_density
from measure.series import MeasurementError, number, span, time_series

# Fewest time points that a window must hold
WINDOW_POINTS = 20

# An early swing under the floor is read as the floor, in volts. A ring that has already died
# into the simulator's noise by the early window would otherwise be judged on the ratio of two
# noise readings. 1 mV peak is -50 dBm into 50 ohm.
SWING_FLOOR_V = 1e-3

# Rising crossings of the midpoint count only after the waveform has fallen this share of the
# half swing below it, so that noise on a dying ring adds no crossings.
HYSTERESIS = 0.1

# Fewest crossings that give a frequency
CROSSINGS = 3


def window(t, x, t_from, t_to):
    """The samples of x from t_from to t_to, both ends included."""
    t, x = time_series(t, x)
    t_from, t_to = span(t, t_from, t_to, "t_from", "t_to")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < WINDOW_POINTS:
        raise MeasurementError(
            f"window {t_from:.6e} to {t_to:.6e} s holds {np.count_nonzero(inside)} points, "
            f"needs {WINDOW_POINTS}"
        )
    return t[inside], x[inside]


def half_swing(t, x, t_from, t_to):
    """Half of the peak-to-peak value of x from t_from to t_to."""
    _, part = window(t, x, t_from, t_to)
    return 0.5 * float(part.max() - part.min())


def decay_ratio(early, late, floor=SWING_FLOOR_V):
    """Late swing over the early swing, or over floor where the early swing is smaller."""
    early = number(early, "early swing", positive=True, allow_zero=True)
    late = number(late, "late swing", positive=True, allow_zero=True)
    floor = number(floor, "floor", positive=True)
    return late / max(early, floor)


def frequency(t, x, t_from, t_to):
    """Mean frequency of the rising crossings of the midpoint of x from t_from to t_to."""
    t_part, part = window(t, x, t_from, t_to)
    middle = 0.5 * (part.max() + part.min())
    armed_below = middle - HYSTERESIS * 0.5 * (part.max() - part.min())
    if not armed_below < middle:
        raise MeasurementError("the waveform is flat in the window, so it has no frequency")

    # Find the rising crossings
    crossings = []
    armed = False
    for index in range(1, part.size):
        if part[index - 1] < armed_below:
            armed = True
        if armed and part[index - 1] < middle <= part[index]:
            share = (middle - part[index - 1]) / (part[index] - part[index - 1])
            crossings.append(t_part[index - 1] + share * (t_part[index] - t_part[index - 1]))
            armed = False
    if len(crossings) < CROSSINGS:
        raise MeasurementError(
            f"{len(crossings)} rising crossings from {t_from:.6e} to {t_to:.6e} s, needs {CROSSINGS}"
        )

    # Average over the whole cycles between the first and last
    found = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    check_density(t_part, crossings[0], crossings[-1], found)
    return float(found)
