import numpy as np
import pytest

from nqmeas import MeasurementError, coherent_spectrum, thd_dbc

FREQUENCY = 1e6


def record(second_dbc=-30, third_dbc=-40, periods=6, seed=1):
    """Uneven time steps as ngspice takes them, with a start-up transient in the first period."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5e-9, 2e-9, size=int(periods / FREQUENCY / 1e-9))
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= periods / FREQUENCY]
    phase = 2 * np.pi * FREQUENCY * time
    value = (
        0.05
        + 0.2 * np.sin(phase)
        + 0.2 * 10 ** (second_dbc / 20) * np.sin(2 * phase + 0.3)
        + 0.2 * 10 ** (third_dbc / 20) * np.cos(3 * phase)
        + 0.1 * np.exp(-time / 50e-9)
    )
    return time, value


def test_known_harmonics():
    time, value = record()
    expected = 10 * np.log10(10**-3 + 10**-4)
    assert thd_dbc(time, value, FREQUENCY, skip_periods=1) == pytest.approx(expected, abs=0.1)


def test_stronger_second_harmonic():
    time, value = record(second_dbc=-24)
    expected = 10 * np.log10(10**-2.4 + 10**-4)
    assert thd_dbc(time, value, FREQUENCY) == pytest.approx(expected, abs=0.1)


def test_wrong_frequency_is_not_coherent():
    time, value = record()
    assert abs(thd_dbc(time, value, 2 * FREQUENCY) - thd_dbc(time, value, FREQUENCY)) > 3


def test_fixed_period_count():
    time, value = record()
    assert thd_dbc(time, value, FREQUENCY, periods=3) == pytest.approx(-29.586, abs=0.1)
    with pytest.raises(MeasurementError, match="period"):
        thd_dbc(time, value, FREQUENCY, periods=6)


def test_too_short_and_bad_records_fail():
    time, value = record(periods=1)
    with pytest.raises(MeasurementError):
        thd_dbc(time, value, FREQUENCY, skip_periods=1)
    with pytest.raises(MeasurementError, match="backwards"):
        thd_dbc([0, 2e-9, 1e-9, 3e-9, 4e-9], [0, 1, 0, 1, 0], FREQUENCY, skip_periods=0)
    with pytest.raises(MeasurementError, match="no fundamental"):
        flat = np.linspace(0, 3e-6, 3001)
        thd_dbc(flat, np.full_like(flat, 0.5), FREQUENCY)


def test_coherent_spectrum_amplitudes():
    time, value = record(periods=5)
    frequency, amplitude = coherent_spectrum(time, value, FREQUENCY, skip_periods=1, periods=3)
    assert frequency[3] == pytest.approx(FREQUENCY)
    assert amplitude[0] == pytest.approx(0.05, abs=2e-3)
    assert amplitude[3] == pytest.approx(0.2, rel=1e-3)
    assert amplitude[6] == pytest.approx(0.2 * 10 ** (-30 / 20), rel=1e-2)
    assert amplitude[9] == pytest.approx(0.2 * 10 ** (-40 / 20), rel=1e-2)
    assert amplitude[4] < 1e-4


def test_coherent_spectrum_rejects_a_short_record():
    time, value = record(periods=1)
    with pytest.raises(MeasurementError, match="period"):
        coherent_spectrum(time, value, FREQUENCY, skip_periods=1)
