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

# CREF is a fixed part plus CTRIM units, all of one MIM layer, so a cap corner scales them together.
CREF_FIXED_UNITS = 64
CREF_TARGET_PF = 8.0
C0_PF = 0.3

TABLE_PATH = Path(__file__).with_name("trim_gain_tt.json")


class TrimInputError(ValueError):
    """Counts or codes that the procedure refuses to trim on."""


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
    if not isinstance(table, (list, tuple)) or len(table) != CODES:
        raise TrimInputError(f"the trim table must hold {CODES} values")
    values = []
    for value in table:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TrimInputError(f"trim table entry {value!r} is not a positive number")
        values.append(float(value))
    if abs(values[MID_CODE] - 1.0) > 1e-9:
        raise TrimInputError("the trim table must be normalised to 1 at code 16")
    return tuple(values)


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


def cref_at(code, cref_now_pf, ctrim):
    return cref_now_pf * (CREF_FIXED_UNITS + code) / (CREF_FIXED_UNITS + ctrim)


def best_ctrim(count_a, count_b, ctrim, standard_pf, target_pf=CREF_TARGET_PF, c0_pf=C0_PF):
    """CTRIM that brings CREF nearest the target, from nA/nB = ((Ctest + c0)/(CREF + c0))^2."""
    if not isinstance(standard_pf, (int, float)) or not math.isfinite(standard_pf) or standard_pf <= 0:
        raise TrimInputError(f"the standard must be a positive capacitance in pF, got {standard_pf!r}")
    ratio = math.sqrt(count_a / count_b)
    cref_now = (standard_pf + c0_pf) / ratio - c0_pf
    if cref_now <= 0:
        raise TrimInputError("the counts imply a negative CREF")
    best = min(range(CODES), key=lambda code: (abs(cref_at(code, cref_now, ctrim) - target_pf), abs(code - ctrim)))
    return best, cref_now


def trim_codes(count_a, count_b, window, trim, ctrim, standard_pf=None, table=None):
    """First pass: TRIM from the product of the counts, CTRIM from their ratio when the load is known."""
    table = load_gain_table() if table is None else check_gain_table(table)
    _code("TRIM", trim)
    _code("CTRIM", ctrim)
    gain = measured_gain(count_a, count_b, window)
    new_trim, predicted = best_trim(gain, trim, table)
    new_ctrim = None
    cref_now = None
    if standard_pf is not None:
        new_ctrim, cref_now = best_ctrim(count_a, count_b, ctrim, standard_pf)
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
