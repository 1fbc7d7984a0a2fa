"""The convert bench with the trim taken from a co-simulated test-mode pass at M = 256."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import spice, tester, topbench  # noqa: E402

STANDARD_PF = 8.0
TRIM_WINDOW_SELECT = 3


def main():
    folder = spice.signoff_files()[2]
    window = 32 << TRIM_WINDOW_SELECT
    standard = topbench.sensor(STANDARD_PF)

    # One co-simulated test-mode pass at CTRIM = 0, so OSC2 never runs at the standard's frequency.
    # A pass costs about 45 minutes of one core, so there is no second one.
    first = topbench.convert(
        folder, "trim_pass1", standard, test=True, m_sel=TRIM_WINDOW_SELECT, trim=tester.MID_CODE, ctrim=0, stop_s=15e-3
    )
    if first.overflow or first.timeout or first.open_sensor:
        raise spice.SimulationError("the test-mode pass raised a flag")
    chosen = tester.trim_codes(first.count, first.count_b, window, tester.MID_CODE, 0, standard_pf=STANDARD_PF)

    count = topbench.direct_count(folder, "convert_20p", 20.0, trim=chosen.trim, ctrim=chosen.ctrim)

    print(f"pass1_na = {first.count}")
    print(f"pass1_nb = {first.count_b}")
    print(f"trim_code = {chosen.trim}")
    print(f"ctrim_code = {chosen.ctrim}")
    print(f"cref_code0_pf = {chosen.cref_pf:.4f}")
    print(f"count = {count}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tester.TrimInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
