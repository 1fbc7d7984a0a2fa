"""Residual gain mismatch after the tester procedure, from the four periods."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import measure, spice, tester, topbench  # noqa: E402

STANDARD_PF = 8.0
WINDOW = 256
# slowest period at tt with the standard, with margin; the run length follows from it
PERIOD_GUESS_S = 5.5e-6


def main():
    folder = spice.signoff_files()[2]
    standard = topbench.sensor(STANDARD_PF)

    # The counts at M = 256 come from the transistors' periods and edges through the counter's
    # window arithmetic, so that twenty seeds fit the time of a CI run. The co-simulated test mode
    # at M = 256 is the convert_cosim bench (make convert-cosim). CTRIM stays at 0 throughout, so the
    # oscillators never share a frequency.
    first = topbench.periods(folder, "trim_pass1", standard, trim=tester.MID_CODE, ctrim=0, period_guess_s=PERIOD_GUESS_S)
    count_a, count_b = first.test_counts(WINDOW)
    chosen = tester.trim_codes(count_a, count_b, WINDOW, tester.MID_CODE, 0)

    second = first
    if chosen.trim != tester.MID_CODE:
        second = topbench.periods(folder, "trim_pass2", standard, trim=chosen.trim, ctrim=0, period_guess_s=PERIOD_GUESS_S)
    count_a2, count_b2 = second.test_counts(WINDOW)
    refined = tester.refine_trim(count_a2, count_b2, WINDOW, chosen.trim)

    final = second
    if refined.trim != chosen.trim:
        final = topbench.periods(folder, "trim_pass3", standard, trim=refined.trim, ctrim=0, period_guess_s=PERIOD_GUESS_S)

    before = 100.0 * (count_a * count_b) ** 0.5 / WINDOW - 100.0
    print(f"pass1_na = {count_a}")
    print(f"pass1_nb = {count_b}")
    print(f"pass2_na = {count_a2}")
    print(f"pass2_nb = {count_b2}")
    print(f"gain_before_pct = {before:.4f}")
    print(f"trim_code = {refined.trim}")
    print(f"residual_pct = {measure.residual_pct(final.t1_direct, final.t1_swapped, final.t2_direct, final.t2_swapped):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tester.TrimInputError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
