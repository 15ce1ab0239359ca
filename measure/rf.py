# Power and phasors from transient waveforms

import math

import numpy as np

from measure.series import MeasurementError, number, phasor, span, time_series

# Below this segment phase the closed-form weights lose digits, so a series is used instead.
SERIES_LIMIT = 0.5
SERIES_TERMS = 16

# Each harmonic cycle must hold at least this many time points.
POINTS_PER_CYCLE = 8


def segment_weights(theta):
    """Weights w0, w1 with integral over s in [0, 1] of ((1 - s) a + s b) exp(-j theta s) = w0 a + w1 b."""
    theta = np.asarray(theta, dtype=float)
    weight0 = np.empty(theta.shape, dtype=complex)
    weight1 = np.empty(theta.shape, dtype=complex)

    # Sum the series for small phases
    small = np.abs(theta) < SERIES_LIMIT
    phase = theta[small]
    term = np.ones(phase.shape, dtype=complex)
    moment0 = np.zeros(phase.shape, dtype=complex)
    moment1 = np.zeros(phase.shape, dtype=complex)
    for n in range(SERIES_TERMS):
        moment0 += term / (n + 1)
        moment1 += term / (n + 2)
        term = term * (-1j * phase) / (n + 1)
    weight0[small] = moment0 - moment1
    weight1[small] = moment1

    # Use the closed form elsewhere
    phase = theta[~small]
    rotation = np.exp(-1j * phase)
    moment0 = (1 - rotation) / (1j * phase)
    moment1 = rotation * (1j / phase + 1 / phase**2) - 1 / phase**2
    weight0[~small] = moment0 - moment1
    weight1[~small] = moment1
    return weight0, weight1


def window_integrals(t, x, omega, t_from, t_to):
    """Exact integrals of the piecewise-linear x(t) exp(-j omega t) from each t_from to t_to."""
    t_from = np.atleast_1d(np.asarray(t_from, dtype=float))
    t_to = np.atleast_1d(np.asarray(t_to, dtype=float))
    step = np.diff(t)

    # Integrate every segment and accumulate
    weight0, weight1 = segment_weights(omega * step)
    segments = step * np.exp(-1j * omega * t[:-1]) * (x[:-1] * weight0 + x[1:] * weight1)
    cumulative = np.concatenate(([0.0], np.cumsum(segments)))

    def integral_to(instants):
        index = np.clip(np.searchsorted(t, instants, side="right") - 1, 0, t.size - 2)
        partial = instants - t[index]
        value = x[index] + (x[index + 1] - x[index]) * (partial / step[index])
        part0, part1 = segment_weights(omega * partial)
        head = partial * np.exp(-1j * omega * t[index]) * (x[index] * part0 + value * part1)
        return cumulative[index] + head

    return integral_to(t_to) - integral_to(t_from)


def whole_cycles(t, f0, t_start, t_stop):
    """Return (t_from, t_stop, count) for the most whole cycles of f0 that end at t_stop."""
    f0 = number(f0, "f0", positive=True)
    t_start, t_stop = span(t, t_start, t_stop, "t_start", "t_stop")
    period = 1.0 / f0

    # Allow for rounding when the window is an exact number of cycles
    count = math.floor((t_stop - t_start) / period * (1 + 1e-9))
    if count < 1:
        raise MeasurementError(
            f"window of {t_stop - t_start:.6e} s is shorter than one cycle ({period:.6e} s)"
        )
    return max(t_stop - count * period, t[0]), t_stop, count


def check_density(t, t_from, t_to, frequency):
    """Raise when the time steps inside the window are too coarse for frequency."""
    first = max(np.searchsorted(t, t_from, side="right") - 1, 0)
    last = min(np.searchsorted(t, t_to, side="left"), t.size - 1)
    largest = np.max(np.diff(t[first:last + 1]))
    if largest * frequency * POINTS_PER_CYCLE > 1 + 1e-6:
        raise MeasurementError(
            f"time step of {largest:.3e} s is too coarse for {frequency:.4e} Hz "
            f"(needs {POINTS_PER_CYCLE} points a cycle)"
        )


def harmonic(t, x, f0, n, t_start, t_stop):
    """Complex peak phasor of the n-th harmonic of f0 over whole cycles inside [t_start, t_stop]."""
    t, x = time_series(t, x)
    if int(n) != n or n < 1:
        raise MeasurementError(f"harmonic number must be a whole number of at least 1, got {n}")
    t_from, t_to, count = whole_cycles(t, f0, t_start, t_stop)
    frequency = n * float(f0)
    check_density(t, t_from, t_to, frequency)
    integral = window_integrals(t, x, 2 * math.pi * frequency, t_from, t_to)[0]
    return complex(2.0 * integral / (t_to - t_from))


def fundamental(t, x, f0, t_start, t_stop):
    """Complex peak phasor of the fundamental, as x = abs(X) cos(2 pi f0 t + angle(X))."""
    return harmonic(t, x, f0, 1, t_start, t_stop)


def mean_over_cycles(t, x, f0, t_start, t_stop):
    """Average of x over the same whole cycles as fundamental."""
    t, x = time_series(t, x)
    t_from, t_to, count = whole_cycles(t, f0, t_start, t_stop)
    integral = window_integrals(t, x, 0.0, t_from, t_to)[0]
    return float(integral.real / (t_to - t_from))


def power_into(v_phasor, r):
    """Average power in W of a peak voltage phasor across a resistance r."""
    v_phasor = phasor(v_phasor, "voltage phasor")
    r = number(r, "resistance", positive=True)
    return abs(v_phasor) ** 2 / (2.0 * r)


def power_from_vi(v_phasor, i_phasor):
    """Average power in W from peak phasors of the voltage and of the current flowing into the node."""
    v_phasor = phasor(v_phasor, "voltage phasor")
    i_phasor = phasor(i_phasor, "current phasor")
    return 0.5 * (v_phasor * i_phasor.conjugate()).real


def dbm(w):
    """Power in dBm from W."""
    w = number(w, "power", positive=True)
    return 10.0 * math.log10(w / 1e-3)


def from_dbm(p_dbm):
    """Power in W from dBm."""
    p_dbm = number(p_dbm, "power in dBm")
    return 1e-3 * 10.0 ** (p_dbm / 10.0)


def available_power(emf_peak, r_source=50.0):
    """Available power in W of a source with peak EMF emf_peak behind r_source."""
    emf_peak = number(emf_peak, "source EMF", positive=True)
    r_source = number(r_source, "source resistance", positive=True)
    return emf_peak**2 / (8.0 * r_source)


def pae_pct(pout_w, pin_w, pdc_w):
    """Power-added efficiency in percent."""
    pout_w = number(pout_w, "output power", positive=True, allow_zero=True)
    pin_w = number(pin_w, "input power", positive=True, allow_zero=True)
    pdc_w = number(pdc_w, "DC power", positive=True)
    return 100.0 * (pout_w - pin_w) / pdc_w
