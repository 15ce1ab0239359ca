# birange-pa measurements

from measure.series import MeasurementError

__all__ = ["MeasurementError"]
