"""Supply current."""

import numpy as np

from measure import MeasureError


def mean_current(time, idd, start, end):
    """Mean of idd over [start, end] by trapezoids on the simulator's own time points."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("current window %.2f to %.2f ns lies outside the record" % (start, end))
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate(([np.interp(start, time, idd)], idd[inside], [np.interp(end, time, idd)]))
    return np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (end - start)
