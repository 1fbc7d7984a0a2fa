"""Period ratio of the two oscillators with Cx just above CREF, to show whether they pull each other."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import measure, spice, topbench  # noqa: E402

OFFSETS_PCT = (0.1, 0.25, 0.5, 1.0)
SWING_V = (0.15, 0.5)
CHARGE_A = 1e-6
RUN_S = 3e-6
# The first period runs from VSS and the three after it still settle.
FIRST_EDGE = 4
PROBE_PERIODS = 4
# bounds the period at CREF's value at every corner (7.2 us at slow), for the probe run alone
PROBE_PERIOD_BOUND_S = 10e-6
MAX_JOBS = 4


def setting(name, default, low, high):
    text = os.environ.get(name, str(default))
    try:
        value = int(text)
    except ValueError:
        raise spice.SimulationError(f"{name} must be a whole number, not {text!r}") from None
    if not low <= value <= high:
        raise spice.SimulationError(f"{name} must lie between {low} and {high}")
    return value


def cref_deck(title, ctrim):
    header, netlist, _ = spice.signoff_files()
    low, high = SWING_V
    return f"""* {title}
.include {header}
.include {netlist}

VDD VDD 0 {{vdd}}
{topbench.code_sources("ctrim", ctrim)}
XCREF 0 TOP {topbench.bits("ctrim", 5)} hanoc_cref

* The bleed only gives TOP a DC path and takes 0.003 % of the current.
ICHARGE 0 TOP pwl(0 0 10n {CHARGE_A:g})
RBLEED TOP 0 100g

.control
save v(TOP)
tran 5n 12u 0 5n
let start = 0
let end = 0
meas tran start when v(TOP)={low} rise=1
meas tran end when v(TOP)={high} rise=1
if (start gt 0) and (end gt start)
  let cref_pf = {CHARGE_A:g}*(end - start)/{high - low:g}*1e12
  echo "cref_pf = $&cref_pf"
else
  echo "error: TOP did not cross the swing"
end
.endc
.end
"""


def lock_deck(title, cx_pf, ctrim, periods, stop_s):
    """Bias and core, direct, with Cx a plain capacitor: T1/T2 over the given periods."""
    header, netlist, _ = spice.signoff_files()
    last = FIRST_EDGE + periods
    early = ""
    if periods >= 10:
        early = f"""let c1 = 0
let c2 = 0
meas tran c1 when v(osc1)=$&half rise={FIRST_EDGE + 10}
meas tran c2 when v(osc2)=$&half rise={FIRST_EDGE + 10}
let early1 = (c1 - a1)/10
let early2 = (c2 - a2)/10
let settle1 = (early1/t1 - 1)*1e6
let settle2 = (early2/t2 - 1)*1e6
echo "early1 = $&early1"
echo "early2 = $&early2"
echo "settle1 = $&settle1"
echo "settle2 = $&settle2"
"""
    return f"""* {title}
.include {header}
.include {netlist}
.csparam vddc={{vdd}}

{topbench.SUPPLY}

* bias shared by both oscillators, SWAP low, TRIM at code 16
Xbias vdd 0 en vbp vbn hanoc_bias
Xcore vdd 0 vbp vbn cx run low {topbench.bits("trim", 5)} {topbench.bits("ctrim", 5)} osc1 osc2 hanoc_core
* wire to the controller's input cells, as in the top level
Cwire_osc1 osc1 0 20f
Cwire_osc2 osc2 0 20f

* The sensor has no series resistance here. Its 200 ohm would shorten OSC1's swing by about as
* much as the smallest offset, which would hide the pulling we look for.
Csensor cx 0 {cx_pf:.6f}p

Vlow low 0 0
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vrun run_src 0 pwl(0 0 {RUN_S:g} 0 {RUN_S + 5e-9:g} {{vdd}})
Rrun run_src run 1k
{topbench.code_sources("trim", 16)}
{topbench.code_sources("ctrim", ctrim)}

.control
save v(osc1) v(osc2)
let half = vddc/2
tran 50n {stop_s:.6g} 0 50n
let a1 = 0
let b1 = 0
let a2 = 0
let b2 = 0
meas tran a1 when v(osc1)=$&half rise={FIRST_EDGE}
meas tran b1 when v(osc1)=$&half rise={last}
meas tran a2 when v(osc2)=$&half rise={FIRST_EDGE}
meas tran b2 when v(osc2)=$&half rise={last}
if (a1 gt 0) and (b1 gt a1) and (a2 gt 0) and (b2 gt a2)
  let t1 = (b1 - a1)/{periods}
  let t2 = (b2 - a2)/{periods}
  let excess = (b1 - a1)/(b2 - a2) - 1
  echo "t1 = $&t1"
  echo "t2 = $&t2"
  echo "excess = $&excess"
else
  echo "error: an oscillator stopped before {last} periods"
end
{early}.endc
.end
"""


def label(offset_pct):
    return f"{offset_pct:g}".replace(".", "p")


def main():
    folder = spice.signoff_files()[2]
    ctrim = setting("HANOC_LOCK_CTRIM", 16, 0, 31)
    periods = setting("HANOC_LOCK_PERIODS", 250, 10, 10000)
    jobs = setting("HANOC_LOCK_JOBS", MAX_JOBS, 1, MAX_JOBS)

    # CREF's value and a probe of the period, side by side; the probe sizes the long runs
    probe_stop = RUN_S + (FIRST_EDGE + PROBE_PERIODS + 2) * PROBE_PERIOD_BOUND_S
    with ThreadPoolExecutor(max_workers=min(jobs, 2)) as pool:
        cref_run = pool.submit(spice.run, cref_deck("cref", ctrim), folder, "cref")
        probe_run = pool.submit(
            spice.run, lock_deck("probe", 8.0, ctrim, PROBE_PERIODS, probe_stop), folder, "probe"
        )
        (cref_pf,) = spice.require(cref_run.result(), "cref_pf")
        t1, t2 = spice.require(probe_run.result(), "t1", "t2")
    if not 1.0 < cref_pf < 20.0:
        raise spice.SimulationError(f"CREF reads {cref_pf:g} pF")
    # 5 % and two periods of margin over the probe, and 1 % more for the largest offset
    stop = RUN_S + (FIRST_EDGE + periods + 2) * 1.05 * 1.01 * max(t1, t2)

    def run_at(offset_pct):
        cx_pf = cref_pf * (1 + offset_pct / 100)
        name = f"lock_{label(offset_pct)}pct"
        return spice.run(lock_deck(name, cx_pf, ctrim, periods, stop), folder, name)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run_at, OFFSETS_PCT))

    excess = [spice.require(figures, "excess")[0] for figures in results]
    for offset_pct, figures in zip(OFFSETS_PCT, results):
        values = spice.require(figures, "t1", "early1", "settle1", "t2", "early2", "settle2")
        for name, value in zip(("t1_all", "t1_first10", "t1_settle_ppm", "t2_all", "t2_first10", "t2_settle_ppm"), values):
            print(f"{name}_{label(offset_pct)}pct = {value:.6g}")
    # A fixed difference between the two nodes (CX carries more wiring) adds the same excess at
    # every offset, while pulling bends the smallest offsets towards a ratio of 1. The line
    # through the four points tells the two apart.
    intercept, slope = measure.fit_line([d / 100 for d in OFFSETS_PCT], excess)

    print(f"cref_pf = {cref_pf:.5f}")
    print(f"ctrim_code = {ctrim}")
    print(f"periods = {periods}")
    for offset_pct, value in zip(OFFSETS_PCT, excess):
        print(f"ratio_{label(offset_pct)}pct = {1 + value:.7f}")
        print(f"tracking_{label(offset_pct)}pct = {value / (offset_pct / 100):.4f}")
    print(f"line_offset_pct = {100 * intercept:.4f}")
    print(f"line_slope = {slope:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
