"""Trim with the 8 pF standard at M = 256, then convert 20 pF at M = 32."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import measure, spice, tester, topbench  # noqa: E402

STANDARD_PF = 8.0
TRIM_WINDOW = 256
# slowest period with the standard at each corner, with margin; the run length follows from it
PERIOD_GUESS_S = {"fast": 3.5e-6, "tt": 5.5e-6}


def main():
    folder = spice.signoff_files()[2]
    standard = topbench.sensor(STANDARD_PF)
    guess = PERIOD_GUESS_S.get(spice.environment("SIGNOFF_CORNER"), 9e-6)

    # The test-mode counts at M = 256 come from the transistors' periods and first edges through
    # the counter's window arithmetic. A co-simulated pass costs about 45 minutes of one core; it is
    # the convert_cosim bench (make convert-cosim). CTRIM stays at 0 for the counts, so OSC2 never
    # runs at the standard's frequency.
    first = topbench.periods(folder, "trim_pass1", standard, trim=tester.MID_CODE, ctrim=0, period_guess_s=guess)
    count_a, count_b = first.test_counts(TRIM_WINDOW)
    chosen = tester.trim_codes(count_a, count_b, TRIM_WINDOW, tester.MID_CODE, 0, standard_pf=STANDARD_PF)

    trim = chosen.trim
    count_a2, count_b2 = count_a, count_b
    if chosen.trim != tester.MID_CODE:
        second = topbench.periods(folder, "trim_pass2", standard, trim=chosen.trim, ctrim=0, period_guess_s=guess)
        count_a2, count_b2 = second.test_counts(TRIM_WINDOW)
        trim = tester.refine_trim(count_a2, count_b2, TRIM_WINDOW, chosen.trim).trim

    # the conversion itself runs with the controller in the loop
    count = topbench.direct_count(folder, "convert_20p", 20.0, trim=trim, ctrim=chosen.ctrim)

    print(f"pass1_na = {count_a}")
    print(f"pass1_nb = {count_b}")
    print(f"pass2_na = {count_a2}")
    print(f"pass2_nb = {count_b2}")
    print(f"trim_code = {trim}")
    print(f"ctrim_code = {chosen.ctrim}")
    print(f"cref_code0_pf = {chosen.cref_pf:.4f}")
    print(f"count = {count}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tester.TrimInputError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
