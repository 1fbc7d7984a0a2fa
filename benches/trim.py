"""Residual gain mismatch after the tester procedure, from periods at 8 pF, and with --loads at 1 and 30 pF too.

--record DIR writes each sample's codes to DIR/seed_SEED.json. --codes DIR takes TRIM and CTRIM from
that file, written by a run at tt, in place of the procedure, so that a run at another corner gives
the residual that the typical codes leave there.
"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import measure, spice, tester, topbench  # noqa: E402

STANDARD_PF = 8.0
WINDOW = 256
# slowest period at tt in each run, with margin; the run length follows from it
PERIOD_GUESS_S = 4.8e-6
LOAD_PERIOD_GUESS_S = {1.0: 5e-6, 30.0: 17e-6}
# At 1 pF one oscillator runs seven times faster than the other, so the load runs time each
# oscillator over 20 us rather than over a count of periods.
LOAD_SPAN_S = 20e-6


def residual(run):
    return measure.residual_pct(run.t1_direct, run.t1_swapped, run.t2_direct, run.t2_swapped)


class UsageError(Exception):
    """A command line that the bench cannot run."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def seed():
    value = spice.environment("SIGNOFF_SEED")
    if not value.isdigit():
        raise spice.SimulationError(f"SIGNOFF_SEED is {value!r}, not a sample's seed")
    return int(value)


def read_codes(folder, sample_seed):
    """TRIM and CTRIM that a run at tt recorded for this seed."""
    path = Path(folder) / f"seed_{sample_seed}.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise spice.SimulationError(f"cannot read the codes of seed {sample_seed}: {error}") from error
    codes = []
    for key in ("trim", "ctrim"):
        value = record.get(key) if isinstance(record, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < tester.CODES:
            raise spice.SimulationError(f"{path}: {key} is {value!r}, not a code from 0 to {tester.CODES - 1}")
        codes.append(value)
    if record.get("corner") != "tt":
        raise spice.SimulationError(f"{path} was recorded at {record.get('corner')!r}, not at tt")
    return tuple(codes)


def main(argv):
    parser = Parser(prog="trim.py", description=__doc__)
    parser.add_argument("--loads", action="store_true", help="periods at 1 and 30 pF as well, at the final codes")
    parser.add_argument("--record", metavar="DIR", help="write this sample's codes to DIR/seed_SEED.json")
    parser.add_argument("--codes", metavar="DIR", help="take the codes from DIR/seed_SEED.json instead of the procedure")
    args = parser.parse_args(argv[1:])
    if args.codes and args.record:
        raise UsageError("--codes and --record exclude each other")
    loads = args.loads
    folder = spice.signoff_files()[2]
    standard = topbench.sensor(STANDARD_PF)

    if args.codes:
        trim, ctrim = read_codes(args.codes, seed())
        final = topbench.periods(folder, "trim_final", standard, trim=trim, ctrim=0, period_guess_s=PERIOD_GUESS_S)
        print(f"trim_code = {trim}")
        print(f"ctrim_code = {ctrim}")
        print(f"residual_pct = {residual(final):.4f}")
        return

    # The counts at M = 256 come from the transistors' periods and edges through the counter's
    # window arithmetic, so that twenty seeds fit the time of a CI run. The co-simulated test mode
    # at M = 256 is the convert_cosim bench (make convert-cosim).
    counts = topbench.PeriodCounts(folder, standard, WINDOW, PERIOD_GUESS_S)
    procedure = tester.run_procedure(counts, WINDOW, STANDARD_PF)

    # At 8 pF the residual is read at CTRIM 0 like the passes, because with CREF trimmed to the
    # standard both oscillators would run at one frequency and could lock.
    final = counts.runs.get((procedure.trim, 0))
    if final is None:
        final = topbench.periods(
            folder, "trim_final", standard, trim=procedure.trim, ctrim=0, period_guess_s=PERIOD_GUESS_S
        )

    # load independence at the final codes, a long run of its own (make load-residual)
    load_residuals = {}
    for load, guess in (LOAD_PERIOD_GUESS_S.items() if loads else ()):
        run = topbench.periods(
            folder, f"load_{load:g}p", topbench.sensor(load),
            trim=procedure.trim, ctrim=procedure.ctrim, period_guess_s=guess, span_s=LOAD_SPAN_S,
        )
        load_residuals[load] = residual(run)

    count_a, count_b = procedure.first_counts
    before = 100.0 * (count_a * count_b) ** 0.5 / WINDOW - 100.0
    for name, value in procedure.figures().items():
        print(f"{name} = {value}")
    print(f"gain_before_pct = {before:.4f}")
    first = counts.runs[(tester.MID_CODE, 0)]
    ratio = measure.gain_ratio(first.t1_direct, first.t1_swapped, first.t2_direct, first.t2_swapped)
    print(f"gain_before_periods_pct = {100.0 * (ratio - 1.0):.4f}")
    print(f"residual_pct = {residual(final):.4f}")
    if loads:
        for load, value in load_residuals.items():
            print(f"residual_{load:g}p_pct = {value:.4f}")
        print(f"load_residual_pct = {max(load_residuals.values()):.4f}")
    if args.record:
        corner = spice.environment("SIGNOFF_CORNER")
        path = Path(args.record) / f"seed_{seed()}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        record = {"corner": corner, "trim": procedure.trim, "ctrim": procedure.ctrim}
        path.write_text(json.dumps(record) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (UsageError, spice.SimulationError, tester.TrimInputError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
