from pathlib import Path

import numpy as np
import pytest

from nqmeas import MeasurementError, bilinear, bilinear_fit, burst_error, feedthrough
from nqmeas.transfer import burst_rows
from nqmeas.transfer import read_points, split_sweeps

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = np.linspace(-0.2, 0.2, 9)
COEFFICIENTS = (0.004, 0.03, -0.02, 4.5)



def full_scale():
    c0, c1, c2, c3 = COEFFICIENTS
    return c0 + 0.2 * (c1 + c2) + 0.04 * c3


def grid():
    x, y = (axis.ravel() for axis in np.meshgrid(LEVELS, LEVELS))
    c0, c1, c2, c3 = COEFFICIENTS
    return x, y, c0 + c1 * x + c2 * y + c3 * x * y


def leverage(x, y):
    """Hat-matrix diagonal of the bilinear basis on the symmetric grid, where the basis is orthogonal."""
    return 1 / len(x) + x**2 / np.sum(x**2) + y**2 / np.sum(y**2) + (x * y) ** 2 / np.sum((x * y) ** 2)


def test_fit_recovers_coefficients():
    assert bilinear_fit(*grid()) == pytest.approx(COEFFICIENTS, abs=1e-12)


@pytest.mark.parametrize("position", ["first", "last", "middle"])
def test_bump_gives_known_nonlinearity(position):
    x, y, vout = grid()
    worst = np.flatnonzero(np.isclose(x, 0.05) & np.isclose(y, 0.1))[0]
    order = [index for index in range(len(x)) if index != worst]
    order = {"first": [worst] + order, "last": order + [worst], "middle": order[:40] + [worst] + order[40:]}[position]
    bump = 0.003
    vout = vout.copy()
    vout[worst] += bump

    figures = bilinear(x[order], y[order], vout[order])
    expected = 100 * bump * (1 - leverage(x, y)[worst]) / full_scale()
    assert figures["fs_mv"] == pytest.approx(1e3 * full_scale(), rel=1e-9)
    assert figures["nonlin_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["gain_xy"] == pytest.approx(4.5, rel=0.01)


def test_corner_signs_follow_the_product():
    x, y, vout = grid()
    figures = bilinear(x, y, vout)
    assert (figures["sign_pp"], figures["sign_pn"], figures["sign_np"], figures["sign_nn"]) == (1, -1, -1, 1)

    inverted = bilinear(x, y, -vout)
    assert (inverted["sign_pp"], inverted["sign_pn"], inverted["sign_np"], inverted["sign_nn"]) == (-1, 1, 1, -1)
    assert inverted["fs_mv"] < 0
    assert inverted["gain_xy"] == pytest.approx(-4.5)


def test_swapped_axes_move_the_signs():
    x, y, _ = grid()
    vout = 0.3 * x + 1.0 * x * y
    figures = bilinear(x, y, vout)
    assert (figures["sign_pp"], figures["sign_pn"], figures["sign_np"], figures["sign_nn"]) == (1, 1, -1, -1)


def test_grid_without_corner_fails():
    x, y, vout = grid()
    keep = ~(np.isclose(x, 0.2) & np.isclose(y, 0.2))
    with pytest.raises(MeasurementError, match="x = 0.2, y = 0.2"):
        bilinear(x[keep], y[keep], vout[keep])
    with pytest.raises(MeasurementError):
        bilinear_fit(x[:3], y[:3], vout[:3])


def test_grid_from_ngspice_in_both_forms():
    for name in ("meas_grid.dat", "meas_grid_single.dat"):
        figures = bilinear(*read_points(CASES / name))
        assert figures["fs_mv"] == pytest.approx(176)
        assert figures["gain_xy"] == pytest.approx(4)
        assert figures["nonlin_pct"] < 1e-9


@pytest.mark.parametrize("worst", [0, -1])
def test_burst_error_takes_the_worst_sample(worst):
    x, y, vout = grid()
    samples_x = np.array([0.2, -0.1, 0.05, -0.2, 0.1])
    samples_y = np.array([0.2, 0.15, -0.05, -0.2, 0.0])
    c0, c1, c2, c3 = COEFFICIENTS
    errors = np.array([0.001, -0.002, 0.0005, 0.0015, -0.001])
    errors[worst] = -0.006
    samples_vout = c0 + c1 * samples_x + c2 * samples_y + c3 * samples_x * samples_y + errors
    figure = burst_error((x, y, vout), (samples_x, samples_y, samples_vout))
    assert figure == pytest.approx(100 * 0.006 / full_scale(), rel=1e-9)


def test_burst_rows_keep_the_sign_and_order():
    x, y, vout = grid()
    c0, c1, c2, c3 = COEFFICIENTS
    samples_x = np.array([0.2, -0.1])
    samples_y = np.array([0.2, 0.15])
    exact = c0 + c1 * samples_x + c2 * samples_y + c3 * samples_x * samples_y
    rows = burst_rows((x, y, vout), (samples_x, samples_y, exact + np.array([0.003, -0.001])))
    assert [row[0] for row in rows] == [0.2, -0.1]
    assert rows[0][3] == pytest.approx(exact[0])
    assert rows[0][4] == pytest.approx(100 * 0.003 / full_scale())
    assert rows[1][4] == pytest.approx(-100 * 0.001 / full_scale())


def test_burst_rows_need_samples():
    with pytest.raises(MeasurementError, match="no burst samples"):
        burst_rows(grid(), (np.array([]), np.array([]), np.array([])))


def sweep(gain_positive, gain_negative, centre, points=17):
    x = np.linspace(-0.2, 0.2, points)
    return x, centre + np.where(x > 0, gain_positive, gain_negative) * x


def test_feedthrough_single_sample_both_ends():
    for positive, negative in ((0.01, 0.04), (0.04, 0.01)):
        figures = feedthrough([sweep(positive, negative, 0.002)], [(0.182, 0.002)])
        assert figures["ft_pct"] == pytest.approx(100 * 0.04 * 0.2 / 0.18)
        assert figures["offset_mv"] == pytest.approx(2)
        assert figures["offset_pct"] == pytest.approx(100 * 0.002 / 0.182)
        assert figures["samples"] == 1


def test_feedthrough_mean_plus_three_sigma():
    gains = [0.01, 0.03, 0.02, 0.05]
    offsets = [0.001, -0.004, 0.002, 0.0035]
    sweeps = [sweep(gain, gain, offset) for gain, offset in zip(gains, offsets)]
    rows = [(0.2 + offset, offset) for offset in offsets]
    percentages = 100 * np.array(gains) * 0.2 / 0.2
    figures = feedthrough(sweeps, rows)
    assert figures["ft_pct"] == pytest.approx(np.mean(percentages) + 3 * np.std(percentages, ddof=1))
    assert figures["ft_max_pct"] == pytest.approx(5)
    assert figures["offset_mv"] == pytest.approx(-4)

    reversed_figures = feedthrough(sweeps[::-1], rows[::-1])
    assert reversed_figures["ft_pct"] == pytest.approx(figures["ft_pct"])
    assert reversed_figures["offset_mv"] == pytest.approx(-4)


def test_feedthrough_rows_out_of_order_fail():
    sweeps = [sweep(0.01, 0.01, 0.001), sweep(0.01, 0.01, 0.02)]
    with pytest.raises(MeasurementError, match="out of order"):
        feedthrough(sweeps, [(0.2, 0.02), (0.2, 0.001)])
    with pytest.raises(MeasurementError):
        feedthrough(sweeps, [(0.2, 0.001)])


def test_split_sweeps():
    x = np.tile(np.linspace(-0.2, 0.2, 5), 3)
    blocks = split_sweeps(x, np.arange(15.0))
    assert len(blocks) == 3
    assert list(blocks[2][1]) == [10, 11, 12, 13, 14]
    with pytest.raises(MeasurementError, match="unequal"):
        split_sweeps(x[:-1], np.arange(14.0))
