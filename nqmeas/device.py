"""Square-law extraction for the device characterisation."""

import numpy as np

from .errors import MeasurementError


def sqrt_fit(vgs, ids):
    """(vt, k) of Id = K (Vgs - Vt)^2 from the steepest segment of sqrt(Id) against Vgs.

    The line through that segment meets zero at vt, and its slope is sqrt(K). For a pMOS pass Vsg and |Id|.
    """
    vgs = np.asarray(vgs, dtype=float)
    ids = np.abs(np.asarray(ids, dtype=float))
    if vgs.ndim != 1 or vgs.shape != ids.shape or len(vgs) < 3:
        raise MeasurementError("sqrt_fit needs matching vgs and ids arrays of 3 points or more")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids))):
        raise MeasurementError("sqrt_fit input not finite")

    order = np.argsort(vgs)
    vgs, root = vgs[order], np.sqrt(ids[order])
    if np.any(np.diff(vgs) <= 0):
        raise MeasurementError("sqrt_fit input repeats a vgs value")

    slopes = np.diff(root) / np.diff(vgs)
    steepest = int(np.argmax(slopes))
    slope = slopes[steepest]
    if slope <= 0:
        raise MeasurementError("sqrt(ids) never rises with vgs")
    vt = vgs[steepest] - root[steepest] / slope
    return vt, slope**2
