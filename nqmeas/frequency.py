"""Loop gain and bandwidth from AC records.

Loop gain T(f) follows the convention closed loop = 1 / (1 + T): a negative-feedback loop has T positive and real
at low frequency, and the phase margin is 180 deg plus the unwrapped angle of T where |T| falls through 1. A loop
whose T has a negative real part at the lowest frequency is positive feedback, and it is an error, not a sign to
flip.

With Middlebrook's double injection at one point of the loop, Tv is the voltage-injection return ratio and Ti the
current-injection one, each with the sign that makes it positive for negative feedback (Tv = -v_return / v_forward
across the inserted source, Ti = -i_return / i_forward at the injected node). They combine exactly as
T = (Tv Ti - 1) / (Tv + Ti + 2), whatever the impedances at the injection point.
"""

import numpy as np

from .errors import MeasurementError


def middlebrook(tv, ti):
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1) / denominator


def _check_frequency(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise MeasurementError("frequency and response must be matching arrays of 2 points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    return frequency, response


def _log_crossing(frequency, level_db, index, target_db):
    """Frequency between index and index + 1 where level_db reaches target_db, linear in log f."""
    u0, u1 = np.log10(frequency[index]), np.log10(frequency[index + 1])
    m0, m1 = level_db[index], level_db[index + 1]
    fraction = (m0 - target_db) / (m0 - m1)
    return 10 ** (u0 + fraction * (u1 - u0)), fraction


def phase_margin(frequency, loop_gain, from_peak=False):
    """(pm_deg, ugf_hz, gain_db) at the first fall of |T| through 1.

    gain_db is |T| at the lowest frequency. With from_peak the loop is a band-pass one, whose T is coupled through a
    capacitor and falls towards zero at low frequency: the margin is read at the first fall after the peak of |T|,
    where T must be positive, and gain_db is the peak.
    """
    frequency, loop_gain = _check_frequency(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    start = int(np.argmax(magnitude)) if from_peak else 0
    where = "at the peak" if from_peak else "at the lowest frequency"
    if loop_gain[start].real <= 0:
        raise MeasurementError(
            f"T at {frequency[start]:g} Hz is {loop_gain[start]:.4g}, not positive: positive feedback or wrong sign"
        )
    if magnitude[start] <= 1:
        raise MeasurementError(f"|T| is {magnitude[start]:.4g} {where}, no gain to cross")

    below = np.flatnonzero(magnitude[start:] < 1)
    if len(below) == 0:
        raise MeasurementError(f"|T| never falls below 1 up to {frequency[-1]:g} Hz")
    index = start + below[0] - 1

    level_db = 20 * np.log10(np.maximum(magnitude, 1e-300))
    crossing, fraction = _log_crossing(frequency, level_db, index, 0.0)
    phase = np.degrees(np.unwrap(np.angle(loop_gain[start:])))
    at = index - start
    phase_at_crossing = phase[at] + fraction * (phase[at + 1] - phase[at])
    return 180 + phase_at_crossing, crossing, level_db[start]


def bandwidth(frequency, response):
    """-3 dB frequency relative to the magnitude at the lowest frequency, interpolated in log f."""
    frequency, response = _check_frequency(frequency, response)
    magnitude = np.abs(response)
    if magnitude[0] == 0:
        raise MeasurementError("zero response at the lowest frequency")

    level_db = 20 * np.log10(np.maximum(magnitude / magnitude[0], 1e-300))
    below = np.flatnonzero(level_db < -3.0103)
    if len(below) == 0:
        raise MeasurementError(f"response never falls 3 dB up to {frequency[-1]:g} Hz")
    corner, _ = _log_crossing(frequency, level_db, below[0] - 1, -3.0103)
    return corner
