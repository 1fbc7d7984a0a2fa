import math

import pytest

from hanoc import tester
from hanoc.tester import TrimInputError

UNIFORM = tuple(1.0 + 0.003 * (code - 16) for code in range(32))


def pair(gain, load_pf, cref_pf, window=256, c0_pf=0.3):
    ratio = (load_pf + c0_pf) / (cref_pf + c0_pf)
    return round(window * gain * ratio), round(window * gain / ratio)


def test_matched_oscillators_keep_mid_code():
    count_a, count_b = pair(1.0, 8.0, 6.4)
    result = tester.trim_codes(count_a, count_b, 256, 16, 0, table=UNIFORM)
    assert result.trim == 16
    assert result.gain == pytest.approx(1.0, abs=0.003)


@pytest.mark.parametrize("gain, expected", [(0.97, 26), (1.03, 6)])
def test_mismatch_of_either_sign_moves_the_right_way(gain, expected):
    # OSC2 fast (g > 1) needs less charging current, so a lower code.
    count_a, count_b = pair(gain, 8.0, 6.4, window=1024)
    result = tester.trim_codes(count_a, count_b, 1024, 16, 0, table=UNIFORM)
    assert result.trim == expected
    assert abs(result.predicted_gain - 1.0) < 0.0016


def test_gain_measured_at_another_code_is_referred_to_it():
    count_a, count_b = pair(0.985, 8.0, 6.4, window=1024)
    assert tester.trim_codes(count_a, count_b, 1024, 20, 0, table=UNIFORM).trim == 25


def test_nonuniform_steps_are_used_as_measured():
    # The carry into the MSB is twice the nominal step, so code 15 lies further below 16 than
    # a uniform bank would put it, and a small excess gain is best left at 16.
    table = [1.0 + 0.003 * (code - 16) - (0.003 if code < 16 else 0.0) for code in range(32)]
    assert tester.best_trim(1.0025, 16, UNIFORM)[0] == 15
    assert tester.best_trim(1.0025, 16, table)[0] == 16
    assert tester.best_trim(0.9935, 16, table)[0] == 18
    assert tester.best_trim(1.0085, 16, table)[0] == 14


def test_gain_from_counts_is_load_agnostic():
    gains = [tester.measured_gain(*pair(1.012, load, 8.0, window=1024), 1024) for load in (4.0, 16.0, 30.0)]
    assert max(gains) - min(gains) < 0.002
    assert gains[0] == pytest.approx(1.012, abs=0.002)


@pytest.mark.parametrize("scale, expected", [(1.12, 7), (1.0, 16), (0.88, 27)])
def test_ctrim_from_the_standard(scale, expected):
    cref_now = scale * 6.4
    count_a, count_b = pair(1.0, 8.0, cref_now, window=1024)
    result = tester.trim_codes(count_a, count_b, 1024, 16, 0, standard_pf=8.0, table=UNIFORM)
    assert result.ctrim == expected
    assert result.cref_pf == pytest.approx(cref_now, rel=0.01)


def test_ctrim_left_alone_without_a_known_load():
    count_a, count_b = pair(1.0, 8.0, 6.4)
    assert tester.trim_codes(count_a, count_b, 256, 16, 0, table=UNIFORM).ctrim is None


def test_second_pass_steps_by_one_at_most():
    count_a, count_b = pair(0.97, 8.0, 6.4, window=1024)
    result = tester.refine_trim(count_a, count_b, 1024, 16, table=UNIFORM)
    assert result.trim == 17
    count_a, count_b = pair(1.0, 8.0, 6.4, window=1024)
    assert tester.refine_trim(count_a, count_b, 1024, 16, table=UNIFORM).trim == 16


def test_trim_range_limit_is_flagged():
    count_a, count_b = pair(0.90, 8.0, 6.4)
    result = tester.trim_codes(count_a, count_b, 256, 16, 0, table=UNIFORM)
    assert result.trim == 31
    assert result.trim_at_limit


@pytest.mark.parametrize(
    "count_a, count_b, window, trim, ctrim",
    [
        (16383, 300, 256, 16, 0),
        (300, 16384, 256, 16, 0),
        (39, 1645, 256, 16, 0),
        (0, 300, 256, 16, 0),
        (-5, 300, 256, 16, 0),
        (300.5, 300, 256, 16, 0),
        (True, 300, 256, 16, 0),
        (300, 300, 100, 16, 0),
        (300, 300, 256, 32, 0),
        (300, 300, 256, -1, 0),
        (300, 300, 256, 16, 40),
        (300, 300, 256, "16", 0),
    ],
)
def test_bad_input_is_refused(count_a, count_b, window, trim, ctrim):
    with pytest.raises(TrimInputError):
        tester.trim_codes(count_a, count_b, window, trim, ctrim, table=UNIFORM)


def test_bad_standard_is_refused():
    with pytest.raises(TrimInputError):
        tester.trim_codes(317, 207, 256, 16, 0, standard_pf=-8.0, table=UNIFORM)


@pytest.mark.parametrize("table", [UNIFORM[:31], (0.0,) + UNIFORM[1:], [1.0] * 16 + [1.1] + [1.0] * 15, None, "x" * 32])
def test_bad_tables_are_refused(table):
    with pytest.raises(TrimInputError):
        tester.check_gain_table(table)


def test_record_round_trip():
    record = tester.parse_record("nA=317 nB=207 M=256 TRIM=16 CTRIM=0 STANDARD_PF=8.0")
    assert record == {"nA": 317, "nB": 207, "M": 256, "TRIM": 16, "CTRIM": 0, "STANDARD_PF": 8.0}


@pytest.mark.parametrize(
    "text",
    [
        "",
        "nA=317 nB=207 M=256 TRIM=16",
        "nA=317 nB=2O7 M=256 TRIM=16 CTRIM=0",
        "nA=317 nB=207 M=256 TRIM=16 CTRIM=0 nA=318",
        "nA=317 nB=207 M=256 TRIM=16 CTRIM=0 GAIN=1",
        "nA:317 nB=207 M=256 TRIM=16 CTRIM=0",
        "nA=317 nB=207 M=256 TRIM=-3 CTRIM=0",
        "nA=317 nB=207 M=256 TRIM=16 CTRIM=0 STANDARD_PF=eight",
    ],
)
def test_garbled_records_are_refused(text):
    with pytest.raises(TrimInputError):
        tester.parse_record(text)


def test_command_line_reports_errors(capsys):
    assert tester.main(["nA=317 nB=207 M=256 TRIM=16"]) == 2
    assert "lacks" in capsys.readouterr().err


def test_measured_table_is_installed():
    table = tester.load_gain_table()
    assert len(table) == 32
    assert table[0] < table[16] < table[31]
    assert math.isclose(table[16], 1.0)
