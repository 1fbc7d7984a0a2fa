"""Draw the model's count and INL against Cx, and print the reading's error before and after calibration.

Generated file: doc/model_counts.png, from the records that the model bench writes at each corner:
    make model MODEL_CORNER=tt; make model MODEL_CORNER=slow; make model MODEL_CORNER=fast
    python doc/model_plots.py [--runs build/signoff/model_{corner}] [--label "run name"]
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
WINDOW = 256
CREF_PF = 8.0
# two-point calibration at the ends of the sensor's range
CALIBRATION_PF = (1.0, 30.0)


class PlotError(RuntimeError):
    pass


def read_record(path):
    """Capacitance, mapped count and swapped flag from a model bench record."""
    try:
        data = np.loadtxt(path, comments="#")
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 10:
        raise PlotError(f"{path} is not a model record of five columns")
    return data[:, 0], data[:, 2], data[:, 4].astype(bool)


def reading_errors_ff(capacitance, count):
    """Error of the reading before calibration (CREF N / M) and after a two-point calibration."""
    before = CREF_PF * count / WINDOW - capacitance
    points = [int(np.argmin(np.abs(capacitance - value))) for value in CALIBRATION_PF]
    if abs(capacitance[points[0]] - capacitance[points[1]]) < 1.0:
        raise PlotError("the record does not reach both calibration points")
    gain = (capacitance[points[1]] - capacitance[points[0]]) / (count[points[1]] - count[points[0]])
    after = capacitance[points[0]] + gain * (count - count[points[0]]) - capacitance
    return 1000 * before, 1000 * after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff/model_{corner}")
    parser.add_argument("--label", default="model bench")
    args = parser.parse_args(argv)

    try:
        figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
        print("corner  before: worst, rms (fF)  after: worst, rms (fF)")
        for corner in CORNERS:
            folder = ROOT / args.runs.format(corner=corner)
            capacitance, count, swapped = read_record(folder / "spec" / "model" / corner / "model_record.txt")
            slope, intercept = np.polyfit(capacitance, count, 1)
            inl = count - (slope * capacitance + intercept)
            upper.plot(capacitance, count, ".", ms=3, label=corner)
            lower.plot(capacitance, inl, "-", lw=0.8, label=corner)
            before, after = reading_errors_ff(capacitance, count)
            print(f"{corner:6}  {np.max(np.abs(before)):8.1f} {np.sqrt(np.mean(before ** 2)):8.1f}"
                  f"           {np.max(np.abs(after)):8.1f} {np.sqrt(np.mean(after ** 2)):8.1f}")
        upper.set_ylabel(f"count, M = {WINDOW}")
        upper.legend()
        upper.grid(True, alpha=0.3)
        lower.axvline(CREF_PF, color="k", ls=":", lw=0.8)
        lower.set_xlabel("Cx (pF); dotted: CREF, swapped below")
        lower.set_ylabel("off the best line (counts)")
        lower.grid(True, alpha=0.3)
        figure.suptitle(f"Count and INL against Cx, model\n{args.label}", fontsize=9)
        figure.tight_layout()
        figure.savefig(ROOT / "doc" / "model_counts.png", dpi=80)
        plt.close(figure)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("wrote doc/model_counts.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
