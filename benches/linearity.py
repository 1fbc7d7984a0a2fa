"""OSC1's period at eight loads through the switch box, and its INL after the best line."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import linearity, measure, spice, topbench  # noqa: E402

LOADS_PF = (1, 5, 9, 13, 17, 21, 25, 30)
RUN_S = 3e-6
# The first period runs from VSS. At 1 pF and the fast corner the three after it still settle.
SKIPPED_PERIODS = 3
MIN_PERIODS = 6
# longest period at any corner, with margin; each run holds twelve of them after RUN rises
PERIOD_PER_PF_S = 0.65e-6
PERIOD_AT_ZERO_S = 0.3e-6
RUN_PERIODS = 12
# Each load is its own ngspice run, four at a time, so that the bench is not the last to finish.
WORKERS = 4


def deck(header, netlist, load_pf, index):
    stop_s = RUN_S + RUN_PERIODS * (PERIOD_PER_PF_S * load_pf + PERIOD_AT_ZERO_S)
    return f"""* HANOC OSC1 period at {load_pf} pF through the switch box
.include {header}
.include {netlist}

{topbench.SUPPLY}

* bias and core, SWAP low, TRIM and CTRIM at code 16
Xbias vdd 0 en vbp vbn hanoc_bias
Xcore vdd 0 vbp vbn cx run low high low low low low high low low low low osc1 osc2 hanoc_core
Cwire_osc1 osc1 0 20f
Cwire_osc2 osc2 0 20f

* sensor with its series resistance
Rsensor cx sensor 200
Csensor sensor 0 {load_pf}p

* logic inputs through 1 kohm
Vhigh high_src 0 {{vdd}}
Rhigh high_src high 1k
Vlow low_src 0 0
Rlow low_src low 1k
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vrun run_src 0 pwl(0 0 3u 0 3.005u {{vdd}})
Rrun run_src run 1k

.control
save v(osc1)
tran 10n {stop_s:.6g} 0 10n
wrdata linearity_{index}.txt v(osc1)
.endc
.end
"""


def main():
    header, netlist, folder = spice.signoff_files()
    level = float(spice.environment("SIGNOFF_VDD")) / 2

    def period_at(item):
        index, load = item
        spice.run(deck(header, netlist, load, index), folder, f"linearity_{index}")
        times, (osc1,) = linearity.read_columns(folder / f"linearity_{index}.txt", 1)
        return linearity.settled_period(times, osc1, level, RUN_S, SKIPPED_PERIODS, MIN_PERIODS)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        periods = list(pool.map(period_at, enumerate(LOADS_PF)))
    inl = linearity.inl_rms_ff(LOADS_PF, periods)

    print(f"inl_rms_ff = {inl:.3f}")
    print(f"enob_bits = {linearity.enob_bits(inl):.4f}")
    for load, period in zip(LOADS_PF, periods):
        print(f"period_{load:g}p_us = {1e6 * period:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
