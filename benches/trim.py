"""Residual gain mismatch after the tester procedure: R1/R2 - 1, each R the slope of an
oscillator's period against its load at 1, 8 and 30 pF.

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

# Loads for each oscillator's gain: slowest period in the run, and how its periods are timed.
# At 1 pF one oscillator runs seven times faster than the other and its first periods run long
# while the bias settles, so it is timed late over 10 us. At 8 and 30 pF the periods from the
# second rising edge on hold within 0.04 %.
LOADS = {
    1.0: {"period_guess_s": 5e-6, "span_s": 10e-6},
    8.0: {"period_guess_s": 4.8e-6, "cycles": 4},
    30.0: {"period_guess_s": 17e-6, "cycles": 1},
}
# The gain needs each period right to 0.05 %, so the load runs limit the step to 10 ns, as the
# linearity bench does. The test-mode passes keep 50 ns, where Gear steps gave periods within
# 0.03 % of tighter settings, far below one count at M = 256.
LOAD_STEP_S = 10e-9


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


def load_runs(folder, trim, ctrim):
    """Both oscillators at each load, direct and swapped, at the final codes.

    At 8 pF CREF stays at CTRIM 0, as in the test-mode passes, because with CREF trimmed to the
    standard both oscillators would run at one frequency and could lock.
    """
    runs = {}
    for load, timing in LOADS.items():
        runs[load] = topbench.periods(
            folder, f"load_{load:g}p", topbench.sensor(load),
            trim=trim, ctrim=0 if load == STANDARD_PF else ctrim, step_s=LOAD_STEP_S, **timing,
        )
    return runs


def print_gain(runs):
    """OSC1's periods direct and OSC2's swapped, each with the load on it, give R1, R2 and c0."""
    loads = list(runs)
    osc1 = [runs[load].t1_direct for load in loads]
    osc2 = [runs[load].t2_swapped for load in loads]
    r1, c0_1 = measure.load_gain(loads, osc1)
    r2, c0_2 = measure.load_gain(loads, osc2)
    mismatch = measure.slope_residual_pct(loads, osc1, osc2)
    for load, run in runs.items():
        print(f"testmode_residual_{load:g}p_pct = {residual(run):.4f}")
    print(f"load_residual_pct = {max(residual(runs[load]) for load in loads if load != STANDARD_PF):.4f}")
    print(f"r1_ns_per_pf = {1e9 * r1:.5f}")
    print(f"r2_ns_per_pf = {1e9 * r2:.5f}")
    print(f"c0_osc1_ff = {1e3 * c0_1:.2f}")
    print(f"c0_osc2_ff = {1e3 * c0_2:.2f}")
    print(f"gain_mismatch_pct = {mismatch:.4f}")
    print(f"residual_pct = {abs(mismatch):.4f}")


def main(argv):
    parser = Parser(prog="trim.py", description=__doc__)
    parser.add_argument("--record", metavar="DIR", help="write this sample's codes to DIR/seed_SEED.json")
    parser.add_argument("--codes", metavar="DIR", help="take the codes from DIR/seed_SEED.json instead of the procedure")
    args = parser.parse_args(argv[1:])
    if args.codes and args.record:
        raise UsageError("--codes and --record exclude each other")
    folder = spice.signoff_files()[2]
    standard = topbench.sensor(STANDARD_PF)

    if args.codes:
        trim, ctrim = read_codes(args.codes, seed())
        runs = load_runs(folder, trim, ctrim)
        print(f"trim_code = {trim}")
        print(f"ctrim_code = {ctrim}")
        print_gain(runs)
        return

    # The counts at M = 256 come from the transistors' periods and edges through the controller's
    # window arithmetic, its start synchroniser included, so that twenty seeds fit the time of a CI
    # run. The co-simulated test mode at M = 256 is the convert_cosim bench (make convert-cosim).
    counts = topbench.PeriodCounts(folder, standard, WINDOW, PERIOD_GUESS_S)
    procedure = tester.run_procedure(counts, WINDOW, STANDARD_PF)
    runs = load_runs(folder, procedure.trim, procedure.ctrim)

    count_a, count_b = procedure.first_counts
    before = 100.0 * (count_a * count_b) ** 0.5 / WINDOW - 100.0
    for name, value in procedure.figures().items():
        print(f"{name} = {value}")
    print(f"gain_before_pct = {before:.4f}")
    first = counts.runs[(tester.MID_CODE, 0)]
    ratio = measure.gain_ratio(first.t1_direct, first.t1_swapped, first.t2_direct, first.t2_swapped)
    print(f"gain_before_periods_pct = {100.0 * (ratio - 1.0):.4f}")
    print_gain(runs)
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
