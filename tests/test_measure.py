import numpy as np
import pytest

from hanoc import measure
from hanoc.measure import MeasurementError


def sine(frequency, stop, points=20001):
    times = np.linspace(0.0, stop, points)
    return times, np.sin(2 * np.pi * frequency * times)


def test_period_of_a_sine():
    times, values = sine(1e6, 10e-6)
    edges = measure.crossings(times, values, 0.0)
    assert measure.mean_period(edges) == pytest.approx(1e-6, rel=1e-4)
    assert measure.crossings(times, values, 0.0, rising=False)[0] == pytest.approx(0.5e-6, rel=1e-3)


def test_line_and_zero_period():
    capacitance = np.array([1.0, 4.0, 8.0])
    period = 0.1 + 0.6 * capacitance
    assert measure.fit_line(capacitance, period) == pytest.approx((0.1, 0.6))
    assert measure.zero_period_pct(capacitance, period, 8.0) == pytest.approx(100 * 0.1 / 4.9)


def test_falling_period_is_refused():
    with pytest.raises(MeasurementError):
        measure.zero_period_pct([1.0, 4.0, 8.0], [5.0, 3.0, 1.0], 8.0)


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_worst_oscillator_is_picked_in_either_order(order):
    curves = {"one": ([1.0, 4.0, 8.0], [0.7, 2.5, 4.9]), "two": ([1.0, 4.0, 8.0], [0.8, 2.6, 5.0])}
    worst, share = measure.worst_zero_period_pct({name: curves[name] for name in order}, 8.0)
    assert worst == "two"
    assert share == pytest.approx(100 * 0.2 / 5.0)


def test_running_after_ignores_periods_before_start():
    edges = np.cumsum([1.0, 3.0, 2.0, 1.5, 1.2, 1.1, 1.09, 1.085, 1.08])
    assert measure.running_after(edges, edges[2]) == pytest.approx(edges[6])
    assert measure.running_after(edges, 0.0, tolerance=0.5) == pytest.approx(edges[2])


def test_running_after_needs_agreement():
    with pytest.raises(MeasurementError):
        measure.running_after([0.0, 1.0, 3.0, 6.0, 10.0], 0.0)
    with pytest.raises(MeasurementError):
        measure.running_after([0.0, 1.0], 0.0)


def test_settle_time_of_an_exponential():
    times = np.linspace(0.0, 100e-6, 10001)
    tau = 5e-6
    current = 1e-6 * (1 - np.exp(-times / tau))
    assert measure.settle_time(times, current, 0.0) == pytest.approx(tau * np.log(10), rel=1e-3)
    assert measure.settle_time(times, current, 20e-6) == 0.0


def test_boxcar_mean_of_a_ramp_lags_half_a_window():
    times = np.linspace(0.0, 10e-6, 1001)
    ends, means = measure.boxcar_mean(times, 2.0 * times, 1e-6)
    assert ends[0] == pytest.approx(1e-6)
    assert means == pytest.approx(2.0 * (ends - 0.5e-6), rel=1e-9)


def test_boxcar_mean_removes_a_fast_ringing():
    times = np.linspace(0.0, 10e-6, 200001)
    ringing = 0.5e-6 * np.sin(2 * np.pi * 2e9 * times)
    ends, means = measure.boxcar_mean(times, 1e-6 + ringing, 1e-6)
    assert np.max(np.abs(means - 1e-6)) < 1e-9


def test_boxcar_mean_refuses_a_bad_window():
    times = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.boxcar_mean(times, times, 0.0)
    with pytest.raises(MeasurementError):
        measure.boxcar_mean(times, times, 2e-6)
    with pytest.raises(MeasurementError):
        measure.boxcar_mean(times, times[:5], 0.1e-6)


def test_settle_time_refuses_a_dead_bias():
    times = np.linspace(0.0, 1e-3, 101)
    with pytest.raises(MeasurementError):
        measure.settle_time(times, np.full(101, 1e-12), 0.0, floor=1e-8)


def test_gain_ratio_sign():
    r1, r2 = 1.01, 1.0
    t1d, t2d, t1s, t2s = r1 * 20.3, r2 * 8.3, r1 * 8.3, r2 * 20.3
    assert measure.gain_ratio(t1d, t1s, t2d, t2s) == pytest.approx(1.01)
    assert measure.gain_ratio(t2d, t2s, t1d, t1s) == pytest.approx(1 / 1.01)
    assert measure.residual_pct(t1d, t1s, t2d, t2s) == pytest.approx(1.0)
    assert measure.residual_pct(t2d, t2s, t1d, t1s) == pytest.approx(100 * (1 - 1 / 1.01))


@pytest.mark.parametrize(
    "times, values",
    [([0.0, 1.0], [0.0]), ([0.0], [0.0]), ([0.0, np.nan], [0.0, 1.0]), ([1.0, 0.0], [0.0, 1.0])],
)
def test_garbled_waveforms_are_refused(times, values):
    with pytest.raises(MeasurementError):
        measure.crossings(times, values, 0.5)


def test_bad_periods_are_refused():
    with pytest.raises(MeasurementError):
        measure.gain_ratio(1.0, -1.0, 1.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.gain_ratio(1.0, float("nan"), 1.0, 1.0)


def test_window_count_known_answer():
    # 256 periods of 4 us hold 1024 us, which is 320 periods of 3.2 us
    assert measure.window_count(10e-6, 256, 4e-6, 10.5e-6, 3.2e-6) == 320
    # twice the OSC2 period halves the count
    assert measure.window_count(10e-6, 256, 4e-6, 10.5e-6, 6.4e-6) == 160


def test_window_count_edges_and_phase():
    # an OSC2 edge exactly at the opening is not counted, one at the closing is
    assert measure.window_count(0.0, 4, 1.0, 0.0, 1.0) == 4
    # a ratio of 2.5 reads 2 or 3 by phase, and never the other way round
    assert measure.window_count(0.0, 1, 2.5, 0.1, 1.0) == 3
    assert measure.window_count(0.0, 1, 2.5, 0.9, 1.0) == 2


def test_window_count_with_an_edge_before_or_after_the_opening():
    early = measure.window_count(20.0, 10, 1.0, 0.25, 0.7)
    late = measure.window_count(20.0, 10, 1.0, 40.25, 0.7)
    assert early == late == 14


@pytest.mark.parametrize(
    "arguments",
    [
        (0.0, 256, 0.0, 0.0, 1.0),
        (0.0, 256, 1.0, 0.0, -1.0),
        (0.0, 0, 1.0, 0.0, 1.0),
        (0.0, 2.5, 1.0, 0.0, 1.0),
        (float("nan"), 256, 1.0, 0.0, 1.0),
        ("1e-6", 256, 1.0, 0.0, 1.0),
    ],
)
def test_window_count_refuses_bad_input(arguments):
    with pytest.raises(measure.MeasurementError):
        measure.window_count(*arguments)


def test_load_gain_known_answer():
    loads = [1.0, 8.0, 30.0]
    periods = [0.5e-6 * (load + 0.33) for load in loads]
    gain, offset = measure.load_gain(loads, periods)
    assert gain == pytest.approx(0.5e-6)
    assert offset == pytest.approx(0.33)


def test_slope_residual_sign_and_order():
    loads = [1.0, 4.0, 8.0, 30.0]
    first = [0.5063e-6 * (load + 0.327) for load in loads]
    second = [0.5e-6 * (load + 0.358) for load in loads]
    assert measure.slope_residual_pct(loads, first, second) == pytest.approx(1.26)
    assert measure.slope_residual_pct(loads, second, first) == pytest.approx(100 * (0.5 / 0.5063 - 1))


def test_slope_residual_ignores_equal_offsets_only():
    # periods equal near 7 pF, gains 0.6 % apart: the mismatch is the slopes', not the periods'
    loads = [1.0, 8.0, 30.0]
    first = [0.503e-6 * (load + 0.30) for load in loads]
    second = [0.5e-6 * (load + 0.30 + 7.3 * 0.006) for load in loads]
    assert measure.slope_residual_pct(loads, first, second) == pytest.approx(0.6)


@pytest.mark.parametrize(
    "loads, periods",
    [
        ([1.0, 30.0], [0.6e-6, 15e-6]),
        ([1.0, 8.0, 8.0], [0.6e-6, 4e-6, 4e-6]),
        ([1.0, 8.0, 30.0], [0.6e-6, 4e-6]),
        ([1.0, 8.0, 30.0], [0.6e-6, float("nan"), 15e-6]),
        ([1.0, 8.0, 30.0], [0.6e-6, -4e-6, 15e-6]),
        ([1.0, 8.0, 30.0], [15e-6, 4e-6, 0.6e-6]),
    ],
)
def test_load_gain_refuses_garbled_input(loads, periods):
    with pytest.raises(MeasurementError):
        measure.load_gain(loads, periods)


def test_controller_window_open_known_answers():
    # OSC1 rises at 1, 5, 9, 13 ... us
    # OSC2 first before OSC1's first edge: sampled at the first, window on the third
    assert measure.controller_window_open(1e-6, 5e-6, 4e-6, 0.5e-6) == pytest.approx(9e-6)
    # between the first and second: sampled at the second, window on the fourth
    assert measure.controller_window_open(1e-6, 5e-6, 4e-6, 3e-6) == pytest.approx(13e-6)
    # later: sampled at the first edge after it, window two edges on
    assert measure.controller_window_open(1e-6, 5e-6, 4e-6, 10e-6) == pytest.approx(21e-6)
    # twice the period moves the later case by two periods
    assert measure.controller_window_open(1e-6, 5e-6, 8e-6, 10e-6) == pytest.approx(29e-6)


@pytest.mark.parametrize(
    "values",
    [(5e-6, 1e-6, 4e-6, 3e-6), (1e-6, 5e-6, 0.0, 3e-6), (1e-6, 5e-6, 4e-6, 0.0), (1e-6, float("nan"), 4e-6, 3e-6)],
)
def test_controller_window_open_refuses_garbled_edges(values):
    with pytest.raises(MeasurementError):
        measure.controller_window_open(*values)
