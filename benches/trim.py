"""Residual gain mismatch after the tester procedure, from the four periods."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import measure, spice, tester, topbench  # noqa: E402

STANDARD_PF = 8.0
WINDOW_SELECT = 3


def main():
    folder = spice.signoff_files()[2]
    window = 32 << WINDOW_SELECT
    standard = topbench.sensor(STANDARD_PF)

    # The whole trim runs at CTRIM = 0, so the two oscillators never share a frequency.
    first = topbench.convert(folder, "trim_pass1", standard, test=True, m_sel=WINDOW_SELECT, trim=16, ctrim=0, stop_s=15e-3)
    chosen = tester.trim_codes(first.count, first.count_b, window, 16, 0)
    second = topbench.convert(folder, "trim_pass2", standard, test=True, m_sel=WINDOW_SELECT, trim=chosen.trim, ctrim=0, stop_s=15e-3)
    refined = tester.refine_trim(second.count, second.count_b, window, chosen.trim)

    t1d, t1s, t2d, t2s = topbench.periods(folder, "residual_periods", standard, trim=refined.trim, ctrim=0)
    before = 100.0 * (first.count * first.count_b) ** 0.5 / window - 100.0

    print(f"gain_before_pct = {before:.4f}")
    print(f"trim_code = {refined.trim}")
    print(f"residual_pct = {measure.residual_pct(t1d, t1s, t2d, t2s):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tester.TrimInputError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
