import numpy as np
import pytest

from nqmeas import MeasurementError, bandwidth, middlebrook, phase_margin

FREQUENCY = np.logspace(0, 10, 201)


def two_pole(gain=1000, first=1e3, second=10e6, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_answer(gain=1000, first=1e3, second=10e6):
    # |T| = 1 solves (1 + u / first^2)(1 + u / second^2) = gain^2 for u = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    u = (-b + np.sqrt(b**2 - 4 * a * (1 - gain**2))) / (2 * a)
    crossing = np.sqrt(u)
    margin = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    return margin, crossing


@pytest.mark.parametrize("second", [10e6, 2e6, 200e6])
def test_two_pole_margin(second):
    margin, crossing, gain_db = phase_margin(FREQUENCY, two_pole(second=second))
    expected_margin, expected_crossing = two_pole_answer(second=second)
    assert margin == pytest.approx(expected_margin, abs=1)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert gain_db == pytest.approx(60, abs=0.01)


def test_margin_below_zero_needs_unwrapping():
    loop_gain = 100 / (1 + 1j * FREQUENCY / 1e6) ** 3
    margin, crossing, _ = phase_margin(FREQUENCY, loop_gain)
    expected_crossing = 1e6 * np.sqrt(100 ** (2 / 3) - 1)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(expected_crossing / 1e6)), abs=1)
    assert margin < 0


def test_middlebrook_recovers_the_loop():
    loop_gain = two_pole()
    ratio = 0.3 + 0.2j
    voltage = loop_gain * (1 + ratio) + ratio
    current = loop_gain * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(middlebrook(voltage, current), loop_gain)
    assert phase_margin(FREQUENCY, middlebrook(voltage, current))[0] == pytest.approx(two_pole_answer()[0], abs=1)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="positive feedback"):
        phase_margin(FREQUENCY, -two_pole())


def test_no_gain_or_no_crossing_fails():
    with pytest.raises(MeasurementError, match="lowest frequency"):
        phase_margin(FREQUENCY, two_pole(gain=0.5))
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQUENCY[:60], two_pole()[:60])
    with pytest.raises(MeasurementError, match="rising"):
        phase_margin(FREQUENCY[::-1], two_pole()[::-1])


def band_pass(gain=100, low=1e3, first=1e5, second=1e7, frequency=FREQUENCY):
    """A loop closed through a capacitor: a zero at the origin with a pole at low, then two poles."""
    s = 1j * frequency
    return gain * (s / low) / ((1 + s / low) * (1 + s / first) * (1 + s / second))


def band_pass_answer(**poles):
    """Margin and crossing above the peak, from a fine grid bisected on |T| = 1."""
    dense = np.logspace(4, 9, 200001)
    loop_gain = band_pass(frequency=dense, **poles)
    above = np.flatnonzero(np.abs(loop_gain) < 1)[0]
    return 180 + np.degrees(np.angle(loop_gain[above])), dense[above]


@pytest.mark.parametrize("second", [1e7, 3e6])
def test_band_pass_margin_from_the_peak(second):
    margin, crossing, gain_db = phase_margin(FREQUENCY, band_pass(second=second), from_peak=True)
    expected_margin, expected_crossing = band_pass_answer(second=second)
    assert margin == pytest.approx(expected_margin, abs=1)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert gain_db == pytest.approx(20 * np.log10(np.abs(band_pass()).max()), abs=0.01)
    assert 30 < expected_margin < 60


def test_band_pass_refused_from_the_lowest_frequency():
    with pytest.raises(MeasurementError, match="lowest frequency"):
        phase_margin(FREQUENCY, band_pass())


def test_band_pass_peak_must_be_negative_feedback_above_one():
    with pytest.raises(MeasurementError, match="positive feedback"):
        phase_margin(FREQUENCY, -band_pass(), from_peak=True)
    with pytest.raises(MeasurementError, match="at the peak"):
        phase_margin(FREQUENCY, band_pass(gain=0.5), from_peak=True)
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQUENCY[:100], band_pass()[:100], from_peak=True)


def test_from_peak_reads_a_low_pass_loop_as_before():
    assert phase_margin(FREQUENCY, two_pole(), from_peak=True) == pytest.approx(phase_margin(FREQUENCY, two_pole()))


@pytest.mark.parametrize("corner", [45e6, 90e6])
def test_single_pole_bandwidth(corner):
    frequency = np.logspace(5, 10, 101)
    response = 0.7 / (1 + 1j * frequency / corner)
    assert bandwidth(frequency, response) == pytest.approx(corner, rel=0.01)


def test_peaking_response_uses_the_first_fall():
    frequency = np.logspace(5, 10, 201)
    s = 1j * frequency / 100e6
    response = 1 / (1 + s / 2 + s**2)
    # Q = 2 peaks above the low-frequency level, then |H| = 1/sqrt(2) at w^4 - 1.75 w^2 - 1 = 0
    expected = 100e6 * np.sqrt((1.75 + np.sqrt(1.75**2 + 4)) / 2)
    assert bandwidth(frequency, response) == pytest.approx(expected, rel=0.01)


def test_bandwidth_that_never_falls_fails():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(MeasurementError, match="never falls"):
        bandwidth(frequency, 1 / (1 + 1j * frequency / 100e6))
