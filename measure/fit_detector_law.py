# Detector law fit

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from measure.detector import LAW_FILE, reading_db
from measure.series import MeasurementError, values

GENERATOR = "measure.fit_detector_law"


def read_points(path):
    """Read (pout_dbm, reading_v) pairs from a CSV file with those column names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no points file at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"pout_dbm", "reading_v"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path} needs the columns pout_dbm and reading_v")
        pout, reading = [], []
        for line, row in enumerate(reader, start=2):
            try:
                pout.append(float(row["pout_dbm"]))
                reading.append(float(row["reading_v"]))
            except (TypeError, ValueError):
                raise MeasurementError(f"{path} line {line} is not numeric") from None
    return values(pout, "pout_dbm"), values(reading, "reading_v")


def fit_law(pout_dbm, reading_v):
    """Least-squares c0, c1, c2 of pout_dbm = c0 + c1 y + c2 y^2 with y = 20 log10(reading_v)."""
    pout = values(pout_dbm, "pout_dbm")
    y = reading_db(reading_v)
    if pout.size != y.size:
        raise MeasurementError(f"{pout.size} output powers but {y.size} readings")
    if np.unique(y).size < 3:
        raise MeasurementError("the fit needs at least 3 distinct readings")
    basis = np.column_stack([np.ones_like(y), y, y**2])
    coefficients, *_ = np.linalg.lstsq(basis, pout, rcond=None)
    residual = float(np.max(np.abs(basis @ coefficients - pout)))
    return [float(value) for value in coefficients], residual


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the detector law from (pout_dbm, reading_v) points.")
    parser.add_argument("points", help="CSV file with columns pout_dbm and reading_v")
    parser.add_argument("--output", default=str(LAW_FILE), help="law file to write")
    arguments = parser.parse_args(argv)

    # Fit the points
    pout, reading = read_points(arguments.points)
    print(f"fit_detector_law: {pout.size} points from {arguments.points}")
    coefficients, residual = fit_law(pout, reading)

    # Write the law
    law = dict(zip(("c0", "c1", "c2"), coefficients))
    law.update(
        law="pout_dbm = c0 + c1*y + c2*y^2, y = 20*log10(reading_v)",
        generator=GENERATOR,
        input=arguments.points,
        points=int(pout.size),
        worst_residual_db=residual,
    )
    Path(arguments.output).write_text(json.dumps(law, indent=2) + "\n")
    print(f"fit_detector_law: c0 = {coefficients[0]:.6g}, c1 = {coefficients[1]:.6g}, c2 = {coefficients[2]:.6g}")
    print(f"fit_detector_law: worst residual {residual:.3f} dB, wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"fit_detector_law: {error}", file=sys.stderr)
        sys.exit(1)
