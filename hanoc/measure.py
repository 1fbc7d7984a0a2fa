"""Waveform measurements shared by the benches."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def _series(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasurementError("time and value series must be one-dimensional and of equal length")
    if times.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a non-finite number")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("time must not decrease")
    return times, values


def crossings(times, values, level, rising=True):
    """Times at which the waveform crosses level, linearly interpolated."""
    times, values = _series(times, values)
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    """Periods between consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("a period needs at least two edges")
    result = np.diff(edges)
    if np.any(result <= 0):
        raise MeasurementError("edges must be strictly increasing")
    return result


def mean_period(edges, skip=1):
    """Mean period over whole cycles after dropping the first skip periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < skip + 3:
        raise MeasurementError(f"need at least {skip + 3} edges, got {edges.size}")
    periods(edges)
    used = edges[skip:]
    return (used[-1] - used[0]) / (used.size - 1)


def fit_line(x, y):
    """Least-squares line y = intercept + slope x; returns (intercept, slope)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise MeasurementError("a line needs at least two points of equal count")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("line data holds a non-finite number")
    if np.ptp(x) == 0:
        raise MeasurementError("a line needs two distinct abscissae")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


def zero_period_pct(capacitances, period_values, reference):
    """Period extrapolated to zero load, in percent of the fitted period at the reference load."""
    intercept, slope = fit_line(capacitances, period_values)
    at_reference = intercept + slope * reference
    if slope <= 0 or at_reference <= 0:
        raise MeasurementError("period must grow with load")
    return 100.0 * intercept / at_reference


def worst_zero_period_pct(curves, reference):
    """Largest zero-load share over several oscillators; curves maps a name to (C, T)."""
    if not curves:
        raise MeasurementError("no oscillator curves given")
    shares = {name: zero_period_pct(c, t, reference) for name, (c, t) in curves.items()}
    worst = max(shares, key=lambda name: shares[name])
    return worst, shares[worst]


def running_after(edges, start, tolerance=0.02):
    """End of the first two consecutive periods after start that differ by less than tolerance.

    Periods count only when both of their edges lie at or after start. Returns the time of the
    closing edge, which is never earlier than start.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasurementError("fewer than two whole periods after the start instant")
    span = periods(edges)
    for k in range(span.size - 1):
        if abs(span[k + 1] - span[k]) < tolerance * span[k]:
            return float(edges[k + 2])
    raise MeasurementError("no two consecutive periods agree within the tolerance")


def boxcar_mean(times, values, window):
    """Mean of the waveform over the window that ends at each sample, from its integral.

    Returns the times and means from the first instant at which a whole window lies behind.
    """
    times, values = _series(times, values)
    if not window > 0:
        raise MeasurementError("the averaging window must be positive")
    if times[-1] - times[0] < window:
        raise MeasurementError("the waveform is shorter than the averaging window")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(times))))
    ends = times[times >= times[0] + window]
    behind = np.interp(ends - window, times, integral)
    ahead = np.interp(ends, times, integral)
    return ends, (ahead - behind) / window


def settle_time(times, values, start, fraction=0.9, floor=None):
    """Time after start until the waveform reaches fraction of its final value and stays there.

    Zero if it is already there at start. A final value at or below floor means the quantity never
    came up, which is an error rather than an instant settling.
    """
    times, values = _series(times, values)
    if start < times[0] or start > times[-1]:
        raise MeasurementError("start instant lies outside the waveform")
    final = values[-1]
    if floor is not None and final <= floor:
        raise MeasurementError(f"final value {final:g} is not above the floor {floor:g}")
    if final <= 0:
        raise MeasurementError("final value must be positive")
    target = fraction * final
    after = times >= start
    below = np.nonzero(after & (values < target))[0]
    if below.size == 0:
        return 0.0
    last = below[-1]
    if last + 1 >= times.size:
        raise MeasurementError("waveform ends below its own target")
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    crossing = t0 + (target - v0) * (t1 - t0) / (v1 - v0)
    return max(0.0, float(crossing - start))


def gain_ratio(t1_direct, t1_swapped, t2_direct, t2_swapped):
    """R1/R2 from the four periods of a direct and a swapped run with the same two loads."""
    values = (t1_direct, t1_swapped, t2_direct, t2_swapped)
    if any(not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0 for v in values):
        raise MeasurementError("periods must be positive finite numbers")
    return math.sqrt(t1_direct * t1_swapped / (t2_direct * t2_swapped))


def residual_pct(t1_direct, t1_swapped, t2_direct, t2_swapped):
    """Magnitude of the gain mismatch left between the oscillators, in percent."""
    return 100.0 * abs(gain_ratio(t1_direct, t1_swapped, t2_direct, t2_swapped) - 1.0)


def load_gain(loads_pf, periods_s):
    """Capacitance-to-period gain R and zero-load offset c0 from periods at three or more loads.

    Returns (R in s/pF, c0 in pF) of the least-squares line T = R (C + c0).
    """
    loads = np.asarray(loads_pf, dtype=float)
    values = np.asarray(periods_s, dtype=float)
    if loads.ndim != 1 or loads.shape != values.shape:
        raise MeasurementError("loads and periods must be one-dimensional and of equal length")
    if np.unique(loads).size < 3:
        raise MeasurementError("a gain needs periods at three or more distinct loads")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(values))):
        raise MeasurementError("loads and periods must be finite numbers")
    if np.any(loads <= 0) or np.any(values <= 0):
        raise MeasurementError("loads and periods must be positive")
    intercept, slope = fit_line(loads, values)
    if slope <= 0:
        raise MeasurementError("period must grow with load")
    return slope, intercept / slope


def slope_residual_pct(loads_pf, osc1_periods_s, osc2_periods_s):
    """Signed gain mismatch R1/R2 - 1 in percent, each R the slope of an oscillator's period
    against its load."""
    r1, _ = load_gain(loads_pf, osc1_periods_s)
    r2, _ = load_gain(loads_pf, osc2_periods_s)
    return 100.0 * (r1 / r2 - 1.0)


def controller_window_open(osc1_first_s, osc1_second_s, osc1_period_s, osc2_first_s):
    """Instant at which the controller's window opens, on an OSC1 rising edge.

    OSC1 rises first at osc1_first_s and then at osc1_second_s + k * osc1_period_s. OSC2's first
    rising edge sets a flag that two OSC1 flops carry to the window, so the window opens on the
    second OSC1 edge after the one that first samples the flag.
    """
    values = (osc1_first_s, osc1_second_s, osc1_period_s, osc2_first_s)
    if any(not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise MeasurementError("edge times must be finite numbers")
    if osc1_period_s <= 0:
        raise MeasurementError("the OSC1 period must be positive")
    if not 0 < osc1_first_s < osc1_second_s or osc2_first_s <= 0:
        raise MeasurementError("OSC1's first edge must come before its second, and both oscillators must start")
    if osc2_first_s < osc1_first_s:
        sampling = 1
    elif osc2_first_s < osc1_second_s:
        sampling = 2
    else:
        sampling = 3 + math.floor((osc2_first_s - osc1_second_s) / osc1_period_s)
    return osc1_second_s + sampling * osc1_period_s


def window_count(open_s, window_periods, osc1_period_s, osc2_edge_s, osc2_period_s):
    """OSC2 rising edges inside a window of whole OSC1 periods that opens at open_s.

    Both oscillators are taken as periodic from their measured edges: OSC2 rises at
    osc2_edge_s + k * osc2_period_s. An edge at the opening is outside the window, one at the
    closing inside, as in the counter.
    """
    values = (open_s, osc1_period_s, osc2_edge_s, osc2_period_s)
    if any(not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise MeasurementError("window times must be finite numbers")
    if osc1_period_s <= 0 or osc2_period_s <= 0:
        raise MeasurementError("periods must be positive")
    if not isinstance(window_periods, int) or window_periods < 1:
        raise MeasurementError("the window must hold a whole positive number of periods")
    close_s = open_s + window_periods * osc1_period_s
    return math.floor((close_s - osc2_edge_s) / osc2_period_s) - math.floor((open_s - osc2_edge_s) / osc2_period_s)
