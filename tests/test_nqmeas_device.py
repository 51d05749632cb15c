import numpy as np
import pytest

from nqmeas import MeasurementError, sqrt_fit


def test_square_law():
    vgs = np.linspace(0, 1.2, 121)
    ids = 3e-4 * np.clip(vgs - 0.45, 0, None) ** 2
    vt, k = sqrt_fit(vgs, ids)
    assert vt == pytest.approx(0.45, abs=1e-9)
    assert k == pytest.approx(3e-4, rel=1e-9)


def test_pmos_signs_and_order():
    vsg = np.linspace(1.2, 0, 61)
    ids = -2e-4 * np.clip(vsg - 0.38, 0, None) ** 2
    vt, k = sqrt_fit(vsg, ids)
    assert vt == pytest.approx(0.38, abs=1e-9)
    assert k == pytest.approx(2e-4, rel=1e-9)


def test_steepest_segment_wins_over_degradation():
    vgs = np.linspace(0, 1.2, 241)
    overdrive = np.clip(vgs - 0.4, 0, None)
    ids = 5e-4 * overdrive**2 / (1 + 0.8 * overdrive) + 1e-9 * np.exp((vgs - 0.4) / 0.035) * (vgs < 0.4)
    vt, k = sqrt_fit(vgs, ids)
    assert vt == pytest.approx(0.4, abs=0.01)
    assert k == pytest.approx(5e-4, rel=0.05)


def test_bad_input_fails():
    with pytest.raises(MeasurementError):
        sqrt_fit([0.1, 0.2], [1e-6, 2e-6])
    with pytest.raises(MeasurementError):
        sqrt_fit([0.1, 0.2, 0.3], [3e-6, 2e-6, 1e-6])
    with pytest.raises(MeasurementError):
        sqrt_fit([0.1, 0.2, np.nan], [1e-6, 2e-6, 3e-6])
