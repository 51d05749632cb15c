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


def phase_margin(frequency, loop_gain):
    """(pm_deg, ugf_hz, dc_gain_db) at the first fall of |T| through 1."""
    frequency, loop_gain = _check_frequency(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    if loop_gain[0].real <= 0:
        raise MeasurementError(
            f"T at {frequency[0]:g} Hz is {loop_gain[0]:.4g}, not positive: positive feedback or wrong sign"
        )
    if magnitude[0] <= 1:
        raise MeasurementError(f"|T| is {magnitude[0]:.4g} at the lowest frequency, no gain to cross")

    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0:
        raise MeasurementError(f"|T| never falls below 1 up to {frequency[-1]:g} Hz")
    index = below[0] - 1

    level_db = 20 * np.log10(np.maximum(magnitude, 1e-300))
    crossing, fraction = _log_crossing(frequency, level_db, index, 0.0)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at_crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180 + phase_at_crossing, crossing, level_db[0]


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
