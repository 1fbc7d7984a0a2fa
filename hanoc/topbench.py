"""Decks around the whole IP (bias, core and co-simulated controller) for the command benches."""

from dataclasses import dataclass

from . import measure, spice

COUNT_BITS = 14
# A 32.768 kHz watch crystal, the slowest clock the controller takes. Each clock edge costs the
# simulator tens of time points, so at 1 MHz the clock alone doubles the run time.
CLOCK_HZ = 32768
RESET_RELEASE_S = 5e-6
# The controller leaves reset two CLK edges after RST_N rises, so START comes four periods later
# and stays high over two rising edges.
START_S = RESET_RELEASE_S + 4 / CLOCK_HZ
START_HIGH_S = 2 / CLOCK_HZ
# Battery, board decoupling and bond wire in front of the supply pin, for every deck written here
SUPPLY = """* supply: battery and board decoupling, then the bond wire
Vsupply battery 0 {vdd}
Rboard battery board 1
Cboard board 0 1u
Lbond board bond 1n
Rbond bond vdd 0.5"""


@dataclass(frozen=True)
class Conversion:
    count: int
    count_b: int
    swapped: bool
    overflow: bool
    open_sensor: bool
    timeout: bool
    done_s: float
    supply_ua: float


def bits(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


def code_sources(prefix, code, width=5):
    lines = []
    for bit in range(width):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {level}")
    return "\n".join(lines)


def deck(title, load, *, folder, test, m_sel, trim, ctrim, stop_s, save_supply=True):
    """A deck that resets the IP, starts one conversion or test-mode run and reads the result at DONE.

    It runs in folder, where the compiled controller is linked.
    """
    header, netlist, _ = spice.signoff_files()
    controller = spice.cosim_model(folder)
    start_s = START_S
    return f"""* {title}
.include {header}
.include {netlist}
.include {spice.ROOT / "cells" / "hanoc.spice"}
{controller}
.csparam vddc={{vdd}}

{SUPPLY}
Vmeter vdd vdd_ip 0

XDUT vdd_ip 0 cx en clk rst_n start test m_sel2 m_sel1 m_sel0
+ {bits("trim", 5)} {bits("ctrim", 5)}
+ busy done swapped ovf open timeout
+ {bits("count", COUNT_BITS)}
+ {bits("count_b", COUNT_BITS)} hanoc

* sensor or standard
{load}

* pins driven through 1 kohm with 5 ns edges
Ven en_src 0 pwl(0 0 100n {{vdd}})
Ren en_src en 1k
Vrst rst_src 0 pwl(0 0 {RESET_RELEASE_S:.4g} 0 {RESET_RELEASE_S + 5e-9:.4g} {{vdd}})
Rrst rst_src rst_n 1k
Vclk clk_src 0 pulse(0 {{vdd}} 0.5u 5n 5n {0.5 / CLOCK_HZ - 5e-9:.4g} {1 / CLOCK_HZ:.4g})
Rclk clk_src clk 1k
Vstart start_src 0 pwl(0 0 {start_s:.4g} 0 {start_s + 5e-9:.4g} {{vdd}} {start_s + START_HIGH_S:.4g} {{vdd}} {start_s + START_HIGH_S + 5e-9:.4g} 0)
Rstart start_src start 1k
Vtest test_src 0 {"{vdd}" if test else "0"}
Rtest test_src test 1k
{code_sources("msel", m_sel, 3)}
Rmsel2 msel2 m_sel2 1k
Rmsel1 msel1 m_sel1 1k
Rmsel0 msel0 m_sel0 1k
{code_sources("trim", trim)}
{code_sources("ctrim", ctrim)}

.save v(done) v(busy) v(swapped) v(ovf) v(open) v(timeout) i(Vmeter)
+ {" ".join(f"v(count{bit})" for bit in range(COUNT_BITS))}
+ {" ".join(f"v(count_b{bit})" for bit in range(COUNT_BITS))}
.control
let high = vddc/2
stop when v(done) gt $&high
tran 50n {stop_s:.6g} 0 50n
let last = length(time) - 1
if v(done)[last] lt high
  echo "conversion did not finish"
  echo "error: DONE never rose"
else
  let count = 0
  let count_b = 0
  let weight = 1
  {_sum_bits()}
  echo "count = $&count"
  echo "count_b = $&count_b"
  let flag_swapped = v(swapped)[last] gt high
  let flag_ovf = v(ovf)[last] gt high
  let flag_open = v(open)[last] gt high
  let flag_timeout = v(timeout)[last] gt high
  echo "swapped = $&flag_swapped"
  echo "overflow = $&flag_ovf"
  echo "open_sensor = $&flag_open"
  echo "timeout = $&flag_timeout"
  let done_s = time[last]
  echo "done_s = $&done_s"
  meas tran supply_mean avg i(Vmeter) from={start_s:.4g} to=$&done_s
  let supply_ua = 1e6 * supply_mean
  echo "supply_ua = $&supply_ua"
end
.endc
.end
"""


def _sum_bits():
    lines = []
    for bit in range(COUNT_BITS):
        lines.append(f"let count = count + (v(count{bit})[last] gt high) * {1 << bit}")
        lines.append(f"let count_b = count_b + (v(count_b{bit})[last] gt high) * {1 << bit}")
    return "\n  ".join(lines)


def convert(folder, name, load, *, test, m_sel, trim, ctrim, stop_s):
    text = deck(name, load, folder=folder, test=test, m_sel=m_sel, trim=trim, ctrim=ctrim, stop_s=stop_s)
    figures = spice.run(text, folder, name)
    count, count_b, swapped, overflow, open_sensor, timeout, done_s, supply_ua = spice.require(
        figures, "count", "count_b", "swapped", "overflow", "open_sensor", "timeout", "done_s", "supply_ua"
    )
    return Conversion(int(count), int(count_b), bool(swapped), bool(overflow), bool(open_sensor), bool(timeout), done_s, supply_ua)


def direct_count(folder, name, capacitance_pf, *, trim, ctrim, m_sel=0, stop_s=5e-3):
    """The count of one normal conversion, which must end direct and raise no flag."""
    result = convert(folder, name, sensor(capacitance_pf), test=False, m_sel=m_sel, trim=trim, ctrim=ctrim, stop_s=stop_s)
    if result.swapped or result.overflow or result.timeout or result.open_sensor:
        raise spice.SimulationError(f"the {capacitance_pf:g} pF conversion raised a flag")
    return result.count


def periods_deck(title, load, *, trim, ctrim, cycles, period_guess_s, span_s=None, step_s=50e-9):
    """Bias and core with RUN high: mean periods of both oscillators, direct then swapped.

    Each oscillator is timed over cycles periods from its second rising edge. With span_s, for loads
    where one oscillator runs many times faster than the other, each is timed instead over the fewest
    whole periods that last span_s, from its first rising edge after two guessed periods.
    """
    header, netlist, _ = spice.signoff_files()
    first, last = 2, 2 + cycles
    if span_s is None:
        stop_s = 4e-6 + (last + 1) * period_guess_s
        timing = _cycle_timing(first, last, cycles)
        shortfall = f"{last} periods"
    else:
        settle_s = 3e-6 + 2 * period_guess_s
        stop_s = settle_s + span_s + 2.5 * period_guess_s
        timing = _span_timing(settle_s, span_s)
        shortfall = f"{span_s:.4g} s of periods"
    return f"""* {title}
.include {header}
.include {netlist}
.csparam vddc={{vdd}}
.param swap=0

{SUPPLY}

Xbias vdd 0 en vbp vbn hanoc_bias
Xcore vdd 0 vbp vbn cx run swapn {bits("trim", 5)} {bits("ctrim", 5)} osc1 osc2 hanoc_core

* wire to the controller's input cells, as in the top level
Cwire_osc1 osc1 0 20f
Cwire_osc2 osc2 0 20f

* sensor or standard
{load}

Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vswap swap_src 0 {{swap*vdd}}
Rswap swap_src swapn 1k
Vrun run_src 0 pwl(0 0 3u 0 3.005u {{vdd}})
Rrun run_src run 1k
{code_sources("trim", trim)}
{code_sources("ctrim", ctrim)}

.control
save v(osc1) v(osc2)
let half = vddc/2
let side = 0
while side lt 2
  alterparam swap = $&side
  reset
  tran {step_s:.4g} {stop_s:.6g} 0 {step_s:.4g}
  let a1 = 0
  let b1 = 0
  let a2 = 0
  let b2 = 0
  let f1 = 0
  let f2 = 0
  meas tran f1 when v(osc1)=$&half rise=1
  meas tran f2 when v(osc2)=$&half rise=1
  {timing}
    if side eq 0
      echo "t1_direct = $&p1"
      echo "t2_direct = $&p2"
      echo "edge1_direct = $&a1"
      echo "edge2_direct = $&a2"
      echo "first1_direct = $&f1"
      echo "first2_direct = $&f2"
    else
      echo "t1_swapped = $&p1"
      echo "t2_swapped = $&p2"
      echo "edge1_swapped = $&a1"
      echo "edge2_swapped = $&a2"
      echo "first1_swapped = $&f1"
      echo "first2_swapped = $&f2"
    end
  else
    echo "error: an oscillator stopped before {shortfall}"
  end
  let side = side + 1
end
.endc
.end
"""


def _cycle_timing(first, last, cycles):
    return f"""meas tran a1 when v(osc1)=$&half rise={first}
  meas tran b1 when v(osc1)=$&half rise={last}
  meas tran a2 when v(osc2)=$&half rise={first}
  meas tran b2 when v(osc2)=$&half rise={last}
  if (b1 gt a1) and (b2 gt a2) and (a1 gt 0) and (a2 gt 0)
    let p1 = (b1 - a1)/{cycles}
    let p2 = (b2 - a2)/{cycles}"""


def _span_timing(settle_s, span_s):
    # A fast oscillator's first periods run about 0.1 % long while the bias settles, and its period
    # beats with the other one's by as much, so it is timed late and over a fixed time, not a count.
    return f"""let c1 = 0
  let c2 = 0
  let n1 = 1
  let n2 = 1
  meas tran a1 when v(osc1)=$&half rise=1 td={settle_s:.6g}
  meas tran c1 when v(osc1)=$&half rise=2 td={settle_s:.6g}
  meas tran a2 when v(osc2)=$&half rise=1 td={settle_s:.6g}
  meas tran c2 when v(osc2)=$&half rise=2 td={settle_s:.6g}
  if (c1 gt a1) and (c2 gt a2) and (a1 gt 0) and (a2 gt 0)
    let n1 = ceil({span_s:.6g}/(c1 - a1))
    let n2 = ceil({span_s:.6g}/(c2 - a2))
    let r1 = 1 + n1
    let r2 = 1 + n2
    meas tran b1 when v(osc1)=$&half rise=$&r1 td={settle_s:.6g}
    meas tran b2 when v(osc2)=$&half rise=$&r2 td={settle_s:.6g}
  end
  if (b1 gt a1) and (b2 gt a2) and (a1 gt 0) and (a2 gt 0)
    let p1 = (b1 - a1)/n1
    let p2 = (b2 - a2)/n2"""


@dataclass(frozen=True)
class Periods:
    t1_direct: float
    t1_swapped: float
    t2_direct: float
    t2_swapped: float
    edge1_direct: float
    edge1_swapped: float
    edge2_direct: float
    edge2_swapped: float
    first1_direct: float
    first1_swapped: float
    first2_direct: float
    first2_swapped: float

    def test_counts(self, window):
        """nA and nB that the controller reads from these oscillators, its window opening on the
        OSC1 edge that its start synchroniser picks after both oscillators leave reset together."""
        counts = []
        for side in ("direct", "swapped"):
            t1, t2 = getattr(self, f"t1_{side}"), getattr(self, f"t2_{side}")
            open_s = measure.controller_window_open(
                getattr(self, f"first1_{side}"), getattr(self, f"edge1_{side}"), t1, getattr(self, f"first2_{side}")
            )
            counts.append(measure.window_count(open_s, window, t1, getattr(self, f"edge2_{side}"), t2))
        return tuple(counts)


def periods(folder, name, load, *, trim, ctrim, cycles=4, period_guess_s=20e-6, span_s=None, step_s=50e-9):
    deck = periods_deck(
        name, load, trim=trim, ctrim=ctrim, cycles=cycles, period_guess_s=period_guess_s, span_s=span_s, step_s=step_s
    )
    figures = spice.run(deck, folder, name)
    return Periods(*spice.require(
        figures, "t1_direct", "t1_swapped", "t2_direct", "t2_swapped",
        "edge1_direct", "edge1_swapped", "edge2_direct", "edge2_swapped",
        "first1_direct", "first1_swapped", "first2_direct", "first2_swapped",
    ))


def sensor(capacitance_pf):
    """Sensor or standard: the capacitance in series with 200 ohm."""
    return f"Rsensor cx sensor 200\nCsensor sensor 0 {capacitance_pf}p"


class PeriodCounts:
    """Test-mode counts for the tester procedure, from the transistors' periods through the
    counter's window arithmetic.

    Every call simulates both oscillators direct and swapped at the codes given, and the runs are
    kept by code so that a bench can reuse the periods at the codes it ends on.
    """

    def __init__(self, folder, load, window, period_guess_s):
        self.folder = folder
        self.load = load
        self.window = window
        self.period_guess_s = period_guess_s
        self.runs = {}

    def __call__(self, trim, ctrim):
        name = f"trim_pass{len(self.runs) + 1}"
        run = periods(self.folder, name, self.load, trim=trim, ctrim=ctrim, period_guess_s=self.period_guess_s)
        self.runs[(trim, ctrim)] = run
        return run.test_counts(self.window)
