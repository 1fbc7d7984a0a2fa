"""Tester procedure: TRIM and CTRIM codes from the two test-mode counts."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 32
MID_CODE = 16
COUNT_MAX = (1 << 14) - 1
WINDOWS = tuple(32 << k for k in range(6))

# A short count quantises g too coarsely (a 1 pF sensor at M = 256 gives nA near 40, and one count
# there moves TRIM by several codes), so such pairs are refused, not trimmed on.
MIN_COUNT = 150

# CREF is a fixed part plus CTRIM units of one MIM layer, so a cap corner scales them nearly together.
# The CTRIM table is measured at tt. The off units' bottom-plate parasitics do not follow the MIM, and
# at the slow and fast corners CREF(0)/CREF(16) moves by about 0.4 %, a third of a CTRIM step.
CREF_TARGET_PF = 8.0

TABLE_PATH = Path(__file__).with_name("trim_gain_tt.json")
CREF_TABLE_PATH = Path(__file__).with_name("cref_tt.json")


class TrimInputError(ValueError):
    """Counts or codes that the procedure refuses to trim on."""


@dataclass(frozen=True)
class CrefTable:
    relative: tuple
    c0_pf: float


@dataclass(frozen=True)
class TrimResult:
    trim: int
    ctrim: int | None
    gain: float
    predicted_gain: float
    trim_at_limit: bool
    ctrim_at_limit: bool
    cref_pf: float | None


def load_gain_table(path=TABLE_PATH):
    """Relative OSC2 gain factor for each TRIM code, measured at tt (code 16 is 1)."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TrimInputError(f"cannot read the trim table {path}: {error}") from error
    return check_gain_table(record.get("relative_gain"))


def check_gain_table(table):
    return _positive_values(table, "trim table")


def load_cref_table(path=None):
    """CREF per CTRIM code (code 16 is 1) and the oscillators' zero-load offset c0, measured at tt."""
    path = CREF_TABLE_PATH if path is None else path
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TrimInputError(f"cannot read the CREF table {path}: {error}") from error
    if not isinstance(record, dict):
        raise TrimInputError(f"the CREF table {path} is not a record")
    return CrefTable(check_cref_table(record.get("relative_cref")), check_c0(record.get("c0_pf")))


def _positive_values(table, what):
    if not isinstance(table, (list, tuple)) or len(table) != CODES:
        raise TrimInputError(f"the {what} must hold {CODES} values")
    values = []
    for value in table:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TrimInputError(f"{what} entry {value!r} is not a positive number")
        values.append(float(value))
    if abs(values[MID_CODE] - 1.0) > 1e-9:
        raise TrimInputError(f"the {what} must be normalised to 1 at code 16")
    return tuple(values)


def check_cref_table(table):
    values = _positive_values(table, "CREF table")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TrimInputError("the CREF table must rise with the code")
    return values


def check_c0(value):
    """c0 in pF, at least zero and below the CREF target."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimInputError(f"c0 must be a number in pF, got {value!r}")
    if not 0 <= value < CREF_TARGET_PF:
        raise TrimInputError(f"c0 = {value} pF lies outside 0 to {CREF_TARGET_PF} pF")
    return float(value)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TrimInputError(f"{name} must be an integer count, got {value!r}")
    if value <= 0:
        raise TrimInputError(f"{name} = {value} is not a positive count")
    if value >= COUNT_MAX:
        raise TrimInputError(f"{name} = {value} is saturated (the counter stops at {COUNT_MAX})")
    return value


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
        raise TrimInputError(f"{name} must be a code from 0 to {CODES - 1}, got {value!r}")
    return value


def measured_gain(count_a, count_b, window):
    """g = R1/R2 from a test-mode pair: nA nB = M^2 g^2 for any load."""
    _count("nA", count_a)
    _count("nB", count_b)
    if isinstance(window, bool) or window not in WINDOWS:
        raise TrimInputError(f"M must be one of {WINDOWS}, got {window!r}")
    if min(count_a, count_b) < MIN_COUNT:
        raise TrimInputError(
            f"smaller count {min(count_a, count_b)} is below {MIN_COUNT}; rerun at a longer window"
        )
    return math.sqrt(count_a * count_b) / window


def best_trim(gain, trim, table, candidates=range(CODES)):
    """Code whose predicted gain lies nearest 1, from the gain measured at code trim."""
    scale = gain / table[trim]
    best = min(candidates, key=lambda code: (abs(scale * table[code] - 1.0), abs(code - trim)))
    return best, scale * table[best]


def cref_at(code, cref_now_pf, ctrim, cref_table):
    return cref_now_pf * cref_table[code] / cref_table[ctrim]


def _standard(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TrimInputError(f"the standard must be a positive capacitance in pF, got {value!r}")
    return value


def best_ctrim(count_a, count_b, ctrim, standard_pf, cref_table, c0_pf, target_pf=CREF_TARGET_PF):
    """CTRIM that brings CREF nearest the target, from nA/nB = ((Ctest + c0)/(CREF + c0))^2."""
    _standard(standard_pf)
    ratio = math.sqrt(count_a / count_b)
    cref_now = (standard_pf + c0_pf) / ratio - c0_pf
    if cref_now <= 0:
        raise TrimInputError("the counts imply a negative CREF")
    best = min(
        range(CODES),
        key=lambda code: (abs(cref_at(code, cref_now, ctrim, cref_table) - target_pf), abs(code - ctrim)),
    )
    return best, cref_now


def trim_codes(count_a, count_b, window, trim, ctrim, standard_pf=None, table=None, cref_table=None, c0_pf=None):
    """First pass: TRIM from the product of the counts, CTRIM from their ratio when the load is known.

    The CREF table and c0 come from the measured file where they are not given.
    """
    table = load_gain_table() if table is None else check_gain_table(table)
    _code("TRIM", trim)
    _code("CTRIM", ctrim)
    gain = measured_gain(count_a, count_b, window)
    new_trim, predicted = best_trim(gain, trim, table)
    new_ctrim = None
    cref_now = None
    if standard_pf is not None:
        _standard(standard_pf)
        if cref_table is None or c0_pf is None:
            measured = load_cref_table()
            cref_table = measured.relative if cref_table is None else cref_table
            c0_pf = measured.c0_pf if c0_pf is None else c0_pf
        new_ctrim, cref_now = best_ctrim(
            count_a, count_b, ctrim, standard_pf, check_cref_table(cref_table), check_c0(c0_pf)
        )
    return TrimResult(
        trim=new_trim,
        ctrim=new_ctrim,
        gain=gain,
        predicted_gain=predicted,
        trim_at_limit=new_trim in (0, CODES - 1) and abs(predicted - 1.0) > abs(table[1] - table[0]),
        ctrim_at_limit=new_ctrim in (0, CODES - 1) if new_ctrim is not None else False,
        cref_pf=cref_now,
    )


def refine_trim(count_a, count_b, window, trim, table=None):
    """Second pass at the chosen code: keep it or step TRIM by one where the product says so."""
    table = load_gain_table() if table is None else check_gain_table(table)
    _code("TRIM", trim)
    gain = measured_gain(count_a, count_b, window)
    neighbours = [code for code in (trim - 1, trim, trim + 1) if 0 <= code < CODES]
    new_trim, predicted = best_trim(gain, trim, table, neighbours)
    return TrimResult(new_trim, None, gain, predicted, False, False, None)


@dataclass(frozen=True)
class Procedure:
    trim: int
    ctrim: int | None
    first_counts: tuple
    second_counts: tuple
    second_pass: bool
    chosen: TrimResult
    refined: TrimResult

    def figures(self):
        """The passes' counts and the codes, named as the benches print them."""
        return {
            "pass1_na": self.first_counts[0],
            "pass1_nb": self.first_counts[1],
            "pass2_na": self.second_counts[0],
            "pass2_nb": self.second_counts[1],
            "trim_code": self.trim,
            "ctrim_code": self.ctrim,
        }


def _pair(counts, trim):
    pair = counts(trim, 0)
    if not isinstance(pair, tuple) or len(pair) != 2:
        raise TrimInputError(f"the count source gave {pair!r} at TRIM {trim}, not a pair (nA, nB)")
    return pair


def run_procedure(counts, window, standard_pf=None, table=None, cref_table=None, c0_pf=None):
    """TRIM and CTRIM from test-mode passes; counts(trim, ctrim) returns the pair (nA, nB).

    Every pass runs at CTRIM 0, so that OSC2 never runs at the standard's frequency. The first
    pass at TRIM 16 chooses both codes. TRIM is then refined by one step at most from the counts
    at the chosen code, which are the first pass's own when it kept code 16.
    """
    table = load_gain_table() if table is None else check_gain_table(table)
    first = _pair(counts, MID_CODE)
    chosen = trim_codes(*first, window, MID_CODE, 0, standard_pf, table, cref_table, c0_pf)

    second_pass = chosen.trim != MID_CODE
    second = _pair(counts, chosen.trim) if second_pass else first
    refined = refine_trim(*second, window, chosen.trim, table)
    return Procedure(refined.trim, chosen.ctrim, first, second, second_pass, chosen, refined)


RECORD_FIELDS = ("nA", "nB", "M", "TRIM", "CTRIM")
_FIELD = re.compile(r"^([A-Za-z_]+)=(\S+)$")


def parse_record(text):
    """One tester log line, for example 'nA=317 nB=207 M=256 TRIM=16 CTRIM=0 STANDARD_PF=8.0'."""
    fields = {}
    for token in text.split():
        match = _FIELD.match(token)
        if not match:
            raise TrimInputError(f"cannot read {token!r} in the tester record")
        key, value = match.groups()
        if key in fields:
            raise TrimInputError(f"{key} appears twice in the tester record")
        fields[key] = value
    unknown = set(fields) - set(RECORD_FIELDS) - {"STANDARD_PF"}
    if unknown:
        raise TrimInputError(f"unknown fields {sorted(unknown)} in the tester record")
    missing = [key for key in RECORD_FIELDS if key not in fields]
    if missing:
        raise TrimInputError(f"the tester record lacks {missing}")
    record = {}
    for key in RECORD_FIELDS:
        if not re.fullmatch(r"[0-9]+", fields[key]):
            raise TrimInputError(f"{key}={fields[key]} is not a whole number")
        record[key] = int(fields[key])
    if "STANDARD_PF" in fields:
        try:
            record["STANDARD_PF"] = float(fields["STANDARD_PF"])
        except ValueError as error:
            raise TrimInputError(f"STANDARD_PF={fields['STANDARD_PF']} is not a number") from error
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="TRIM and CTRIM from a test-mode record")
    parser.add_argument("record", help="for example 'nA=317 nB=207 M=256 TRIM=16 CTRIM=0 STANDARD_PF=8.0'")
    parser.add_argument("--second-pass", action="store_true", help="the record was taken at the chosen codes")
    args = parser.parse_args(argv)
    try:
        record = parse_record(args.record)
        if args.second_pass:
            result = refine_trim(record["nA"], record["nB"], record["M"], record["TRIM"])
            print(f"TRIM={result.trim} CTRIM={record['CTRIM']} g={result.gain:.5f}")
        else:
            result = trim_codes(
                record["nA"], record["nB"], record["M"], record["TRIM"], record["CTRIM"], record.get("STANDARD_PF")
            )
            ctrim = record["CTRIM"] if result.ctrim is None else result.ctrim
            print(f"TRIM={result.trim} CTRIM={ctrim} g={result.gain:.5f} predicted={result.predicted_gain:.5f}")
    except TrimInputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
