"""Draw the datasheet figures from the last runs of their benches, on the extracted blocks.

Generated files: doc/period_tt.png and doc/startup_tt.png. Run the benches first:
    signoff sim benches/characterise.toml osc_period --corner tt
    signoff sim signoff/hanoc.toml startup --corner tt
"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hanoc import measure  # noqa: E402
BUILD = ROOT / "build" / "signoff"
PERIOD_LOG = BUILD / "characterise.sim.osc_period" / "spec" / "osc_period" / "tt" / "run.log"
STARTUP_DIR = BUILD / "hanoc.sim.startup" / "spec" / "startup" / "tt"
LOADS_PF = (1, 4, 8, 20, 30)


class PlotError(RuntimeError):
    pass


def commit():
    """The checkout's commit, marked when files other than the figures differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":!doc/*.png"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"cannot read the commit: {error}") from error
    return head + (" with changes" if dirty else "")


def periods_from_log(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    values = []
    for load in LOADS_PF:
        match = re.search(rf"^period_{load}_us\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise PlotError(f"{path} has no period_{load}_us")
        values.append(float(match.group(1)))
    return np.array(LOADS_PF, dtype=float), np.array(values)


def load_columns(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2:
        raise PlotError(f"{path} does not hold two columns")
    return data[:, 0], data[:, 1]


def period_plot(target):
    loads, periods = periods_from_log(PERIOD_LOG)
    slope, intercept = np.polyfit(loads[:3], periods[:3], 1)
    line = np.linspace(0, 30, 61)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    upper.plot(loads, periods, "o", label="oscillator at tt")
    upper.plot(line, intercept + slope * line, "--", label="line through 1, 4 and 8 pF")
    upper.set_ylabel("period (us)")
    upper.legend()
    upper.grid(True, alpha=0.3)
    lower.plot(loads, 1000 * (periods - (intercept + slope * loads)), "o-")
    lower.set_xlabel("load through 200 ohm (pF)")
    lower.set_ylabel("off the line (ns)")
    lower.grid(True, alpha=0.3)
    figure.suptitle(f"Period against load, extracted, tt (osc_period bench, {commit()})", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def startup_plot(target):
    time, supply = load_columns(STARTUP_DIR / "startup_vdd.txt")
    time1, osc1 = load_columns(STARTUP_DIR / "startup_osc1.txt")
    time2, osc2 = load_columns(STARTUP_DIR / "startup_osc2.txt")
    time_bias, bias = load_columns(STARTUP_DIR / "startup_bias.txt")
    start = 1e-3 * 1.4 / supply[-1]
    window = (time > start - 40e-6) & (time < start + 120e-6)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(1e6 * time[window], supply[window], label="VDD")
    for stamp, value, name in ((time1, osc1, "OSC1"), (time2, osc2, "OSC2")):
        keep = (stamp > start - 40e-6) & (stamp < start + 120e-6)
        upper.plot(1e6 * stamp[keep], value[keep], lw=0.6, label=name)
    upper.axvline(1e6 * start, color="k", ls=":", lw=0.8)
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8)
    # the probe also carries the bond wire's ringing at every edge, so the bench judges its 1 us mean
    keep = (time_bias > start - 40e-6) & (time_bias < start + 120e-6)
    mean_time, mean_bias = measure.boxcar_mean(time_bias, bias, 1e-6)
    keep_mean = (mean_time > start - 40e-6) & (mean_time < start + 120e-6)
    lower.plot(1e6 * time_bias[keep], 1e6 * bias[keep], lw=0.4, color="0.7", label="probe unit")
    lower.plot(1e6 * mean_time[keep_mean], 1e6 * mean_bias[keep_mean], label="mean over 1 us")
    lower.axvline(1e6 * start, color="k", ls=":", lw=0.8)
    lower.set_xlabel("time (us); dotted: supply passes 1.4 V")
    lower.set_ylabel("bias unit (uA)")
    lower.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Start-up on a 1 ms ramp, 20 pF, extracted, tt (startup bench, {commit()})", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main():
    try:
        period_plot(ROOT / "doc" / "period_tt.png")
        startup_plot(ROOT / "doc" / "startup_tt.png")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("wrote doc/period_tt.png and doc/startup_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
