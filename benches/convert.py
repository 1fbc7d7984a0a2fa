"""Trim with the 8 pF standard at M = 256, then convert 20 pF at M = 32."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import measure, spice, tester, topbench  # noqa: E402

STANDARD_PF = 8.0
TRIM_WINDOW = 256
# slowest period with the standard at each corner, with margin; the run length follows from it
PERIOD_GUESS_S = {"fast": 4.6e-6, "tt": 4.8e-6, "slow": 5.5e-6}


def main():
    folder = spice.signoff_files()[2]
    guess = PERIOD_GUESS_S.get(spice.environment("SIGNOFF_CORNER"), 9e-6)

    # The test-mode counts at M = 256 come from the transistors' periods and first edges through
    # the counter's window arithmetic. A co-simulated pass costs about 45 minutes of one core; it is
    # the convert_cosim bench (make convert-cosim).
    counts = topbench.PeriodCounts(folder, topbench.sensor(STANDARD_PF), TRIM_WINDOW, guess)
    procedure = tester.run_procedure(counts, TRIM_WINDOW, STANDARD_PF)

    # the conversion itself runs with the controller in the loop
    count = topbench.direct_count(folder, "convert_20p", 20.0, trim=procedure.trim, ctrim=procedure.ctrim)

    for name, value in procedure.figures().items():
        print(f"{name} = {value}")
    print(f"cref_code0_pf = {procedure.chosen.cref_pf:.4f}")
    print(f"count = {count}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tester.TrimInputError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
