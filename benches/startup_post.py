"""Start-up figures from the waveforms that benches/startup.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import measure  # noqa: E402

RAMP_S = 1e-3
START_V = 1.4
BIAS_FLOOR_A = 50e-9
# The probe's source current carries the displacement current of the supply's ringing on the bond
# wire at every logic edge, a few hundred nA for a nanosecond. We judge the bias on its mean.
BIAS_WINDOW_S = 1e-6


def load(folder, name):
    path = folder / f"startup_{name}.txt"
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2:
        raise measure.MeasurementError(f"{path} does not hold two columns")
    return data[:, 0], data[:, 1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd_final = float(os.environ["SIGNOFF_VDD"])

    # The supply passes 1.4 V on the source's own ramp; at the slow corner that is its end.
    start = RAMP_S * START_V / vdd_final

    time, supply = load(folder, "vdd")
    ready = []
    for name in ("osc1", "osc2"):
        t, value = load(folder, name)
        ratio = value / np.maximum(np.interp(t, time, supply), 0.3)
        edges = measure.crossings(t, ratio, 0.5)
        ready.append(measure.running_after(edges, start) - start)

    t, current = load(folder, "bias")
    t, current = measure.boxcar_mean(t, current, BIAS_WINDOW_S)
    bias = measure.settle_time(t, current, start, fraction=0.9, floor=BIAS_FLOOR_A)

    print(f"oscillators_us = {1e6 * max(ready):.3f}")
    print(f"osc1_us = {1e6 * ready[0]:.3f}")
    print(f"osc2_us = {1e6 * ready[1]:.3f}")
    print(f"bias_us = {1e6 * bias:.3f}")
    print(f"bias_final_ua = {1e6 * current[-1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
