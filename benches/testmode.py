"""The test mode reads the same gain ratio at 4 pF and at 16 pF."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import measure, spice, topbench  # noqa: E402

WINDOW_SELECT = 1
CODE = 16
# slowest period in each run at tt, with margin; the run length follows from it
PERIOD_GUESS_S = {4.0: 4.8e-6, 16.0: 9.5e-6}


def gain_and_step(count_a, count_b, window):
    if min(count_a, count_b) <= 0:
        raise spice.SimulationError("a test-mode count read zero")
    gain = (count_a * count_b) ** 0.5 / window
    # one count in either half moves g by half its relative step
    step = 0.5 * gain * (1.0 / count_a + 1.0 / count_b)
    return gain, step


def main():
    folder = spice.signoff_files()[2]
    window = 32 << WINDOW_SELECT

    # The two halves' counts come from the transistors' periods and first edges through the
    # counter's window arithmetic, as in the trim bench. A co-simulated test mode at M = 64 took
    # over 30 minutes at 16 pF; the co-simulated one at M = 256 is make convert-cosim.
    def run_at(load):
        run = topbench.periods(
            folder, f"testmode_{load:g}p", topbench.sensor(load),
            trim=CODE, ctrim=CODE, period_guess_s=PERIOD_GUESS_S[load],
        )
        return run.test_counts(window)

    loads = tuple(PERIOD_GUESS_S)
    with ThreadPoolExecutor(max_workers=len(loads)) as pool:
        counts = dict(zip(loads, pool.map(run_at, loads)))
    results = {load: gain_and_step(*pair, window) for load, pair in counts.items()}

    for load, (count_a, count_b) in counts.items():
        print(f"na_{load:g}p = {count_a}")
        print(f"nb_{load:g}p = {count_b}")
        print(f"g_{load:g}p = {results[load][0]:.5f}")
    (gain_small, step_small), (gain_large, step_large) = results[4.0], results[16.0]
    print(f"g_spread_steps = {abs(gain_small - gain_large) / (step_small + step_large):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
