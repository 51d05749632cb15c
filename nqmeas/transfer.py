"""DC transfer of the multiplier: bilinear fit, burst products and X feedthrough.

Grid file: one row a grid point, columns x, y and vout (differential volts), in any order. It is what
`wrdata FILE ydiff vout` writes after a nested DC sweep with X as the inner source (x is the scale column, and the
pair form x ydiff x vout is accepted too), and it is also a plain table `x y vout` that a control loop writes with
`echo`. The transfer grid has 9 x 9 points with X and Y from -0.2 to +0.2 V, and must hold the four corners.

Burst file: the same three columns, one row a burst, with vout sampled the clock after ready.

Feedthrough files: the sweep is `wrdata FILE vout` of an X sweep at Y = 0 (columns x and vout), one block a
mismatch sample appended with `set appendwrite`; a new block starts where x falls back. The full-scale file is a
header-less table with one row a sample, in the same order: vout at x = y = +0.2 V and vout at x = y = 0.
"""

import numpy as np

from .errors import MeasurementError
from .wrdata import read_columns, read_wrdata, resolve

CORNER_TOLERANCE = 1e-6


def read_points(name, min_rows=1):
    x, (y, vout) = read_wrdata(name, 2, min_rows=min_rows)
    return x, y, vout


def bilinear_fit(x, y, vout):
    """Least-squares c0 + c1 x + c2 y + c3 x y; returns (c0, c1, c2, c3)."""
    x, y, vout = (np.asarray(array, dtype=float) for array in (x, y, vout))
    if not (x.shape == y.shape == vout.shape) or x.ndim != 1:
        raise MeasurementError("x, y and vout must be matching 1-D arrays")
    basis = np.column_stack([np.ones_like(x), x, y, x * y])
    if len(x) < 4 or np.linalg.matrix_rank(basis) < 4:
        raise MeasurementError("grid too small or degenerate for a bilinear fit")
    coefficients, *_ = np.linalg.lstsq(basis, vout, rcond=None)
    return tuple(coefficients)


def surface(coefficients, x, y):
    c0, c1, c2, c3 = coefficients
    return c0 + c1 * x + c2 * y + c3 * x * y


def point(x, y, vout, at_x, at_y):
    """vout at a grid point that must be present exactly once."""
    match = np.flatnonzero((np.abs(x - at_x) <= CORNER_TOLERANCE) & (np.abs(y - at_y) <= CORNER_TOLERANCE))
    if len(match) != 1:
        raise MeasurementError(f"grid has {len(match)} points at x = {at_x:g}, y = {at_y:g} V, one needed")
    return vout[match[0]]


def bilinear(x, y, vout, span=0.2):
    """Full scale, nonlinearity against the best bilinear fit, corner signs and the product gain.

    fs = vout(+span, +span); nonlin_pct = 100 max |vout - fit| / |fs|.
    """
    x, y, vout = (np.asarray(array, dtype=float) for array in (x, y, vout))
    coefficients = bilinear_fit(x, y, vout)
    full_scale = point(x, y, vout, span, span)
    if full_scale == 0:
        raise MeasurementError("full-scale output is zero")

    deviation = np.max(np.abs(vout - surface(coefficients, x, y)))
    signs = {
        f"sign_{name}": int(np.sign(point(x, y, vout, sx * span, sy * span)))
        for name, sx, sy in (("pp", 1, 1), ("pn", 1, -1), ("np", -1, 1), ("nn", -1, -1))
    }
    return {
        "fs_mv": 1e3 * full_scale,
        "nonlin_pct": 100 * deviation / abs(full_scale),
        **signs,
        "gain_xy": coefficients[3],
    }


def burst_rows(grid, samples, span=0.2):
    """Each burst sample as (x, y, vout, fit, error in %FS), with the fit made on the DC grid."""
    coefficients = bilinear_fit(*grid)
    reference = surface(coefficients, span, span)
    if reference == 0:
        raise MeasurementError("fitted full scale is zero")
    x, y, vout = (np.asarray(array, dtype=float) for array in samples)
    if len(vout) == 0:
        raise MeasurementError("no burst samples")
    fit = surface(coefficients, x, y)
    error = 100 * (vout - fit) / abs(reference)
    return list(zip(x, y, vout, fit, error))


def burst_error(grid, samples, span=0.2):
    """100 max |vout_sample - fit(x, y)| / |fit(+span, +span)|, with the fit made on the DC grid."""
    return max(abs(row[4]) for row in burst_rows(grid, samples, span))


def split_sweeps(x, vout):
    """Blocks of an appended sweep file, cut where x falls back."""
    starts = np.flatnonzero(np.diff(x) < 0) + 1
    blocks = list(zip(np.split(x, starts), np.split(vout, starts)))
    lengths = {len(block[0]) for block in blocks}
    if len(lengths) != 1:
        raise MeasurementError(f"sweep blocks have unequal lengths {sorted(lengths)}")
    for sweep, _ in blocks:
        if len(sweep) < 3 or np.any(np.diff(sweep) <= 0):
            raise MeasurementError("each sweep block must rise in x over 3 points or more")
    return blocks


def feedthrough(sweeps, full_scales):
    """X feedthrough at Y = 0 and the static offset, for one or more mismatch samples.

    For every sample, ft = 100 max_x |vout(x) - vout(0)| / |fs - v00|, where vout(0) is the sweep read at x = 0,
    fs is vout at x = y = +0.2 V and v00 is vout at x = y = 0. The offset is v00 itself, in mV and as 100 v00 / fs.
    With two samples or more, ft_pct is the mean plus three sample standard deviations, and the offset reported is
    the sample of largest magnitude.
    """
    if len(sweeps) != len(full_scales) or not sweeps:
        raise MeasurementError(f"{len(sweeps)} sweep(s) against {len(full_scales)} full-scale row(s)")

    percentages = []
    offsets = []
    for (x, vout), (full_scale, centre) in zip(sweeps, full_scales):
        if not x[0] <= 0 <= x[-1]:
            raise MeasurementError("X sweep does not span x = 0")
        swing = abs(full_scale - centre)
        if swing == 0:
            raise MeasurementError("full scale equals the zero-input output")
        at_zero = np.interp(0.0, x, vout)
        if abs(at_zero - centre) > 0.01 * swing:
            raise MeasurementError(
                f"sweep reads {at_zero:g} V at x = 0 but the full-scale row gives {centre:g} V; samples out of order?"
            )
        percentages.append(100 * np.max(np.abs(vout - at_zero)) / swing)
        offsets.append((centre, full_scale))

    percentages = np.array(percentages)
    if len(percentages) > 1:
        mean, sigma = np.mean(percentages), np.std(percentages, ddof=1)
        figure = mean + 3 * sigma
    else:
        mean, sigma = percentages[0], 0.0
        figure = percentages[0]
    centre, full_scale = max(offsets, key=lambda pair: abs(pair[0]))
    return {
        "ft_pct": figure,
        "ft_mean_pct": mean,
        "ft_sigma_pct": sigma,
        "ft_max_pct": np.max(percentages),
        "samples": len(percentages),
        "offset_mv": 1e3 * centre,
        "offset_pct": 100 * centre / full_scale,
    }


def read_feedthrough(sweep_name, full_scale_name):
    x, (vout,) = read_wrdata(sweep_name, 1, min_rows=3)
    table = read_columns(full_scale_name)
    if table.shape[1] != 2:
        raise MeasurementError(f"{resolve(full_scale_name)}: {table.shape[1]} columns, two needed (fs, v00)")
    return split_sweeps(x, vout), [tuple(row) for row in table]
