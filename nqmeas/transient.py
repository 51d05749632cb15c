"""Settling of a transient record after an edge."""

import numpy as np

from .errors import MeasurementError
from .spectrum import uniform_record


def settling_time(time, value, edge, final=None, band=0.01, tail=0.02, hold=0.05):
    """Time from the edge until the output stays within band * |final| of final.

    final is the mean of the last `tail` fraction of the record unless given. The settling instant is where the
    output enters the band after its last excursion, interpolated linearly between samples. The last `hold`
    fraction of the record must lie inside the band, so a record that ends while still moving fails.
    """
    time, value = uniform_record(time, value)
    if not time[0] <= edge < time[-1]:
        raise MeasurementError(f"edge at {edge:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")

    span = time[-1] - time[0]
    if final is None:
        window = time >= time[-1] - tail * span
        if np.count_nonzero(window) < 2:
            raise MeasurementError("too few samples in the tail to take the final value")
        final = np.mean(value[window])
    limit = band * abs(final)
    if limit == 0:
        raise MeasurementError("final output is zero, so the band is empty")

    outside = np.abs(value - final) > limit
    if np.any(outside[time >= time[-1] - hold * span]):
        raise MeasurementError("output is still outside the band at the end of the record")

    after = np.flatnonzero(outside & (time >= edge))
    if len(after) == 0:
        raise MeasurementError("output is inside the band already at the edge, so nothing settles")
    last = after[-1]

    # band entry between the last excursion and the next sample
    error0 = abs(value[last] - final) - limit
    error1 = abs(value[last + 1] - final) - limit
    fraction = error0 / (error0 - error1)
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return max(settled, edge) - edge
