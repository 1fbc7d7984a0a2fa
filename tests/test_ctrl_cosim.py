"""hanoc_ctrl in ngspice through d_cosim, with ideal oscillators standing in for OSC1 and OSC2."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from hanoc import spice
from hanoc.open_sensor import OPEN_LIMIT_M

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "hanoc_ctrl.sv"
VVP = ROOT / "build" / "rtl" / "hanoc_ctrl.vvp"
CASES = ROOT / "tests" / "cases"
DECK = CASES / "ctrl_cosim.sp"
VDD = 1.8
FASTEST_PERIOD = 40e-9


def compile_rtl(output, *sources, flags=()):
    output.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", *flags, "-o", str(output), str(RTL), *map(str, sources)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return output


@pytest.fixture(scope="session")
def controller():
    if not VVP.exists() or VVP.stat().st_mtime < RTL.stat().st_mtime:
        compile_rtl(VVP)
    return VVP


@dataclass
class Case:
    """One conversion. Periods are (OSC1 direct, OSC1 swapped, OSC2 direct, OSC2 swapped)."""

    periods: tuple
    m_sel: int = 0
    test: bool = False
    clock: float = 1e6
    osc1_on: bool = True
    osc2_on: bool = True
    timer_width: int = 16

    @property
    def m(self):
        return 32 << min(self.m_sel, 5)

    def expected(self, swapped):
        t1, t2 = (self.periods[1], self.periods[3]) if swapped else (self.periods[0], self.periods[2])
        return self.m * t1 / t2

    def duration(self):
        clock_period = 1 / self.clock
        if not self.osc1_on or not self.osc2_on:
            return (2**self.timer_width + 20) * clock_period
        total = 0.0
        for swapped in (False, True):
            t1, t2 = (self.periods[1], self.periods[3]) if swapped else (self.periods[0], self.periods[2])
            total += 16 * clock_period + 3 * max(self.periods) + 6 * max(t1, t2) + self.m * t1
        return total


def loads(cx, cref, gain=1.0, fastest=FASTEST_PERIOD):
    """Periods for the sensor cx and reference cref (pF), with gain = R1/R2."""
    raw = (gain * cx, gain * cref, cref, cx)
    scale = fastest / min(raw)
    return tuple(scale * t for t in raw)


def simulate(case, folder, controller_build):
    write_run(case, folder, spice.cosim_model(folder, build=controller_build))

    # A controller that did not load stops the run at once with a SimulationError.
    returncode, log = spice.ngspice(folder / "run.sp", folder / "run.log", timeout_s=300)
    assert returncode == 0, log[-3000:]
    assert not re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE), log[-3000:]

    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE):
        figures[name] = float(value)
    names = ["count", "count_b", "run", "swap", "busy", "done", "swapped", "ovf", "open",
             "timeout", "unknown"]
    missing = [name for name in names if name not in figures]
    assert not missing, f"missing figures {missing}\n{log[-3000:]}"
    return {name: int(figures[name]) for name in names}


def write_run(case, folder, model_line):
    """The deck run.sp and its settings case.inc in folder, with the controller's model line."""
    clock_period = 1 / case.clock
    t_reset = 3.2 * clock_period
    t_start = 6.3 * clock_period
    settings = {
        "vdd": VDD,
        "fclk": case.clock,
        "t_reset": t_reset,
        "t_start": t_start,
        "t_pulse": 3 * clock_period,
        "test": int(case.test),
        "m_sel2": (case.m_sel >> 2) & 1,
        "m_sel1": (case.m_sel >> 1) & 1,
        "m_sel0": case.m_sel & 1,
        "osc1_on": int(case.osc1_on),
        "osc2_on": int(case.osc2_on),
        "f1_direct": 1 / case.periods[0],
        "f1_swapped": 1 / case.periods[1],
        "f2_direct": 1 / case.periods[2],
        "f2_swapped": 1 / case.periods[3],
        "first_delay1": 1.5 * max(case.periods[:2]),
        "first_delay2": 1.5 * max(case.periods[2:]),
    }
    stop = t_start + 3 * clock_period + case.duration()
    lines = [f".param {name}={value:.6g}" for name, value in settings.items()]
    lines.append(f".tran {clock_period / 4:.6g} {stop:.6g}")
    (folder / "case.inc").write_text("\n".join(lines) + "\n")

    deck = DECK.read_text()
    deck = deck.replace("$CONTROLLER_MODEL", model_line)
    deck = deck.replace("$ROOT", str(ROOT))
    (folder / "run.sp").write_text(deck)


def test_runs_from_a_path_with_capitals(tmp_path):
    """ngspice lowercases sim_args: a build and a run folder whose paths hold capitals still count."""
    build = compile_rtl(tmp_path / "Controller Build" / "Hanoc_Ctrl.vvp")
    folder = tmp_path / "Run With Capitals"
    folder.mkdir()
    case = Case(loads(cx=20, cref=8, gain=1.013), m_sel=0)
    result = simulate(case, folder, build)
    check_finished(result)
    assert within_one(result["count"], case.expected(swapped=False)), result
    assert result["count"] >= case.m


def test_missing_design_fails_at_once(tmp_path):
    """A deck whose sim_args names no file stops at the first complaint, long before its end."""
    case = Case(loads(cx=20, cref=8), m_sel=5)
    write_run(case, tmp_path, '.model hanoc_ctrl_model d_cosim simulation="ivlng" sim_args=["absent.vvp"]')
    with pytest.raises(spice.SimulationError, match="did not load"):
        spice.ngspice(tmp_path / "run.sp", tmp_path / "run.log", timeout_s=60)
    # stopped before the transient's end, where the deck prints its figures
    log = (tmp_path / "run.log").read_text()
    assert "Unable to open input file" in log
    assert "count = " not in log


def test_missing_build_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.cosim_model(tmp_path, build=tmp_path / "absent.vvp")


def check_finished(result):
    assert result["unknown"] == 0
    assert result["done"] == 1
    assert result["busy"] == 0
    assert result["run"] == 0


def within_one(count, expected):
    return abs(count - expected) <= 1.0


# Normal conversions

def test_direct_count(controller, tmp_path):
    case = Case(loads(cx=20, cref=8, gain=1.013), m_sel=0)
    result = simulate(case, tmp_path, controller)
    check_finished(result)
    assert within_one(result["count"], case.expected(swapped=False)), result
    assert result["count"] >= case.m
    assert result["swapped"] == 0
    assert result["swap"] == 0
    assert result["count_b"] == 0
    assert (result["ovf"], result["open"], result["timeout"]) == (0, 0, 0)


def test_swaps_when_direct_count_below_m(controller, tmp_path):
    case = Case(loads(cx=3, cref=8, gain=1.013), m_sel=0)
    assert case.expected(swapped=False) < case.m
    result = simulate(case, tmp_path, controller)
    check_finished(result)
    assert within_one(result["count"], case.expected(swapped=True)), result
    assert result["swapped"] == 1
    assert result["swap"] == 1
    assert (result["ovf"], result["open"], result["timeout"]) == (0, 0, 0)


def test_test_mode_reports_both_counts(controller, tmp_path):
    gain = 0.991
    case = Case(loads(cx=20, cref=8, gain=gain), m_sel=2, test=True)
    result = simulate(case, tmp_path, controller)
    check_finished(result)
    direct, swapped = result["count"], result["count_b"]
    assert within_one(direct, case.expected(swapped=False)), result
    assert within_one(swapped, case.expected(swapped=True)), result
    assert result["swapped"] == 0

    # nA nB = M^2 g^2 whatever the load, up to one count of quantisation on each
    product_bound = (direct + 1) * (swapped + 1)
    assert (direct - 1) * (swapped - 1) <= (case.m * gain) ** 2 <= product_bound


@pytest.mark.parametrize("m_sel", [5, 7])
def test_longest_window(controller, tmp_path, m_sel):
    case = Case(loads(cx=10, cref=8, gain=0.987), m_sel=m_sel)
    assert case.m == 1024
    result = simulate(case, tmp_path, controller)
    check_finished(result)
    assert within_one(result["count"], case.expected(swapped=False)), result
    assert result["swapped"] == 0


def test_slow_clock_short_window(controller, tmp_path):
    """At 32.768 kHz both windows of a 1 pF conversion are shorter than one CLK period."""
    case = Case(loads(cx=1, cref=8, gain=1.013, fastest=80e-9), m_sel=0, clock=32768)
    assert case.m * case.periods[1] < 1 / case.clock
    result = simulate(case, tmp_path, controller)
    check_finished(result)
    assert within_one(result["count"], case.expected(swapped=True)), result
    assert result["swapped"] == 1
    assert result["timeout"] == 0


# Faults

def test_overflow_saturates(controller, tmp_path):
    t2 = FASTEST_PERIOD
    case = Case((16.2 * t2, t2, t2, 16.2 * t2), m_sel=5)
    assert case.expected(swapped=False) > 2**14
    result = simulate(case, tmp_path, controller)
    check_finished(result)
    assert result["count"] == 2**14 - 1
    assert result["ovf"] == 1
    assert result["swapped"] == 0
    assert result["open"] == 0


# The limit comes from the Python side, so this case also checks that the controller agrees with it,
# with counts 2 % either side of it and with the sensor open.
@pytest.mark.parametrize("cx", [0.3, 8 / (1.02 * OPEN_LIMIT_M), 8 / (0.98 * OPEN_LIMIT_M)])
def test_open_sensor(controller, tmp_path, cx):
    case = Case(loads(cx=cx, cref=8), m_sel=0)
    expected = case.expected(swapped=True)
    limit = OPEN_LIMIT_M * case.m
    assert abs(expected - limit) > 2
    result = simulate(case, tmp_path, controller)
    check_finished(result)
    assert result["open"] == int(expected > limit), result
    assert result["swapped"] == 1
    assert within_one(result["count"], expected), result


def test_timeout_with_osc1_stopped(tmp_path):
    # 2^16 CLK cycles take minutes in ngspice, so this build shortens the timer to 2^8. The
    # full length is checked in Icarus alone below.
    build = compile_rtl(tmp_path / "hanoc_ctrl_timer8.vvp", flags=["-Phanoc_ctrl.TIMER_WIDTH=8"])
    case = Case(loads(cx=20, cref=8, fastest=1e-6), osc1_on=False, timer_width=8)
    result = simulate(case, tmp_path, build)
    check_finished(result)
    assert result["timeout"] == 1
    assert result["count"] == 0
    assert (result["ovf"], result["open"]) == (0, 0)


def test_timer_full_length(tmp_path):
    bench = compile_rtl(tmp_path / "timer_tb.vvp", CASES / "hanoc_ctrl_timer_tb.sv")
    result = subprocess.run(["vvp", "-n", str(bench)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    assert figures.get("run_cycles") == str(2**16), result.stdout
    assert figures.get("timeout") == "1"
    assert figures.get("run") == "0"
    assert figures.get("busy") == "0"


# Sequencing, from the controller's own signals

def read_vcd(path):
    """Changes of every signal in the top scope, as {name: [(time_ps, value), ...]}."""
    names, changes, time, depth = {}, {}, 0, 0
    header, _, body = path.read_text().partition("$enddefinitions")
    for line in header.splitlines():
        words = line.split()
        if words[:1] == ["$scope"]:
            depth += 1
        elif words[:1] == ["$upscope"]:
            depth -= 1
        elif words[:1] == ["$var"] and depth == 1:
            names[words[3]] = words[4]
            changes[words[4]] = []
    for line in body.splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] in "br":
            value, code = line[1:].split()
        elif line[0] == "#":
            time = int(line[1:])
            continue
        else:
            value, code = line[0], line[1:]
        if code in names:
            changes[names[code]].append((time, value))
    return changes


def edges(changes, value="1"):
    return [time for time, level in changes if level == value]


def level_at(changes, time):
    """Value just before time."""
    level = "x"
    for when, value in changes:
        if when >= time:
            break
        level = value
    return level


def test_first_period_and_run_drop_rules(tmp_path):
    build = compile_rtl(tmp_path / "hanoc_ctrl_dump.vvp", CASES / "hanoc_ctrl_dump.sv",
                        flags=["-s", "hanoc_ctrl", "-s", "hanoc_ctrl_dump"])
    # Periods at their real scale (5.4 us at 8 pF), so two OSC2 periods outlast the CLK-domain
    # synchroniser at 1 MHz and an early RUN drop would lose the trailing edges.
    case = Case(loads(cx=30, cref=8, gain=1.013, fastest=5.4e-6), m_sel=0, test=True)
    result = simulate(case, tmp_path, build)
    check_finished(result)
    wave = read_vcd(tmp_path / "hanoc_ctrl.vcd")
    clock_period_ps = 1e12 / case.clock

    run_rises, run_falls = edges(wave["RUN"]), edges(wave["RUN"], "0")[1:]
    osc1, osc2 = edges(wave["OSC1"]), edges(wave["OSC2"])
    window_opens, window_closes = edges(wave["window"]), edges(wave["window"], "0")[1:]
    enable_falls = edges(wave["enable"], "0")[1:]
    count_changes = [time for time, value in wave["up_count"] if "1" in value]
    assert len(run_rises) == len(run_falls) == len(window_opens) == len(window_closes) == 2

    report = []
    for phase, (rise, fall) in enumerate(zip(run_rises, run_falls)):
        following = run_rises[phase + 1] if phase + 1 < len(run_rises) else math.inf
        first1 = min(t for t in osc1 if t > rise)
        first2 = min(t for t in osc2 if t > rise)
        opened = min(t for t in window_opens if t > rise)
        closed = min(t for t in window_closes if t > opened)
        enable_fall = min((t for t in enable_falls if t > closed), default=math.inf)
        counted = [t for t in count_changes if rise < t < following]

        # The window opens on an OSC1 edge after both oscillators have finished their first
        # period, and spans exactly M OSC1 periods.
        assert opened in osc1
        assert opened > first1 and opened > first2
        assert sum(opened < t <= closed for t in osc1) == case.m

        # RUN falls only after OSC2's enable fell and the last count was taken, and the counter
        # does not move once RUN is low.
        assert fall > enable_fall > closed
        assert counted and max(counted) < fall
        edges_in_window = sum(opened < t <= closed for t in osc2)
        assert abs(len(counted) - edges_in_window) <= 1

        report.append(
            f"phase {phase}: RUN up {rise / 1e3:.1f} ns, first OSC1 {first1 / 1e3:.1f} ns, "
            f"first OSC2 {first2 / 1e3:.1f} ns, window {opened / 1e3:.1f} to {closed / 1e3:.1f} ns, "
            f"enable low {enable_fall / 1e3:.1f} ns, last count {max(counted) / 1e3:.1f} ns, "
            f"RUN down {fall / 1e3:.1f} ns, {len(counted)} counts, "
            f"{edges_in_window} OSC2 edges in window"
        )

    # SWAP and the counter clear move only with RUN low for two CLK cycles or more
    reset_done = edges(wave["RUN"], "0")[0]
    moves = [t for t, _ in wave["SWAP"]] + edges(wave["counters_clear"])
    for time in (t for t in moves if t > reset_done):
        assert level_at(wave["RUN"], time) == "0"
        earlier_falls = [t for t in run_falls if t < time]
        if earlier_falls:
            assert time - max(earlier_falls) >= 2 * clock_period_ps - 1e3
    print("\n".join(report))
