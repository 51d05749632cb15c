"""Harmonic distortion of a coherent transient record."""

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError

SAMPLES_PER_PERIOD = 256


def uniform_record(time, value):
    """Strictly increasing time points; ngspice repeats a time point at some breakpoints."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise MeasurementError("transient record needs matching time and value arrays of 4 points or more")

    step = np.diff(time)
    if np.any(step < 0):
        raise MeasurementError("time goes backwards in the record")
    keep = np.append(step > 0, True)
    return time[keep], value[keep]


def coherent_spectrum(time, value, frequency, skip_periods=1, periods=None):
    """Amplitude spectrum of whole periods after the skipped ones: (frequencies, peak amplitudes).

    The record is resampled onto a uniform grid of SAMPLES_PER_PERIOD points a period by a cubic spline, so
    ngspice's uneven time steps don't leak. The window is a whole number of periods, so the harmonics fall on FFT
    bins (bin h x periods is harmonic h) and no window function is needed.
    """
    time, value = uniform_record(time, value)
    if frequency <= 0:
        raise MeasurementError("fundamental frequency must be positive")

    period = 1.0 / frequency
    start = time[0] + skip_periods * period
    available = int(np.floor((time[-1] - start) / period * (1 + 1e-9)))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise MeasurementError(
            f"record holds {max(available, 0)} whole period(s) after skipping {skip_periods}, {periods} needed"
        )

    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (period / SAMPLES_PER_PERIOD)
    amplitude = np.abs(np.fft.rfft(CubicSpline(time, value)(grid))) * 2 / count
    amplitude[0] /= 2
    return np.arange(len(amplitude)) * (frequency / periods), amplitude


def thd_dbc(time, value, frequency, skip_periods=1, periods=None, harmonics=range(2, 10)):
    """THD in dBc: 10 log10(sum |V_h|^2 / |V_1|^2) over the coherent spectrum's harmonics."""
    bins, spectrum = coherent_spectrum(time, value, frequency, skip_periods, periods)
    periods = int(round(frequency / bins[1]))

    orders = list(harmonics)
    if max(orders) * periods >= len(spectrum) - 1:
        raise MeasurementError("highest harmonic lies above the resampled Nyquist frequency")
    fundamental = spectrum[periods]
    if fundamental <= 1e-12 * max(np.max(spectrum), 1e-300):
        raise MeasurementError("no fundamental in the record")
    distortion = sum(spectrum[order * periods] ** 2 for order in orders)
    if distortion == 0:
        raise MeasurementError("no harmonic content at all")
    return 10 * np.log10(distortion / fundamental**2)
