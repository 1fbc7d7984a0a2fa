"""INL, SNDR and ENOB of a record of conversions, and the swapped counts mapped onto the count scale."""

import math
from dataclasses import dataclass

import numpy as np

MIN_POINTS = 5


class EnobError(ValueError):
    """A record that no linearity figure can be drawn from."""


@dataclass(frozen=True)
class Linearity:
    slope: float
    intercept: float
    range_counts: float
    inl_worst_counts: float
    inl_rms_counts: float

    @property
    def sndr_db(self):
        """The range over 2 sqrt(2) times the rms residual, which holds noise and INL together."""
        if self.inl_rms_counts == 0:
            return math.inf
        return 20.0 * math.log10(self.range_counts / (2.0 * math.sqrt(2.0) * self.inl_rms_counts))

    @property
    def enob_bits(self):
        return (self.sndr_db - 1.76) / 6.02


def _record(capacitance_pf, counts):
    try:
        x = np.asarray(capacitance_pf, dtype=float)
        y = np.asarray(counts, dtype=float)
    except (TypeError, ValueError) as error:
        raise EnobError(f"capacitances and counts must be numbers: {error}") from error
    if x.ndim != 1 or x.shape != y.shape:
        raise EnobError("capacitances and counts must be flat lists of equal length")
    if x.size < MIN_POINTS:
        raise EnobError(f"a record needs at least {MIN_POINTS} conversions, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise EnobError("the record holds a non-finite number")
    if np.any(np.diff(x) <= 0):
        raise EnobError("capacitances must rise strictly through the record")
    if x[0] < 0:
        raise EnobError("a capacitance is negative")
    return x, y


def linearity(capacitance_pf, counts):
    """Best-fit line of count against capacitance and the residual after it, in counts."""
    x, y = _record(capacitance_pf, counts)
    slope, intercept = np.polyfit(x, y, 1)
    if not slope > 0:
        raise EnobError("the count does not grow with the capacitance")
    residual = y - (intercept + slope * x)
    return Linearity(
        slope=float(slope),
        intercept=float(intercept),
        range_counts=float(slope * (x[-1] - x[0])),
        inl_worst_counts=float(np.max(np.abs(residual))),
        inl_rms_counts=float(math.sqrt(np.mean(residual**2))),
    )


def parse_record(text):
    """Pairs 'capacitance_pf count', one a line; '#' starts a comment."""
    capacitance, counts = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2:
            raise EnobError(f"line {number}: expected 'capacitance count', got {line!r}")
        try:
            capacitance.append(float(words[0]))
            counts.append(float(words[1]))
        except ValueError as error:
            raise EnobError(f"line {number}: {error}") from error
    return capacitance, counts


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value <= 0:
        raise EnobError(f"{name} must be a positive whole count, got {value!r}")
    return int(value)


def calibrated_count(swapped_count, count_a, count_b):
    """A swapped count on the direct scale, N = nA nB / N_s.

    nA nB is M^2 times the square of the gain ratio, so the ratio cancels between the two halves.
    """
    return _count("nA", count_a) * _count("nB", count_b) / _count("the swapped count", swapped_count)


def plain_count(swapped_count, window):
    """A swapped count on the direct scale as M^2 / N_s, which keeps the gain ratio's square."""
    return _count("M", window) ** 2 / _count("the swapped count", swapped_count)
