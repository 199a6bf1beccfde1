from wignull import measure, wrdata
from wignull.measure import MeasurementError
from wignull.wrdata import WrdataError

__all__ = ["measure", "wrdata", "MeasurementError", "WrdataError"]
