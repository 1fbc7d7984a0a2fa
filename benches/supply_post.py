"""Readings of benches/supply.sp at both supplies, and their largest move."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import linearity, measure  # noqa: E402

RUN_S = 3e-6
SKIPPED_PERIODS = 3
MIN_PERIODS = 6
CREF_PF = 8.0
SUPPLIES_V = (1.4, 1.95)
LOADS_PF = (1.0, 8.0, 20.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    table = folder / "supply_runs.txt"
    try:
        rows = np.loadtxt(table, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"cannot read {table}: {error}") from error
    if rows.shape[1] != 4:
        raise measure.MeasurementError(f"{table} does not hold four columns")

    readings = {}
    for index, supply, load, swapped in rows:
        level = supply / 2
        times, (osc1, osc2) = linearity.read_columns(folder / f"supply_{int(index)}.txt", 2)
        t1 = linearity.settled_period(times, osc1, level, RUN_S, SKIPPED_PERIODS, MIN_PERIODS)
        t2 = linearity.settled_period(times, osc2, level, RUN_S, SKIPPED_PERIODS, MIN_PERIODS)
        # OSC2 carries the sensor in the swapped connection
        readings[(round(supply, 3), round(load, 3))] = CREF_PF * (t2 / t1 if swapped else t1 / t2)

    missing = [(s, c) for s in SUPPLIES_V for c in LOADS_PF if (s, c) not in readings]
    if missing or len(readings) != rows.shape[0]:
        raise measure.MeasurementError(f"{table} does not list each supply and load once")

    shift = max(abs(readings[(SUPPLIES_V[1], c)] - readings[(SUPPLIES_V[0], c)]) for c in LOADS_PF)
    print(f"reading_shift_ff = {1000 * shift:.2f}")
    for (supply, load), reading in sorted(readings.items()):
        print(f"reading_{load:g}p_{round(1000 * supply)}mv_pf = {reading:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
