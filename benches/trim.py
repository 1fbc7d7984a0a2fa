"""Residual gain mismatch after the tester procedure, from periods at 8 pF, and with --loads at 1 and 30 pF too."""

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


def main(argv):
    loads = "--loads" in argv[1:]
    unknown = [arg for arg in argv[1:] if arg != "--loads"]
    if unknown:
        raise spice.SimulationError(f"unknown arguments {unknown}; the only option is --loads")
    folder = spice.signoff_files()[2]
    standard = topbench.sensor(STANDARD_PF)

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
    print(f"residual_pct = {residual(final):.4f}")
    if loads:
        for load, value in load_residuals.items():
            print(f"residual_{load:g}p_pct = {value:.4f}")
        print(f"load_residual_pct = {max(load_residuals.values()):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (spice.SimulationError, tester.TrimInputError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
