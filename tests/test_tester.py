import json
import math

import pytest

from hanoc import cref_table, tester
from hanoc.tester import TrimInputError

UNIFORM = tuple(1.0 + 0.003 * (code - 16) for code in range(32))
# CREF of 64 fixed units plus CTRIM units, the model the CTRIM cases below were written for
UNIFORM_CREF = tuple((64 + code) / 80 for code in range(32))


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
    result = tester.trim_codes(
        count_a, count_b, 1024, 16, 0, standard_pf=8.0, table=UNIFORM, cref_table=UNIFORM_CREF, c0_pf=0.3
    )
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


# Tester procedure
# The tester's table has a carry step twice the nominal one, and the seed's own bank steps 10 %
# further than the table says, so a second pass at the chosen code must step by one.
STEPPED = tuple(1.0 + 0.003 * (code - 16) - (0.003 if code < 16 else 0.0) for code in range(32))
OWN_BANK = tuple(1.0 + 1.1 * (value - 1.0) for value in STEPPED)
MEASURED_CREF = tuple((66.4 + code) / 82.4 for code in range(32))


class IdealOscillators:
    """Counts of two ideal oscillators at gain ratio gain_16 * OWN_BANK[trim], CREF(0) = 6.45 pF."""

    def __init__(self, gain_16, window=1024):
        self.gain_16 = gain_16
        self.window = window
        self.calls = []

    def __call__(self, trim, ctrim):
        self.calls.append((trim, ctrim))
        cref_pf = 6.45 * MEASURED_CREF[ctrim] / MEASURED_CREF[0]
        return pair(self.gain_16 * OWN_BANK[trim], 8.0, cref_pf, window=self.window)


def run(source, window=1024):
    return tester.run_procedure(source, window, 8.0, table=STEPPED, cref_table=MEASURED_CREF, c0_pf=0.3)


@pytest.mark.parametrize("gain, chosen, final", [(0.97, 26, 25), (1.03, 7, 8), (0.985, 21, 21)])
def test_procedure_refines_at_the_chosen_code(gain, chosen, final):
    source = IdealOscillators(gain)
    result = run(source)
    assert source.calls == [(16, 0), (chosen, 0)]
    assert result.second_pass
    assert result.chosen.trim == chosen
    assert result.trim == final
    assert result.ctrim == 16
    assert result.second_counts == pair(gain * OWN_BANK[chosen], 8.0, 6.45, window=1024)
    best = min(range(32), key=lambda code: abs(gain * OWN_BANK[code] - 1.0))
    assert result.trim == best


def test_procedure_keeping_mid_code_refines_on_the_first_counts():
    source = IdealOscillators(1.0012)
    result = run(source)
    assert source.calls == [(16, 0)]
    assert not result.second_pass
    assert result.second_counts == result.first_counts == pair(1.0012, 8.0, 6.45, window=1024)
    assert result.trim == 16
    assert result.refined.gain == result.chosen.gain


def test_procedure_figures_name_each_pass_and_code():
    source = IdealOscillators(0.97)
    result = run(source)
    first = pair(0.97 * OWN_BANK[16], 8.0, 6.45, window=1024)
    second = pair(0.97 * OWN_BANK[26], 8.0, 6.45, window=1024)
    assert first != second
    assert result.figures() == {
        "pass1_na": first[0],
        "pass1_nb": first[1],
        "pass2_na": second[0],
        "pass2_nb": second[1],
        "trim_code": 25,
        "ctrim_code": 16,
    }


def test_procedure_without_a_standard_leaves_ctrim():
    source = IdealOscillators(1.03)
    result = tester.run_procedure(source, 1024, table=STEPPED)
    assert result.ctrim is None
    assert result.trim == 8


@pytest.mark.parametrize("answer", [(300,), [300, 300], None, (300, 300, 300), (300.0, 300)])
def test_procedure_refuses_a_bad_count_source(answer):
    with pytest.raises(TrimInputError):
        run(lambda trim, ctrim: answer)


def test_procedure_refuses_short_counts():
    # 1 pF at M = 256 gives nA near 40
    with pytest.raises(TrimInputError):
        tester.run_procedure(
            lambda trim, ctrim: pair(1.0, 1.0, 6.45), 256, 8.0, table=STEPPED, cref_table=MEASURED_CREF, c0_pf=0.3
        )


# CTRIM from the measured table
# The pair that the co-simulated test mode read at tt: the step of CREF(0)/66.4 gives code 16,
# where one of CREF(0)/64 gave 15.
@pytest.mark.parametrize("cref_table, expected", [(MEASURED_CREF, 16), (UNIFORM_CREF, 15)])
def test_ctrim_from_a_known_pair(cref_table, expected):
    code, cref_now = tester.best_ctrim(315, 208, 0, 8.0, cref_table, 0.3)
    assert code == expected
    assert cref_now == pytest.approx(6.4445, abs=0.001)


@pytest.mark.parametrize("c0_pf, expected", [(0.0, 15), (0.3, 16), (1.0, 18)])
def test_c0_moves_the_ctrim_code(c0_pf, expected):
    result = tester.trim_codes(315, 208, 256, 16, 0, 8.0, table=STEPPED, cref_table=MEASURED_CREF, c0_pf=c0_pf)
    assert result.ctrim == expected


def test_ctrim_measured_at_another_code_is_referred_to_it():
    # the same CREF read at CTRIM 8 must give the same code as at CTRIM 0
    cref_8 = 6.45 * MEASURED_CREF[8] / MEASURED_CREF[0]
    count_a, count_b = pair(1.0, 8.0, cref_8, window=1024)
    code, _ = tester.best_ctrim(count_a, count_b, 8, 8.0, MEASURED_CREF, 0.3)
    assert code == tester.best_ctrim(*pair(1.0, 8.0, 6.45, window=1024), 0, 8.0, MEASURED_CREF, 0.3)[0] == 16


# the CREF file
def write_record(path, **changes):
    record = {"relative_cref": list(MEASURED_CREF), "c0_pf": 0.3}
    record.update(changes)
    record = {key: value for key, value in record.items() if value is not None}
    path.write_text(json.dumps(record))
    return path


def test_cref_file_is_read(tmp_path):
    table = tester.load_cref_table(write_record(tmp_path / "cref.json"))
    assert table.relative == pytest.approx(MEASURED_CREF)
    assert table.c0_pf == 0.3


@pytest.mark.parametrize(
    "changes",
    [
        {"relative_cref": None},
        {"c0_pf": None},
        {"relative_cref": list(MEASURED_CREF[:31])},
        {"relative_cref": list(reversed(MEASURED_CREF))},
        {"relative_cref": [value / MEASURED_CREF[15] for value in MEASURED_CREF]},
        {"relative_cref": list(MEASURED_CREF[:20]) + [MEASURED_CREF[19]] + list(MEASURED_CREF[21:])},
        {"relative_cref": [-value for value in MEASURED_CREF]},
        {"relative_cref": "x" * 32},
        {"c0_pf": -0.1},
        {"c0_pf": "0.3"},
        {"c0_pf": True},
        {"c0_pf": 80.0},
    ],
)
def test_garbled_cref_file_is_refused(tmp_path, changes):
    with pytest.raises(TrimInputError):
        tester.load_cref_table(write_record(tmp_path / "cref.json", **changes))


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"relative_cref": [NaN], "c0_pf": 0.3}'])
def test_unreadable_cref_file_is_refused(tmp_path, text):
    path = tmp_path / "cref.json"
    path.write_text(text)
    with pytest.raises(TrimInputError):
        tester.load_cref_table(path)


def test_missing_cref_file_stops_the_procedure(tmp_path, monkeypatch):
    monkeypatch.setattr(tester, "CREF_TABLE_PATH", tmp_path / "missing.json")
    with pytest.raises(TrimInputError):
        tester.load_cref_table()
    with pytest.raises(TrimInputError):
        tester.run_procedure(IdealOscillators(1.0), 1024, 8.0, table=STEPPED)
    assert tester.run_procedure(IdealOscillators(1.0), 1024, table=STEPPED).trim == 16


def test_nan_in_the_cref_table_is_refused():
    with pytest.raises(TrimInputError):
        tester.check_cref_table(MEASURED_CREF[:5] + (math.nan,) + MEASURED_CREF[6:])
    with pytest.raises(TrimInputError):
        tester.check_c0(math.nan)


def test_measured_cref_file_is_installed():
    table = tester.load_cref_table()
    assert len(table.relative) == 32
    assert table.relative[0] < table.relative[16] < table.relative[31]
    assert 0.0 < table.c0_pf < 1.0


# the generator's reading of its runs
def cref_log(values):
    return "\n".join(f"cref_code_{code} = {value}" for code, value in enumerate(values)) + "\n"


C0_LOG = "c0_osc1_pf = 2.500000e-01\nc0_osc2_pf = 2.700000e-01\nc0_pf = 2.600000e-01\n"


def test_generator_reads_both_runs():
    values = [6.4 + 0.1 * code for code in range(32)]
    record = cref_table.record("signoff sim", {"cref_table": cref_log(values), "c0_offset": C0_LOG}, "abc")
    assert record["relative_cref"][16] == 1.0
    assert record["relative_cref"][0] == pytest.approx(6.4 / 8.0)
    assert record["c0_pf"] == pytest.approx(0.26)
    assert record["generated_by"].startswith("python -m hanoc.cref_table")
    assert "abc" in record["run"]


@pytest.mark.parametrize(
    "cref_text, c0_text",
    [
        (cref_log([6.4 + 0.1 * code for code in range(31)]), C0_LOG),
        (cref_log([6.4 + 0.1 * code for code in range(32)]) + "cref_code_3 = 6.7\n", C0_LOG),
        (cref_log([9.5 - 0.1 * code for code in range(32)]), C0_LOG),
        (cref_log([6.4 + 0.1 * code for code in range(32)]), C0_LOG.replace("c0_pf = 2.6", "c0_pf = 3.6")),
        (cref_log([6.4 + 0.1 * code for code in range(32)]), "c0_osc1_pf = 0.25\nc0_pf = 0.26\n"),
        (cref_log([6.4 + 0.1 * code for code in range(32)]), ""),
    ],
)
def test_generator_refuses_incomplete_runs(cref_text, c0_text):
    with pytest.raises((cref_table.TableError, TrimInputError)):
        cref_table.record("signoff sim", {"cref_table": cref_text, "c0_offset": c0_text}, "abc")
