"""Swapped count per M and latch figures with CX open, from what benches/open_sensor.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import linearity, measure, open_sensor  # noqa: E402

RUN_S = 3e-6
SKIPPED_PERIODS = 2
MIN_PERIODS = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    waves = {}
    for name in ("osc1", "osc2"):
        times, (out, q, qb) = linearity.read_columns(folder / f"open_sensor_{name}.txt", 3)
        edges = measure.crossings(times, out, level)
        waves[name] = (times, out, q, qb, edges[edges > RUN_S])

    # OSC2's period is averaged over the whole OSC1 periods that set T1, as the counter does
    times, out, _, _, edges1 = waves["osc1"]
    t1 = linearity.settled_period(times, out, level, RUN_S, SKIPPED_PERIODS, MIN_PERIODS)
    window = edges1[SKIPPED_PERIODS], edges1[-1]
    edges2 = waves["osc2"][4]
    inside = edges2[(edges2 >= window[0]) & (edges2 <= window[1])]
    t2 = measure.mean_period(inside, skip=0)
    ratio = t1 / t2

    # Q and QB are both low for a short gap at every flip, so the longest interval tells a slow
    # flip from a state that stays there.
    forbidden = {}
    for name, (times, _, q, qb, edges) in waves.items():
        if edges.size < 1:
            raise measure.MeasurementError(f"{name} never completed its first period")
        forbidden[name] = np.diff(open_sensor.both_below(times, q, qb, level, edges[0]), axis=1).ravel()
    total = sum(float(widths.sum()) for widths in forbidden.values())
    longest = max(float(widths.max(initial=0.0)) for widths in forbidden.values())

    print(f"count_per_m = {ratio:.4f}")
    print(f"count_margin = {ratio / open_sensor.OPEN_LIMIT_M:.4f}")
    print(f"latch_forbidden_ns = {1e9 * total:.3f}")
    print(f"latch_longest_ns = {1e9 * longest:.3f}")
    for name, widths in forbidden.items():
        print(f"{name}_forbidden_ns = {1e9 * widths.sum():.3f}")
    print(f"t1_us = {1e6 * t1:.5f}")
    print(f"t2_ns = {1e9 * t2:.4f}")
    print(f"osc2_periods = {inside.size - 1}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
