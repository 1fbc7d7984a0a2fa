"""The open-sensor threshold and the latch's forbidden time."""

import numpy as np

from .measure import MeasurementError

# A swapped count above this many times M sets OPEN. It must equal the controller's own.
OPEN_LIMIT_M = 12


def both_below(times, first, second, level, start):
    """Intervals after start during which both waveforms lie below level, linear between points.

    Returns an array of (begin, end) rows in time order, with touching intervals joined.
    """
    try:
        t = np.asarray(times, dtype=float)
        a = np.asarray(first, dtype=float) - level
        b = np.asarray(second, dtype=float) - level
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"waveforms must be numbers: {error}") from error
    if t.ndim != 1 or a.shape != t.shape or b.shape != t.shape or t.size < 2:
        raise MeasurementError("waveforms must be flat, of equal length and at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasurementError("waveform holds a non-finite number")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time must not decrease")
    if not t[0] <= start < t[-1]:
        raise MeasurementError("start instant lies outside the waveform")

    # each segment's part below level, as fractions of the segment, for each waveform
    def below(values):
        v0, v1 = values[:-1], values[1:]
        with np.errstate(divide="ignore", invalid="ignore"):
            cross = np.where(v0 != v1, v0 / (v0 - v1), 0.0)
        low = np.where(v0 < 0, 0.0, np.where(v1 < 0, cross, 1.0))
        high = np.where(v1 < 0, 1.0, np.where(v0 < 0, cross, 0.0))
        return low, high

    low_a, high_a = below(a)
    low_b, high_b = below(b)
    t0, t1 = t[:-1], t[1:]
    begin = np.maximum(t0 + np.maximum(low_a, low_b) * (t1 - t0), start)
    end = t0 + np.minimum(high_a, high_b) * (t1 - t0)
    keep = end > begin
    begin, end = begin[keep], end[keep]

    joined = []
    for left, right in zip(begin, end):
        if joined and left <= joined[-1][1]:
            joined[-1][1] = max(joined[-1][1], right)
        else:
            joined.append([left, right])
    return np.array(joined, dtype=float).reshape(-1, 2)
