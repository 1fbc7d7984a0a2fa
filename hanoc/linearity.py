"""INL of the period against the load after the best line, and the ENOB that it alone allows."""

import math
import warnings

import numpy as np

from . import measure
from .measure import MeasurementError

SENSOR_MIN_PF = 1.0
SENSOR_MAX_PF = 30.0
MIN_POINTS = 3


def _points(capacitance_pf, period):
    try:
        x = np.asarray(capacitance_pf, dtype=float)
        y = np.asarray(period, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"loads and periods must be numbers: {error}") from error
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError("loads and periods must be flat lists of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("loads or periods hold a non-finite number")
    # loads closer than 1 fF count as one
    if np.unique(np.round(x, 3)).size < MIN_POINTS:
        raise MeasurementError(f"a bow needs at least {MIN_POINTS} loads at least 1 fF apart")
    return x, y


def inl_rms_ff(capacitance_pf, period):
    """Rms residual of the period after its least-squares line, in fF of load.

    The residual is divided by the line's slope, so the period may be in any unit. A period that
    does not grow with the load is refused.
    """
    x, y = _points(capacitance_pf, period)
    slope, intercept = np.polyfit(x, y, 1)
    if not slope > 0:
        raise MeasurementError("the period must grow with the load")
    residual = y - (intercept + slope * x)
    return 1000.0 * math.sqrt(float(np.mean(residual**2))) / slope


def enob_bits(inl_ff, range_pf=SENSOR_MAX_PF - SENSOR_MIN_PF):
    """ENOB from an rms error alone: SNDR is the range over 2 sqrt(2) times the rms."""
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (inl_ff, range_pf)):
        raise MeasurementError("INL and range must be finite numbers")
    if inl_ff <= 0 or range_pf <= 0:
        raise MeasurementError("INL and range must be positive")
    sndr_db = 20.0 * math.log10(1000.0 * range_pf / (2.0 * math.sqrt(2.0) * inl_ff))
    return (sndr_db - 1.76) / 6.02


def read_columns(path, count):
    """Time and count waveforms from an ngspice wrdata file, which repeats the time before each."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise MeasurementError(f"{path} does not hold {count} waveforms")
    times = data[:, 0]
    if any(not np.array_equal(times, data[:, 2 * k]) for k in range(1, count)):
        raise MeasurementError(f"{path} holds waveforms on different time points")
    return times, [data[:, 2 * k + 1] for k in range(count)]


def settled_period(times, values, level, start, skip, periods):
    """Mean period over every whole cycle after start, once skip periods have passed.

    Cycles run between rising crossings of level. Fewer than the given number of periods after
    the skipped ones is an error.
    """
    edges = measure.crossings(times, values, level)
    edges = edges[edges > start]
    if edges.size < skip + periods + 1:
        raise MeasurementError(f"only {edges.size} rising edges after {start:g} s, {skip + periods + 1} needed")
    return measure.mean_period(edges, skip=skip)
