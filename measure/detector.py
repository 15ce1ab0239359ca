# Fixed detector law

import json
import math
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
