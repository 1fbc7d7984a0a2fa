import math
from pathlib import Path

import numpy as np
import pytest

from hanoc import enob
from hanoc.enob import EnobError

CASES = Path(__file__).parent / "cases"


def test_quadratic_bow_by_hand():
    # (C - 3)^2 at 1 to 5 pF: mean 2, so the best line is 102 + 20 C with residuals 2, -1, -2, -1, 2
    capacitance, counts = enob.parse_record((CASES / "model_record_bow.txt").read_text())
    result = enob.linearity(capacitance, counts)
    assert result.slope == pytest.approx(20.0)
    assert result.intercept == pytest.approx(102.0)
    assert result.inl_worst_counts == pytest.approx(2.0)
    assert result.inl_rms_counts == pytest.approx(math.sqrt(14 / 5))
    # 80 counts over 2 sqrt(2) sqrt(14/5): 24.56 dB, 3.787 bits
    assert result.range_counts == pytest.approx(80.0)
    assert result.sndr_db == pytest.approx(24.5587, abs=1e-3)
    assert result.enob_bits == pytest.approx(3.7872, abs=1e-3)


def test_square_root_bow_by_hand():
    # 60 sqrt(C) at 1, 4, 9, 16 and 25 pF: the best line has slope 60 x 30/187 counts per pF and
    # leaves 60 x (-74, 23, 60, 37, -46)/187, whose rms is 60 sqrt(2618)/187
    capacitance = [1.0, 4.0, 9.0, 16.0, 25.0]
    result = enob.linearity(capacitance, [60.0 * math.sqrt(c) for c in capacitance])
    assert result.slope == pytest.approx(60 * 30 / 187)
    assert result.inl_worst_counts == pytest.approx(60 * 74 / 187)
    assert result.inl_rms_counts == pytest.approx(60 * math.sqrt(2618) / 187)


def test_staircase_reads_the_quantisation_limit():
    # 256 counts over 1 to 30 pF, rounded: rms 1/sqrt(12), so SNDR = 6.02 x 8 + 1.76 dB and ENOB 8
    capacitance = np.linspace(1.0, 30.0, 4001)
    slope = 256.0 / 29.0
    counts = np.round(slope * capacitance + 40.3)
    result = enob.linearity(capacitance, counts)
    assert result.inl_rms_counts == pytest.approx(1 / math.sqrt(12), rel=0.01)
    assert result.inl_worst_counts == pytest.approx(0.5, abs=0.01)
    expected = (20 * math.log10(256 * math.sqrt(12) / (2 * math.sqrt(2))) - 1.76) / 6.02
    assert expected == pytest.approx(8.0, abs=1e-3)
    assert result.enob_bits == pytest.approx(expected, abs=0.02)


def test_straight_line_reads_zero_inl():
    capacitance = np.linspace(1.0, 30.0, 100)
    result = enob.linearity(capacitance, 12.5 + 31.25 * capacitance)
    assert result.inl_worst_counts == pytest.approx(0.0, abs=1e-9)
    assert result.inl_rms_counts == pytest.approx(0.0, abs=1e-9)
    assert result.enob_bits > 30


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_is_the_larger_residual_either_way(sign):
    # two spikes of unequal size and opposite sign, in both orders
    capacitance = np.arange(1.0, 11.0)
    counts = 10.0 * capacitance
    counts[2] += 3.0 * sign
    counts[7] -= 1.0 * sign
    result = enob.linearity(capacitance, counts)
    residual = counts - (result.intercept + result.slope * capacitance)
    assert result.inl_worst_counts == pytest.approx(abs(residual[2]))
    assert result.inl_worst_counts == pytest.approx(2.4970, abs=1e-3)


def test_garbled_record_fails():
    with pytest.raises(EnobError, match="line 3"):
        enob.parse_record((CASES / "model_record_garbled.txt").read_text())
    with pytest.raises(EnobError, match="expected"):
        enob.parse_record("1.0 100 7\n")


def test_short_record_fails():
    with pytest.raises(EnobError, match="at least"):
        enob.linearity([1.0, 2.0, 3.0], [10, 20, 30])


def test_capacitance_out_of_order_fails():
    with pytest.raises(EnobError, match="rise"):
        enob.linearity([1.0, 2.0, 4.0, 3.0, 5.0], [10, 20, 40, 30, 50])
    with pytest.raises(EnobError, match="rise"):
        enob.linearity([1.0, 2.0, 2.0, 3.0, 5.0], [10, 20, 20, 30, 50])


def test_non_finite_or_falling_record_fails():
    with pytest.raises(EnobError, match="non-finite"):
        enob.linearity([1.0, 2.0, 3.0, 4.0, 5.0], [10, 20, float("nan"), 40, 50])
    with pytest.raises(EnobError, match="grow"):
        enob.linearity([1.0, 2.0, 3.0, 4.0, 5.0], [50, 40, 30, 20, 10])


def test_swapped_mapping():
    # nA nB = 300 x 200 = 60000 against M^2 = 65536: the gain ratio is 0.957, which the
    # calibrated mapping takes out and the plain one keeps
    assert enob.calibrated_count(50, 300, 200) == pytest.approx(1200.0)
    assert enob.plain_count(50, 256) == pytest.approx(1310.72)
    assert enob.calibrated_count(50, 200, 300) == pytest.approx(1200.0)


@pytest.mark.parametrize("values", [(0, 300, 200), (50, -1, 200), (50, 300, 2.5), (50, True, 200)])
def test_swapped_mapping_refuses_bad_counts(values):
    with pytest.raises(EnobError):
        enob.calibrated_count(*values)
