"""The test mode reads the same gain ratio at 4 pF and at 16 pF."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import spice, topbench  # noqa: E402

WINDOW_SELECT = 1


def gain_and_step(run, window):
    if run.overflow or run.timeout or min(run.count, run.count_b) <= 0:
        raise spice.SimulationError("a test-mode run raised a flag or read zero")
    gain = (run.count * run.count_b) ** 0.5 / window
    # one count in either half moves g by half its relative step
    step = 0.5 * gain * (1.0 / run.count + 1.0 / run.count_b)
    return gain, step


def main():
    folder = spice.signoff_files()[2]
    window = 32 << WINDOW_SELECT
    loads = (4.0, 16.0)

    # the two loads are independent runs, one ngspice process each
    def run_at(load):
        return topbench.convert(
            folder, f"testmode_{load:g}p", topbench.sensor(load), test=True, m_sel=WINDOW_SELECT, trim=16, ctrim=16, stop_s=10e-3
        )

    with ThreadPoolExecutor(max_workers=len(loads)) as pool:
        runs = list(pool.map(run_at, loads))
    results = {load: (run, *gain_and_step(run, window)) for load, run in zip(loads, runs)}

    (_, gain_small, step_small), (_, gain_large, step_large) = results[4.0], results[16.0]
    for load, (run, gain, _) in results.items():
        print(f"na_{load:g}p = {run.count}")
        print(f"nb_{load:g}p = {run.count_b}")
        print(f"g_{load:g}p = {gain:.5f}")
    print(f"g_spread_steps = {abs(gain_small - gain_large) / (step_small + step_large):.4f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
