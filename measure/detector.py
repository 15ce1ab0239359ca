# Fixed detector law

import json
import math
from collections import namedtuple
from pathlib import Path

import numpy as np

from measure.series import MeasurementError, values

LAW_FILE = Path(__file__).with_name("detector_law.json")
COEFFICIENTS = ("c0", "c1", "c2")


def load_law(path=None):
    """Read the law's coefficients and origin from a JSON file."""
    path = Path(path) if path is not None else LAW_FILE
    if not path.is_file():
        raise MeasurementError(
            f"no detector law at {path}; fit one with 'python3 -m measure.fit_detector_law POINTS.csv'"
        )
    try:
        law = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not valid JSON: {error}") from error
    for key in COEFFICIENTS + ("generator", "input"):
        if key not in law:
            raise MeasurementError(f"{path} has no field '{key}'")
    for key in COEFFICIENTS:
        value = law[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path} field '{key}' is not a finite number")
    return law


def reading_db(reading_v):
    """Reading in dB relative to 1 V."""
    reading_v = values(reading_v, "detector reading")
    if np.any(reading_v <= 0):
        index = int(np.flatnonzero(reading_v <= 0)[0])
        raise MeasurementError(f"detector reading must be positive, got {reading_v[index]} V at index {index}")
    return 20.0 * np.log10(reading_v)


def pout_dbm(reading_v, law=None):
    """Output power in dBm from the reading V(vdet) - V(vdetr) in volts."""
    law = law if law is not None else load_law()
    scalar = np.ndim(reading_v) == 0
    y = reading_db(np.atleast_1d(reading_v))
    result = law["c0"] + law["c1"] * y + law["c2"] * y**2
    return float(result[0]) if scalar else result


def detector_error_db(pout_dbm_list, reading_v_list, law=None):
    """Largest abs(law(reading) - pout) in dB over paired lists."""
    pout = values(pout_dbm_list, "output power list")
    reading = values(reading_v_list, "detector reading list")
    if pout.size != reading.size:
        raise MeasurementError(f"{pout.size} output powers but {reading.size} readings")
    return float(np.max(np.abs(pout_dbm(reading, law) - pout)))


# Range judged by the detector row
LOW_DBM = 7.0
HIGH_DBM = 17.0
RATED_DRIVE_DBM = 6.0

# Drive counted as rated, allowing for the sampled source's fundamental
DRIVE_TOLERANCE_DB = 0.1

Judgement = namedtuple("Judgement", "error_db low_dbm high_dbm points")


def level_errors(pout_dbm_list, reading_v_list, law=None):
    """Checked output powers and signed errors law(reading) - pout of a staircase, in drive order."""
    pout = values(pout_dbm_list, "output power list")
    reading = values(reading_v_list, "detector reading list")
    if pout.size != reading.size:
        raise MeasurementError(f"{pout.size} output powers but {reading.size} readings")
    falls = np.flatnonzero(np.diff(pout) <= 0)
    if falls.size:
        index = int(falls[0])
        raise MeasurementError(
            f"output does not rise with drive: level {index + 2} gives {pout[index + 1]:.2f} dBm "
            f"after {pout[index]:.2f} dBm"
        )
    return pout, pout_dbm(reading, law) - pout


def at_output(pout, quantity, target):
    """Quantity interpolated linearly in dB of output between the two levels that bracket target."""
    pout = values(pout, "output power list")
    quantity = values(quantity, "interpolated quantity")
    for k in range(pout.size - 1):
        if pout[k] <= target <= pout[k + 1]:
            share = (target - pout[k]) / (pout[k + 1] - pout[k])
            return float(quantity[k] + share * (quantity[k + 1] - quantity[k]))
    raise MeasurementError(
        f"no two levels bracket {target:g} dBm of output (levels give {', '.join(f'{p:.2f}' for p in pout)} dBm)"
    )


def judge_full(pout_dbm_list, reading_v_list, pin_dbm_list, law=None):
    """Worst error in full mode from LOW_DBM to HIGH_DBM of output, or to the top level at rated drive.

    The levels inside the range are judged, and the error is interpolated at each end of it.
    """
    pout, error = level_errors(pout_dbm_list, reading_v_list, law)
    pin = values(pin_dbm_list, "input power list")
    if pin.size != pout.size:
        raise MeasurementError(f"{pin.size} input powers but {pout.size} output powers")

    # Find the low end
    if pout[0] > LOW_DBM:
        raise MeasurementError(
            f"the lowest full-mode level gives {pout[0]:.2f} dBm, above {LOW_DBM:g} dBm; the staircase misses the range"
        )
    points = [(LOW_DBM, at_output(pout, error, LOW_DBM))]

    # Find the high end
    if pout[-1] >= HIGH_DBM:
        high = HIGH_DBM
    elif pin[-1] >= RATED_DRIVE_DBM - DRIVE_TOLERANCE_DB:
        high = float(pout[-1])
    else:
        raise MeasurementError(
            f"the top full-mode level gives {pout[-1]:.2f} dBm at {pin[-1]:.2f} dBm of drive; it reaches neither "
            f"{HIGH_DBM:g} dBm nor the rated drive of {RATED_DRIVE_DBM:g} dBm"
        )

    # Judge the levels inside and the interpolated ends
    inside = (pout > LOW_DBM) & (pout < high)
    points += [(float(p), float(e)) for p, e in zip(pout[inside], error[inside])]
    points.append((high, at_output(pout, error, high)))
    worst = max(abs(e) for _, e in points)
    return Judgement(worst, LOW_DBM, high, points)


def judge_backoff(pout_dbm_list, reading_v_list, law=None):
    """Error in back-off interpolated at LOW_DBM of output between the two levels that bracket it."""
    pout, error = level_errors(pout_dbm_list, reading_v_list, law)
    value = at_output(pout, error, LOW_DBM)
    return Judgement(abs(value), LOW_DBM, LOW_DBM, [(LOW_DBM, value)])


def worst(*judgements):
    """Largest error of several judgements."""
    if not judgements:
        raise MeasurementError("no judgement to take the worst of")
    return max(judgement.error_db for judgement in judgements)
