"""Trim with the 8 pF standard at M = 256, then convert 20 pF at M = 32."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import spice, tester, topbench  # noqa: E402

STANDARD_PF = 8.0
TRIM_WINDOW_SELECT = 3
CONVERT_WINDOW_SELECT = 0


def main():
    folder = spice.signoff_files()[2]
    window = 32 << TRIM_WINDOW_SELECT
    standard = topbench.sensor(STANDARD_PF)

    # CTRIM stays at 0 for both test-mode passes, so OSC2 never runs at the standard's frequency.
    first = topbench.convert(folder, "trim_pass1", standard, test=True, m_sel=TRIM_WINDOW_SELECT, trim=16, ctrim=0, stop_s=15e-3)
    chosen = tester.trim_codes(first.count, first.count_b, window, 16, 0, standard_pf=STANDARD_PF)
    second = topbench.convert(
        folder, "trim_pass2", standard, test=True, m_sel=TRIM_WINDOW_SELECT, trim=chosen.trim, ctrim=0, stop_s=15e-3
    )
    refined = tester.refine_trim(second.count, second.count_b, window, chosen.trim)

    result = topbench.convert(
        folder, "convert_20p", topbench.sensor(20.0), test=False, m_sel=CONVERT_WINDOW_SELECT,
        trim=refined.trim, ctrim=chosen.ctrim, stop_s=5e-3,
    )
    if result.swapped or result.overflow or result.timeout or result.open_sensor:
        raise spice.SimulationError("the 20 pF conversion raised a flag")

    print(f"pass1_na = {first.count}")
    print(f"pass1_nb = {first.count_b}")
    print(f"pass2_na = {second.count}")
    print(f"pass2_nb = {second.count_b}")
    print(f"trim_code = {refined.trim}")
    print(f"ctrim_code = {chosen.ctrim}")
    print(f"cref_code0_pf = {chosen.cref_pf:.4f}")
    print(f"count = {result.count}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tester.TrimInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
