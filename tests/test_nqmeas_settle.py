import numpy as np
import pytest

from nqmeas import MeasurementError, settling_time

EDGE = 100e-9
TAU = 20e-9


def step(final=0.15, stop=1e-6, tau=TAU):
    time = np.linspace(0, stop, 10001)
    value = np.where(time > EDGE, final * (1 - np.exp(-(time - EDGE) / tau)), 0.0)
    return time, value


@pytest.mark.parametrize("final", [0.15, -0.15])
def test_first_order_step(final):
    time, value = step(final)
    assert settling_time(time, value, EDGE) == pytest.approx(TAU * np.log(100), rel=0.005)
    assert settling_time(time, value, EDGE, final=final) == pytest.approx(TAU * np.log(100), rel=0.005)


def test_late_excursion_sets_the_time():
    time, value = step()
    value = value + 0.15 * 0.02 * np.exp(-0.5 * ((time - 400e-9) / 5e-9) ** 2)
    expected = 400e-9 + 5e-9 * np.sqrt(2 * np.log(2)) - EDGE
    assert settling_time(time, value, EDGE) == pytest.approx(expected, rel=0.005)


def test_excursion_before_the_edge_is_ignored():
    time, value = step()
    value = value + 0.1 * np.exp(-0.5 * ((time - 50e-9) / 5e-9) ** 2)
    assert settling_time(time, value, EDGE) == pytest.approx(TAU * np.log(100), rel=0.005)


def test_unsettled_record_fails():
    time, value = step(tau=300e-9)
    with pytest.raises(MeasurementError, match="end of the record"):
        settling_time(time, value, EDGE, final=0.15)


def test_edge_outside_record_fails():
    time, value = step()
    with pytest.raises(MeasurementError, match="outside the record"):
        settling_time(time, value, 2e-6)
    with pytest.raises(MeasurementError, match="outside the record"):
        settling_time(time, value, -1e-9)


def test_nothing_to_settle_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        settling_time(time, np.full_like(time, 0.15), EDGE)
    early = np.where(time < 50e-9, 0.0, 0.15)
    with pytest.raises(MeasurementError, match="already at the edge"):
        settling_time(time, early, EDGE)
    with pytest.raises(MeasurementError, match="zero"):
        settling_time(time, np.zeros_like(time), EDGE)
