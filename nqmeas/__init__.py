"""Measurements for the notch-quad benches, read from ngspice wrdata files."""

from .errors import MeasurementError
from .wrdata import read_columns, read_wrdata, resolve
from .spectrum import coherent_spectrum, thd_dbc
from .transfer import bilinear, bilinear_fit, burst_error, feedthrough
from .frequency import middlebrook, phase_margin, bandwidth
from .transient import settling_time
from .device import sqrt_fit

__all__ = [
    "MeasurementError",
    "read_columns",
    "read_wrdata",
    "resolve",
    "coherent_spectrum",
    "thd_dbc",
    "bilinear_fit",
    "bilinear",
    "burst_error",
    "feedthrough",
    "middlebrook",
    "phase_margin",
    "bandwidth",
    "settling_time",
    "sqrt_fit",
]
