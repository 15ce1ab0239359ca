# Fit of the amplifier model's parameters

import math

import numpy as np
from scipy import optimize

R_REF = 50.0

# Samples of one RF period for the fundamental of the saturation law
PHASES = 512

# Iteration bounds of the least-squares fits
BAND_EVALUATIONS = 400
COMPRESSION_EVALUATIONS = 600
DETECTOR_EVALUATIONS = 400
LINEAR_ITERATIONS = 200


class FitError(RuntimeError):
    """Raised when a fit does not converge or its data cannot be fitted."""


def rapp(x, g, vsat, p):
    """Smooth saturation y = g x / (1 + |g x / vsat|^(2p))^(1/(2p)), as the model computes it."""
    z = g * np.asarray(x, dtype=float) / vsat
    return g * np.asarray(x, dtype=float) / (1.0 + (z * z + 1e-18) ** p) ** (0.5 / p)


def one_period(amplitude):
    """The input over one period, a row for each amplitude, and the cosine it is projected on."""
    phase = 2.0 * math.pi * (np.arange(PHASES) + 0.5) / PHASES
    cosine = np.cos(phase)
    return np.outer(np.atleast_1d(amplitude), cosine), cosine


def rapp_fundamental(amplitude, g, vsat, p):
    """Peak fundamental of the law's output for a sine input of the given peak amplitude."""
    x, cosine = one_period(amplitude)
    return 2.0 * np.mean(rapp(x, g, vsat, p) * cosine, axis=1)


def rapp_power(amplitude, g, vsat, p):
    """Mean of y^2 / 50 over one period, the power that the model's envelope node follows."""
    x, _ = one_period(amplitude)
    return np.mean(rapp(x, g, vsat, p) ** 2, axis=1) / R_REF


def resonator(frequency, f0, qb):
    """Complex response of the input resonator, unity at f0."""
    ratio = np.asarray(frequency, dtype=float) / f0
    return 1.0 / (1.0 + 1j * qb * (ratio - 1.0 / ratio))


def check(result, what):
    if not result.success or not np.all(np.isfinite(result.x)):
        raise FitError(f"the {what} fit did not converge: {result.message}")
    return result


def fit_band(responses):
    """Centre and quality of the input resonator from each mode's small-signal gain against frequency.

    responses maps a mode to (frequency, complex gain). Both modes share the resonator and each
    keeps a scale of its own, which the compression fit replaces.
    """
    modes = sorted(responses)
    frequency = {mode: np.asarray(responses[mode][0], dtype=float) for mode in modes}
    level = {mode: 20.0 * np.log10(np.abs(responses[mode][1])) for mode in modes}

    def residual(theta):
        f0, qb = theta[0], theta[1]
        errors = []
        for k, mode in enumerate(modes):
            shape = 20.0 * np.log10(np.abs(resonator(frequency[mode], f0, qb)))
            errors.append(shape + theta[2 + k] - level[mode])
        return np.concatenate(errors)

    start = [1.9e9, 2.0] + [float(np.max(level[mode])) for mode in modes]
    lower = [1.5e9, 0.2] + [-60.0] * len(modes)
    upper = [2.4e9, 30.0] + [60.0] * len(modes)
    result = check(optimize.least_squares(residual, start, bounds=(lower, upper), x_scale=[1e8, 1.0] + [1.0] * len(modes),
                                          max_nfev=BAND_EVALUATIONS), "band")
    worst = float(np.max(np.abs(residual(result.x))))
    return {"f0": float(result.x[0]), "qb": float(result.x[1])}, worst


def fit_compression(amplitude, v_out):
    """Gain, saturation and smoothness of one mode from the filtered input amplitude and the output amplitude.

    The residual is in dB of output so that small and large drives weigh alike.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if amplitude.size < 4:
        raise FitError(f"{amplitude.size} drive levels cannot fit three parameters with one left over")
    order = np.argsort(amplitude)
    g_start = float(v_out[order[0]] / amplitude[order[0]])
    vsat_start = 1.2 * float(np.max(v_out))

    def residual(theta):
        g, vsat, p = theta
        return 20.0 * np.log10(rapp_fundamental(amplitude, g, vsat, p) / v_out)

    result = check(optimize.least_squares(residual, [g_start, vsat_start, 1.5], bounds=([1e-3, 1e-3, 0.3], [100.0, 100.0, 20.0]),
                                          max_nfev=COMPRESSION_EVALUATIONS), "compression")
    g, vsat, p = (float(value) for value in result.x)
    return {"g": g, "vsat": vsat, "p": p}, float(np.max(np.abs(residual(result.x))))


def fit_linear(columns, target):
    """Least-squares coefficients of target on the given columns, none negative, and the worst residual.

    A negative power term fits the levels a little better but makes the current fall when the model is
    driven past them, so every coefficient is held at zero or above.
    """
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("the current law's columns are not independent over the drive levels")
    result = optimize.lsq_linear(matrix, target, bounds=(0.0, np.inf), max_iter=LINEAR_ITERATIONS)
    if not result.success:
        raise FitError(f"the current law did not converge: {result.message}")
    coefficients = result.x
    return coefficients, float(np.max(np.abs(matrix @ coefficients - target)))


def detector_law(power, v0, k, pknee, q):
    """Reading against output power: square law well below pknee, power q of it well above."""
    power = np.asarray(power, dtype=float)
    return v0 + k * ((power + pknee) ** q - pknee ** q)


def fit_detector(power, reading, idle):
    """Slope, knee and exponent of the detector law, with its no-drive reading held at the idle value.

    The residual is in dB of the reading's rise above idle, as the detector is judged in dB.
    """
    power = np.asarray(power, dtype=float)
    rise = np.asarray(reading, dtype=float) - idle
    if power.size < 4:
        raise FitError(f"{power.size} readings cannot fit three parameters with one left over")
    if np.any(rise <= 0):
        raise FitError("a reading under drive is not above the no-drive reading")

    def residual(theta):
        k, pknee, q = theta[0], 10.0 ** theta[1], theta[2]
        return 20.0 * np.log10(detector_law(power, 0.0, k, pknee, q) / rise)

    slope = float(np.max(rise) / np.sqrt(np.max(power)))
    result = check(optimize.least_squares(residual, [slope, -3.0, 0.5], bounds=([1e-4, -7.0, 0.2], [1e3, 1.0, 1.5]),
                                          max_nfev=DETECTOR_EVALUATIONS), "detector")
    law = {"kdet": float(result.x[0]), "pknee": float(10.0 ** result.x[1]), "qdet": float(result.x[2])}
    return law, float(np.max(np.abs(residual(result.x))))


def lag(window_means, window_s):
    """Time constant of an exponential approach from three consecutive window means, or None.

    None is returned where the means do not move by at least a millivolt or do not approach a
    final value.
    """
    first = window_means[1] - window_means[0]
    last = window_means[2] - window_means[1]
    if abs(first) < 1e-3 or not 0.0 < last / first < 1.0:
        return None
    return -window_s / math.log(last / first)


def fit_all(runs, f_rf):
    """Every fitted parameter of the model from the measured runs, and the worst residual of each fit.

    runs maps "full" and "back" to frequency, complex gain, levels, lags and the no-drive
    reading and VDETR level. The EN-low record gives "off".
    """
    params, residuals = {}, {}

    # Fit the band shape
    band, residuals["band_db"] = fit_band({mode: (runs[mode]["frequency"], runs[mode]["gain"]) for mode in ("full", "back")})
    params.update(band)
    at_rf = abs(complex(resonator(f_rf, band["f0"], band["qb"])))

    # Fit compression and supply currents in each mode
    powers, readings = [], []
    for mode in ("full", "back"):
        levels = runs[mode]["levels"]
        emf = np.sqrt(8.0 * R_REF * np.array([level["pin_w"] for level in levels]))
        v_out = np.sqrt(2.0 * R_REF * np.array([level["pout_w"] for level in levels]))
        amplitude = at_rf * emf
        law, residuals[f"compression_{mode}_db"] = fit_compression(amplitude, v_out)
        params.update({f"{name}_{mode}": value for name, value in law.items()})

        # The supply and detector laws take the power that the model's own envelope node sees.
        power = rapp_power(amplitude, law["g"], law["vsat"], law["p"])
        ipa = np.array([level["ipa_a"] for level in levels])
        (iq, a1, a2), residuals[f"ipa_{mode}_a"] = fit_linear([np.ones_like(power), np.sqrt(power), power], ipa)
        params.update({f"iq_{mode}": float(iq), f"a1_{mode}": float(a1), f"a2_{mode}": float(a2)})
        i18 = np.array([level["i18_a"] for level in levels])
        params[f"i18_{mode}"] = float(np.mean(i18))
        residuals[f"i18_{mode}_a"] = float(np.max(np.abs(i18 - np.mean(i18))))
        powers.append(power)
        readings.append([level["reading_v"] for level in levels])

    # Fit the detector over both modes
    params["vdet0"] = float(np.mean([runs[mode]["idle_reading_v"] for mode in ("full", "back")]))
    params["vdetr0"] = float(np.mean([runs[mode]["idle_vdetr_v"] for mode in ("full", "back")]))
    law, residuals["detector_db"] = fit_detector(np.concatenate(powers), np.concatenate(readings), params["vdet0"])
    params.update(law)
    lags = [value for mode in ("full", "back") for value in runs[mode]["lags"] if value is not None]
    if not lags:
        raise FitError("no drive step moves the reading enough to give its lag")
    params["tau_det"] = float(np.median(lags))

    # Take the off currents
    params["ipa_off"] = runs["off"]["ipa_a"]
    params["i18_off"] = runs["off"]["i18_a"]
    return params, residuals
