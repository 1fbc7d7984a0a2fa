import math

import numpy as np
import pytest

from hanoc import linearity, open_sensor
from hanoc.measure import MeasurementError


def test_square_root_bow():
    # sqrt(C) at 1, 4 and 9 pF: the best line is 6/7 + 12/49 C, the residuals -5/49, 8/49, -3/49
    loads = [1.0, 4.0, 9.0]
    period = [math.sqrt(c) * 1e-6 for c in loads]
    assert linearity.inl_rms_ff(loads, period) == pytest.approx(1000 * math.sqrt(98 / 3) / 12, rel=1e-9)


def test_quadratic_bow():
    # T = C + k (C - 1)^2 at 1, 2 and 3 pF: slope 1 + 2k, residuals k (1, -2, 1)/3
    k = 0.03
    loads = np.array([1.0, 2.0, 3.0])
    period = loads + k * (loads - 1) ** 2
    expected = 1000 * k * math.sqrt(2) / 3 / (1 + 2 * k)
    assert linearity.inl_rms_ff(loads, period) == pytest.approx(expected, rel=1e-9)
    assert linearity.inl_rms_ff(loads[::-1], period[::-1]) == pytest.approx(expected, rel=1e-9)


def test_straight_line_reads_zero():
    loads = np.array([1, 5, 9, 13, 17, 21, 25, 30], dtype=float)
    assert linearity.inl_rms_ff(loads, 0.15e-6 + 0.5e-6 * loads) == pytest.approx(0.0, abs=1e-6)


def test_residual_is_divided_by_the_slope():
    loads = np.array([1.0, 4.0, 9.0])
    bow = np.sqrt(loads)
    once = linearity.inl_rms_ff(loads, bow)
    assert linearity.inl_rms_ff(loads, 2 * bow) == pytest.approx(once)
    assert linearity.inl_rms_ff(loads, bow + 3.0) == pytest.approx(once)


def test_falling_period_is_refused():
    loads = np.array([1.0, 4.0, 9.0])
    with pytest.raises(MeasurementError):
        linearity.inl_rms_ff(loads, -np.sqrt(loads))


def test_enob_of_the_first_oscillator():
    # the design review's 7.26 and 7.52 bits come from unrounded rms values, so they agree to 0.01
    assert linearity.enob_bits(55.0) == pytest.approx(7.2508, abs=1e-3)
    assert linearity.enob_bits(46.0) == pytest.approx(7.5086, abs=1e-3)
    assert linearity.enob_bits(70.0) == pytest.approx(6.9028, abs=1e-3)
    for inl, bits in ((55.0, 7.26), (46.0, 7.52), (70.0, 6.90)):
        assert linearity.enob_bits(inl) == pytest.approx(bits, abs=0.015)


def test_enob_halving_the_error_gains_one_bit():
    assert linearity.enob_bits(10.0) - linearity.enob_bits(20.0) == pytest.approx(20 * math.log10(2) / 6.02)
    assert linearity.enob_bits(20.0, range_pf=58.0) == pytest.approx(linearity.enob_bits(10.0))


@pytest.mark.parametrize(
    "loads, period",
    [
        ([1.0, 30.0], [1.0, 2.0]),
        ([1.0, 15.0, 30.0], [1.0, 2.0]),
        ([1.0, 15.0, 30.0], [1.0, float("nan"), 3.0]),
        ([1.0, float("inf"), 30.0], [1.0, 2.0, 3.0]),
        ([8.0, 8.0, 8.0, 30.0], [1.0, 1.1, 1.2, 3.0]),
        ([8.0, 8.0001, 8.0002], [1.0, 1.1, 1.2]),
        (["1p", "2p", "3p"], [1.0, 2.0, 3.0]),
        ([[1.0, 2.0, 3.0]], [[1.0, 2.0, 3.0]]),
        ([], []),
    ],
)
def test_garbled_or_short_input_is_refused(loads, period):
    with pytest.raises(MeasurementError):
        linearity.inl_rms_ff(loads, period)


@pytest.mark.parametrize("inl", [0.0, -20.0, float("nan"), float("inf"), "20"])
def test_enob_refuses_a_meaningless_error(inl):
    with pytest.raises(MeasurementError):
        linearity.enob_bits(inl)


# Latch in its forbidden state, for the open-sensor bench

def test_both_below_a_known_overlap():
    times = [0.0, 1.0, 2.0, 3.0]
    first = [1.9, -0.1, -0.1, 1.9]
    second = [-0.1, -0.1, 1.9, 1.9]
    # first is below 0.9 V from 0.5 to 2.5, second from 0 to 1.5
    assert open_sensor.both_below(times, first, second, 0.9, 0.0) == pytest.approx(np.array([[0.5, 1.5]]))
    assert open_sensor.both_below(times, second, first, 0.9, 0.0) == pytest.approx(np.array([[0.5, 1.5]]))
    assert open_sensor.both_below(times, first, second, 0.9, 1.2) == pytest.approx(np.array([[1.2, 1.5]]))


def test_both_below_joins_touching_segments_and_keeps_gaps():
    times = np.linspace(0.0, 4.0, 41)
    square = np.where((times % 2.0) < 1.0, 1.8, 0.0)
    assert open_sensor.both_below(times, square, 1.8 - square, 0.9, 0.0).shape == (0, 2)
    intervals = open_sensor.both_below(times, square, square, 0.9, 0.0)
    assert intervals.shape == (2, 2)
    assert np.diff(intervals, axis=1).ravel() == pytest.approx([1.0, 1.0])


@pytest.mark.parametrize(
    "times, first, second, start",
    [
        ([0.0, 1.0], [0.0], [0.0, 1.0], 0.0),
        ([0.0, 1.0], [0.0, float("nan")], [0.0, 1.0], 0.0),
        ([1.0, 0.0], [0.0, 1.0], [0.0, 1.0], 0.0),
        ([0.0, 1.0], [0.0, 1.0], [0.0, 1.0], 2.0),
        ([0.0], [0.0], [0.0], 0.0),
        ([0.0, 1.0], ["low", "high"], [0.0, 1.0], 0.0),
    ],
)
def test_both_below_refuses_garbled_waveforms(times, first, second, start):
    with pytest.raises(MeasurementError):
        open_sensor.both_below(times, first, second, 0.9, start)


# Settled period and wrdata files

def test_settled_period_skips_the_start():
    times = np.linspace(0.0, 20e-6, 200001)
    # a 1 us square that starts at 3 us with one 1.5 us period, then a 0.9 us one
    edges = np.concatenate(([3e-6, 4.5e-6, 5.4e-6], 5.4e-6 + 1e-6 * np.arange(1, 15)))
    phase = np.searchsorted(edges, times, side="right")
    values = np.where((phase > 0) & (times - edges[np.maximum(phase - 1, 0)] < 0.4e-6), 1.8, 0.0)
    assert linearity.settled_period(times, values, 0.9, 1e-6, 3, 8) == pytest.approx(1e-6, rel=1e-4)
    assert linearity.settled_period(times, values, 0.9, 1e-6, 1, 8) == pytest.approx(
        (edges[-1] - edges[1]) / (edges.size - 2), rel=1e-4)
    with pytest.raises(MeasurementError):
        linearity.settled_period(times, values, 0.9, 1e-6, 3, 20)


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.1 0.0 1.0\n 1.0 0.2 1.0 2.0\n 2.0 0.3 2.0 3.0\n")
    times, (first, second) = linearity.read_columns(path, 2)
    assert list(times) == [0.0, 1.0, 2.0]
    assert list(first) == [0.1, 0.2, 0.3]
    assert list(second) == [1.0, 2.0, 3.0]
    with pytest.raises(MeasurementError):
        linearity.read_columns(path, 1)


@pytest.mark.parametrize("text", ["", "0.0 1.0 0.0\n", "0.0 1.0 0.5 2.0\n1.0 2.0 1.0 3.0\n", "a b c d\n"])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        linearity.read_columns(path, 2)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        linearity.read_columns(tmp_path / "none.txt", 1)
