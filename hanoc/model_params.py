"""Parameters of the real-number model at one corner, from transistor runs of the bias and core."""

import json
import math
import re
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice, topbench
from .measure import MeasurementError

CODES = 32
MID_CODE = 16
# Loads of the fit. 20 pF is left out because the agree bench compares the model with the
# transistors there, and 8 pF because the oscillators lock when Cx lies near CREF.
LOADS_PF = (1.0, 3.0, 6.0, 12.0, 24.0, 30.0)
TRIM_ENDS = (0, CODES - 1)
TRIM_LOAD_PF = 12.0
# CTRIM that the convert bench chose at each corner (design notes, TRIM's reach)
CTRIM_AT_CORNER = {"tt": 15, "slow": 5, "fast": 25}
RUN_START_S = 3e-6

# Each period beats slowly with the other oscillator's. At 24 pF OSC1 read 0.13 % shorter over 4
# periods than over 10, so loads above CREF are timed over 6. Below CREF only the sensor's
# oscillator is timed, over 8 us at least.
CYCLES = 6
SMALL_SPAN_S = 8e-6

# Upper bounds of the period, intercept and slope, for the run lengths. At 30 pF tt reads 14.96 us
# and slow 16.86 us. A corner not listed takes twice the slow bounds.
PERIOD_GUESS_S = {"tt": (0.3e-6, 0.56e-6), "fast": (0.3e-6, 0.56e-6), "slow": (0.35e-6, 0.65e-6)}
CREF_GUESS_PF = 8.5
WORKERS = 3

# Residual gain mismatch carried by the model: the larger of the 0.5 % bound and the worst residual
# that the twenty seeds' typical codes leave at the corner. At tt that is the residual_mismatch row's
# worst, R1/R2 from period slopes, 0.625 % (run F); at slow and fast 2.79 %, read from the square root of
# the four periods at 8 pF (design notes, Typical codes at slow and fast).
RESIDUAL_FLOOR = 0.005
RESIDUAL_AT_CORNER = {"tt": 0.00625, "slow": 0.0279, "fast": 0.0279}

TABLE_DIR = Path(__file__).resolve().parent
TRIM_TABLE = TABLE_DIR / "trim_gain_tt.json"
CREF_TABLE = TABLE_DIR / "cref_tt.json"

FIT_KEYS = ("t0_us", "k_us_per_pf", "q_us_per_pf2")
KEYS = (
    ("corner",)
    + tuple(f"osc1_{key}" for key in FIT_KEYS)
    + tuple(f"osc2_{key}" for key in FIT_KEYS)
    + tuple(f"trim_gain_{code}" for code in range(CODES))
    + tuple(f"cref_pf_{code}" for code in range(CODES))
    + ("residual_gain", "first_extra", "osc1_jitter_ps", "osc2_jitter_ps")
)
_NAME = re.compile(r"^[a-z]+$")


class ParameterError(ValueError):
    """A parameter file or set that the model cannot take."""


def residual_gain(corner):
    if corner not in RESIDUAL_AT_CORNER:
        raise ParameterError(f"no residual gain is recorded for corner {corner!r}")
    return max(RESIDUAL_FLOOR, RESIDUAL_AT_CORNER[corner])


# fits

def fit_quadratic(capacitance_pf, period_us):
    """Least-squares t0 + k C + q C^2; returns (t0, k, q)."""
    try:
        x = np.asarray(capacitance_pf, dtype=float)
        y = np.asarray(period_us, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"loads and periods must be numbers: {error}") from error
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError("loads and periods must be flat lists of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("loads or periods hold a non-finite number")
    if np.unique(np.round(x, 3)).size < 4:
        raise MeasurementError("a quadratic fit needs at least four distinct loads")
    if np.any(y <= 0):
        raise MeasurementError("periods must be positive")
    matrix = np.column_stack((np.ones_like(x), x, x * x))
    (t0, k, q), *_ = np.linalg.lstsq(matrix, y, rcond=None)
    if not k > 0:
        raise MeasurementError("the fitted period does not grow with the load")
    return float(t0), float(k), float(q)


def period_at(fit, capacitance_pf):
    t0, k, q = fit
    return t0 + k * capacitance_pf + q * capacitance_pf**2


def load_for(fit, period_us):
    """The load at which the fitted period equals period_us: the root nearest the linear one."""
    t0, k, q = fit
    if not (math.isfinite(period_us) and period_us > 0):
        raise MeasurementError(f"period {period_us!r} is not a positive number")
    linear = (period_us - t0) / k
    if abs(q) < 1e-15:
        return linear
    discriminant = k * k - 4.0 * q * (t0 - period_us)
    if discriminant < 0:
        raise MeasurementError(f"no load gives a period of {period_us:g} us on this fit")
    roots = [(-k + sign * math.sqrt(discriminant)) / (2.0 * q) for sign in (1.0, -1.0)]
    return min(roots, key=lambda root: abs(root - linear))


def _table(path, key):
    try:
        record = json.loads(Path(path).read_text())
        values = [float(value) for value in record[key]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ParameterError(f"cannot read {key} from {path}: {error}") from error
    if len(values) != CODES or any(not (math.isfinite(v) and v > 0) for v in values):
        raise ParameterError(f"{path}: {key} must hold {CODES} positive numbers")
    return values


def cref_table(cref_pf, code, shape):
    """CREF at every code: the shape measured at tt, scaled to the value measured at one code."""
    return [cref_pf * value / shape[code] for value in shape]


def trim_gain_table(gain_low, gain_high, shape):
    """TRIM gain at every code from the gains measured at codes 0 and 31.

    Each side of code 16 keeps the shape measured at tt and is stretched to meet its own end.
    """
    if abs(shape[MID_CODE] - 1.0) > 1e-9:
        raise ParameterError("the trim table's shape must be 1 at code 16")
    low_span = shape[0] - 1.0
    high_span = shape[-1] - 1.0
    if low_span == 0 or high_span == 0:
        raise ParameterError("the trim table's shape is flat at one end")
    table = []
    for code, value in enumerate(shape):
        if code < MID_CODE:
            table.append(1.0 + (value - 1.0) * (gain_low - 1.0) / low_span)
        elif code > MID_CODE:
            table.append(1.0 + (value - 1.0) * (gain_high - 1.0) / high_span)
        else:
            table.append(1.0)
    return table


# parameter files

def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{key} must be a finite number, got {value!r}")
    return float(value)


def check(params):
    """The full set, every key once and nothing else."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    unknown = sorted(set(params) - set(KEYS))
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
    corner = params["corner"]
    if not isinstance(corner, str) or not _NAME.match(corner):
        raise ParameterError(f"corner must be a lower-case name, got {corner!r}")
    checked = {"corner": corner}
    for key in KEYS[1:]:
        checked[key] = _number(key, params[key])
    if abs(checked[f"trim_gain_{MID_CODE}"] - 1.0) > 1e-9:
        raise ParameterError("trim_gain_16 must be 1")
    for key in KEYS[1:]:
        if (key.startswith(("trim_gain_", "cref_pf_")) or key.endswith("jitter_ps")) and checked[key] < 0:
            raise ParameterError(f"{key} must not be negative")
    return checked


def write(path, params):
    params = check(params)
    lines = [f"# HANOC model parameters at {params['corner']}"]
    for key in KEYS:
        value = params[key]
        lines.append(f"{key} {value}" if key == "corner" else f"{key} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2:
            raise ParameterError(f"{path}:{number}: expected 'name value', got {line!r}")
        key, value = words
        if key in params:
            raise ParameterError(f"{path}:{number}: {key} appears twice")
        if key == "corner":
            params[key] = value
            continue
        try:
            params[key] = float(value)
        except ValueError as error:
            raise ParameterError(f"{path}:{number}: {value!r} is not a number") from error
    return check(params)


# transistor runs

def period_guess_s(load_pf, corner):
    if corner in PERIOD_GUESS_S:
        intercept, slope = PERIOD_GUESS_S[corner]
    else:
        intercept, slope = (2 * value for value in PERIOD_GUESS_S["slow"])
    return intercept + slope * load_pf


def periods_deck(header, netlist, title, load_pf, *, trim, ctrim, sides, corner):
    """Bias and core with RUN rising at 3 us; each side is 0 (direct) or 1 (swapped).

    Each timed oscillator is timed over whole periods from its second rising edge, and its first
    rising edge is printed from RUN's own crossing. At a load above CREF both are timed, the faster
    over as many periods as the run holds. At a load below CREF only the sensor's oscillator is
    timed, over SMALL_SPAN_S at least, because the many short periods of a small load are what
    the run costs.
    """
    if load_pf >= CREF_GUESS_PF:
        slow = period_guess_s(load_pf, corner)
        fast = period_guess_s(CREF_GUESS_PF, corner)
        stop_s = RUN_START_S + (CYCLES + 2) * slow
        # The guesses are upper bounds, so the run holds more edges than this asks for.
        cycles = {"sensor": CYCLES, "cref": max(CYCLES, int(0.8 * (stop_s - RUN_START_S) / fast) - 3)}
    else:
        guess = period_guess_s(load_pf, corner)
        cycles = {"sensor": max(CYCLES, math.ceil(SMALL_SPAN_S / guess))}
        stop_s = RUN_START_S + (cycles["sensor"] + 2) * guess
    blocks = []
    for side in sides:
        name = ("direct", "swapped")[side]
        # the sensor is on OSC1 in the direct connection
        roles = {1: "sensor", 2: "cref"} if side == 0 else {1: "cref", 2: "sensor"}
        timed = [(osc, cycles[role]) for osc, role in roles.items() if role in cycles]
        # A failed meas would keep an old value, so each one starts from zero in the new plot.
        lines = [f"alterparam swap = {side}", "reset", f"tran 50n {stop_s:.6g} 0 50n", "let run_at = 0"]
        lines += [f"let {kind}{osc} = 0" for osc, _ in timed for kind in "fab"]
        lines.append("meas tran run_at when v(run)=$&half rise=1")
        checks = []
        for osc, count in timed:
            lines += [
                f"meas tran f{osc} when v(osc{osc})=$&half rise=1",
                f"meas tran a{osc} when v(osc{osc})=$&half rise=2",
                f"meas tran b{osc} when v(osc{osc})=$&half rise={2 + count}",
            ]
            checks.append(f"(b{osc} gt a{osc}) and (a{osc} gt f{osc}) and (f{osc} gt run_at)")
        lines.append(f"if {' and '.join(checks)}")
        for osc, count in timed:
            lines += [
                f"  let p{osc} = (b{osc} - a{osc})/{count}",
                f"  let e{osc} = f{osc} - run_at",
                f'  echo "t{osc}_{name} = $&p{osc}"',
                f'  echo "first{osc}_{name} = $&e{osc}"',
            ]
        lines += ["else", '  echo "error: an oscillator stopped before its last timed edge"', "end"]
        blocks.append("\n".join(lines))
    control = "\n".join(blocks)
    return f"""* {title}
.include {header}
.include {netlist}
.csparam vddc={{vdd}}
.param swap=0

{topbench.SUPPLY}

Xbias vdd 0 en vbp vbn hanoc_bias
Xcore vdd 0 vbp vbn cx run swapn {topbench.bits("trim", 5)} {topbench.bits("ctrim", 5)} osc1 osc2 hanoc_core
Cwire_osc1 osc1 0 20f
Cwire_osc2 osc2 0 20f

{topbench.sensor(load_pf)}

Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vswap swap_src 0 {{swap*vdd}}
Rswap swap_src swapn 1k
Vrun run_src 0 pwl(0 0 {RUN_START_S:.4g} 0 {RUN_START_S + 5e-9:.6g} {{vdd}})
Rrun run_src run 1k
{topbench.code_sources("trim", trim)}
{topbench.code_sources("ctrim", ctrim)}

.control
save v(osc1) v(osc2) v(run)
let half = vddc/2
{control}
.endc
.end
"""


@dataclass
class Run:
    load_pf: float
    trim: int
    figures: dict = field(default_factory=dict)

    def get(self, name):
        return spice.require(self.figures, name)[0]


# noise

NOISE_BAND_HZ = (1e3, 1e10)
NOISE_STATES = ("vh", "vl", "charge", "discharge")


def oscillator_prefix(netlist, oscillator):
    """How ngspice names the oscillator's inner nodes: flat in the extracted core, nested in the
    schematic. A source on a name that is not there would make a node of its own and hold nothing,
    so the names are looked up in the netlist first."""
    try:
        text = Path(netlist).read_text().lower()
    except OSError as error:
        raise ParameterError(f"cannot read {netlist}: {error}") from error
    flat = f"xosc{oscillator}_"
    if all(re.search(rf"\s{flat}{name}\s", text) for name in ("q", "qb", "a", "b", "vh", "vl")):
        return f"xcore.{flat}"
    if re.search(r"^\.subckt\s+hanoc_osc\s", text, re.MULTILINE) and re.search(rf"^xosc{oscillator}\s", text, re.MULTILINE):
        return f"xcore.xosc{oscillator}."
    raise ParameterError(f"{netlist} names neither OSC{oscillator}'s flat nor its nested inner nodes")


def noise_deck(header, netlist, title, oscillator, state, prefix):
    """Small-signal noise of one oscillator at one of the points that decide its period.

    NODE is held by a source and the switch phases Q and QB are forced, so that the comparator
    rests at a threshold with its own positive feedback open. State vh and vl balance the
    comparator's first stage at that threshold; charge and discharge hold NODE at mid-swing and
    read the current into it.
    """
    if state not in NOISE_STATES:
        raise ValueError(f"unknown noise state {state!r}")
    other = 3 - oscillator
    node = f"xcore.n{oscillator}"
    osc = oscillator_prefix(netlist, oscillator)
    osc_other = oscillator_prefix(netlist, other)
    fstart, fstop = NOISE_BAND_HZ
    charging = state in ("vh", "charge")
    q, qb = ("0", "{vdd}") if charging else ("{vdd}", "0")
    if state in ("vh", "vl"):
        analysis = f"""let lo = v({osc}{state}) - 0.02
let hi = v({osc}{state}) + 0.02
dc vnode $&lo $&hi 0.0005
let diff = v({osc}a) - v({osc}b)
meas dc balance when diff=0
let slope = deriv(diff)
meas dc gain find slope when diff=0
echo "balance = $&balance"
echo "gain = $&gain"
alter vnode dc = $&balance
noise v({osc}a, {osc}b) vnode dec 20 {fstart:g} {fstop:g} 1
write {prefix}.raw
setplot previous
wrdata {prefix}.txt onoise_spectrum"""
    else:
        analysis = f"""let middle = (v({osc}vh) + v({osc}vl))/2
alter vnode dc = $&middle
op
let current = i(vnode)
echo "current = $&current"
noise v(isense) vnode dec 20 {fstart:g} {fstop:g}
setplot previous
wrdata {prefix}.txt onoise_spectrum"""
    # Sparse 1.3 in place of KLU, which breaks .noise in this ngspice
    return f"""* {title}
.include {header}
.include {netlist}
.options sparse

Vsupply vdd 0 {{vdd}}
Xbias vdd 0 vdd vbp vbn hanoc_bias
Xcore vdd 0 vbp vbn cx vdd 0 {topbench.bits("trim", 5)} {topbench.bits("ctrim", 5)} osc1 osc2 hanoc_core
Rcx cx 0 1g
{topbench.code_sources("trim", MID_CODE)}
{topbench.code_sources("ctrim", MID_CODE)}

* NODE and the switch phases held
Vnode {node} 0 dc 0.3 ac 1
Vq {osc}q 0 {q}
Vqb {osc}qb 0 {qb}
Hsense isense 0 vnode 1
Vother xcore.n{other} 0 0.1
Voq {osc_other}q 0 0
Voqb {osc_other}qb 0 {{vdd}}

.control
set sqrnoise
set filetype=ascii
op
let vh = v({osc}vh)
let vl = v({osc}vl)
echo "vh = $&vh"
echo "vl = $&vl"
{analysis}
.endc
.end
"""


def read_raw_values(path):
    """Single-point vectors of an ngspice ASCII raw file, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        words = " ".join(lines[values_at:]).split()
        numbers = [float(word) for word in words[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path} is not a one-point ASCII raw file: {error}") from error
    if len(numbers) != count:
        raise MeasurementError(f"{path} holds {len(numbers)} values for {count} vectors")
    return dict(zip(names, numbers))


def read_spectrum(path):
    """Frequency and density columns that wrdata wrote."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise MeasurementError(f"{path} is not a noise spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError(f"{path} holds a garbled spectrum")
    return frequency, density


def integrate_band(frequency, density, low_hz):
    """Integral of a density over frequencies from low_hz up, trapezoids on the given points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= low_hz < frequency[-1]:
        raise MeasurementError(f"{low_hz:g} Hz lies outside the spectrum")
    grid = np.concatenate(([low_hz], frequency[frequency > low_hz]))
    values = np.interp(grid, frequency, density)
    return float(np.trapezoid(values, grid))


def window_charge_variance(frequency, density, duration_s):
    """Variance of a noise current's charge over duration_s: the density times |sin(pi f t)/(pi f)|^2.

    Above the window's first null the squared sine is taken at its mean of one half, because the
    log-spaced points of the analysis cannot follow it.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not duration_s > 0:
        raise MeasurementError("the window must be positive")
    phase = np.pi * frequency * duration_s
    window = np.where(
        frequency < 1.0 / duration_s,
        (np.sin(phase) / (np.pi * frequency)) ** 2,
        0.5 / (np.pi * frequency) ** 2,
    )
    # below the first point the density is taken as flat and the window as duration squared
    below = density[0] * duration_s**2 * frequency[0]
    return below + float(np.trapezoid(density * window, frequency))


RESISTOR_TOTAL = re.compile(r"^onoise_total_r\..+\.(rbody|rhead)$")


def resistor_share(values):
    """Share of the integrated output noise that comes from resistors, and the total."""
    total = values.get("onoise_total")
    if total is None or not total > 0:
        raise MeasurementError("the noise run holds no onoise_total")
    resistors = sum(value for name, value in values.items() if RESISTOR_TOTAL.match(name))
    return resistors / total, total


@dataclass(frozen=True)
class Jitter:
    threshold_high_ps: float
    threshold_low_ps: float
    charge_ps: float
    discharge_ps: float
    resistor_share_high: float
    resistor_share_low: float

    @property
    def total_ps(self):
        return math.sqrt(self.threshold_high_ps**2 + self.threshold_low_ps**2 + self.charge_ps**2 + self.discharge_ps**2)


def period_jitter(noise, period_s):
    """Rms period jitter of one oscillator at the period given, an estimate from its four .noise runs.

    The comparator's output noise from 1/T up, over its gain at balance, is a threshold error at
    each crossing, and it moves every later edge by that error over the swing times the period. The
    ramp currents' noise, taken over each half period, moves the crossings by the charge error over
    the current, and the four parts are taken as independent from one period to the next.
    """
    swing = noise["vh"]["vh"] - noise["vh"]["vl"]
    if not swing > 0:
        raise MeasurementError("the thresholds are not in order")
    low_hz = 1.0 / period_s
    thresholds = []
    shares = []
    for state in ("vh", "vl"):
        frequency, density = noise[state]["spectrum"]
        gain = abs(noise[state]["gain"])
        if not gain > 0:
            raise MeasurementError(f"the comparator has no gain at {state}")
        volts = math.sqrt(integrate_band(frequency, density, low_hz)) / gain
        thresholds.append(1e12 * volts / swing * period_s)
        shares.append(noise[state]["resistor_share"])
    charging = abs(noise["charge"]["current"])
    discharging = abs(noise["discharge"]["current"])
    if not (charging > 0 and discharging > 0):
        raise MeasurementError("a ramp current is zero")
    charge_time = period_s * discharging / (charging + discharging)
    discharge_time = period_s - charge_time
    ramps = []
    for state, current, duration in (("charge", charging, charge_time), ("discharge", discharging, discharge_time)):
        frequency, density = noise[state]["spectrum"]
        ramps.append(1e12 * math.sqrt(window_charge_variance(frequency, density, duration)) / current)
    return Jitter(thresholds[0], thresholds[1], ramps[0], ramps[1], shares[0], shares[1])


# one corner

@dataclass
class Measured:
    params: dict
    figures: dict
    extra: dict = field(default_factory=dict)


def _load_run(header, netlist, folder, load_pf, trim, ctrim, sides, name, corner):
    deck = periods_deck(header, netlist, name, load_pf, trim=trim, ctrim=ctrim, sides=sides, corner=corner)
    return Run(load_pf, trim, spice.run(deck, folder, name))


def _noise_run(header, netlist, folder, oscillator, state):
    name = f"noise_osc{oscillator}_{state}"
    figures = spice.run(noise_deck(header, netlist, name, oscillator, state, name), folder, name)
    result = {"vh": spice.require(figures, "vh")[0], "vl": spice.require(figures, "vl")[0]}
    result["spectrum"] = read_spectrum(Path(folder) / f"{name}.txt")
    if state in ("vh", "vl"):
        result["gain"] = spice.require(figures, "gain")[0]
        result["resistor_share"], result["total"] = resistor_share(read_raw_values(Path(folder) / f"{name}.raw"))
    else:
        result["current"] = spice.require(figures, "current")[0]
    return result


def measure(header, netlist, folder, corner, *, ctrim=None, workers=WORKERS, extra=None):
    """The model's parameters at one corner, and the figures behind them.

    Every load runs direct then swapped at TRIM 16, so that each oscillator is timed with the
    sensor and with CREF. Two direct runs at TRIM 0 and 31 give the ends of the TRIM table. Extra
    runs, named (load_pf, trim, sides), share the workers and come back as figures in extra.
    """
    if ctrim is None:
        if corner not in CTRIM_AT_CORNER:
            raise ParameterError(f"no CTRIM code is recorded for corner {corner!r}")
        ctrim = CTRIM_AT_CORNER[corner]
    folder = Path(folder)
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for name, (load, trim, sides) in (extra or {}).items():
            jobs[("extra", name)] = pool.submit(
                _load_run, header, netlist, folder, load, trim, ctrim, sides, name, corner
            )
        for load in sorted(LOADS_PF, reverse=True):
            jobs[("load", load)] = pool.submit(
                _load_run, header, netlist, folder, load, MID_CODE, ctrim, (0, 1), f"load_{load:g}p", corner
            )
        for code in TRIM_ENDS:
            jobs[("trim", code)] = pool.submit(
                _load_run, header, netlist, folder, TRIM_LOAD_PF, code, ctrim, (0,), f"trim_{code}", corner
            )
        for oscillator in (1, 2):
            for state in NOISE_STATES:
                jobs[("noise", oscillator, state)] = pool.submit(_noise_run, header, netlist, folder, oscillator, state)
        results = {key: job.result() for key, job in jobs.items()}

    loads = [results[("load", load)] for load in LOADS_PF]
    osc1 = [1e6 * run.get("t1_direct") for run in loads]
    osc2 = [1e6 * run.get("t2_swapped") for run in loads]
    fit1 = fit_quadratic(LOADS_PF, osc1)
    fit2 = fit_quadratic(LOADS_PF, osc2)

    # CREF from both oscillators, each on CREF in one half of every run above CREF
    large = [run for run in loads if run.load_pf >= CREF_GUESS_PF]
    if not large:
        raise ParameterError("no load above CREF times the oscillators on CREF")
    osc2_on_cref = float(np.mean([1e6 * run.get("t2_direct") for run in large]))
    osc1_on_cref = float(np.mean([1e6 * run.get("t1_swapped") for run in large]))
    cref_by_osc1 = load_for(fit1, osc1_on_cref)
    cref_by_osc2 = load_for(fit2, osc2_on_cref)
    cref_pf = 0.5 * (cref_by_osc1 + cref_by_osc2)
    # The other codes follow the shape measured at tt, scaled to this corner's value.
    crefs = cref_table(cref_pf, ctrim, _table(CREF_TABLE, "relative_cref"))

    # TRIM ends against code 16 with the same load on OSC1
    reference = results[("load", TRIM_LOAD_PF)].get("t2_direct")
    gain_low = reference / results[("trim", TRIM_ENDS[0])].get("t2_direct")
    gain_high = reference / results[("trim", TRIM_ENDS[1])].get("t2_direct")
    gains = trim_gain_table(gain_low, gain_high, _table(TRIM_TABLE, "relative_gain"))

    # first rising edge after RUN, against the model's (1 + first_extra) periods
    firsts = []
    for run in loads:
        firsts.append(run.get("first1_direct") / run.get("t1_direct"))
        firsts.append(run.get("first2_swapped") / run.get("t2_swapped"))
    first_extra = float(np.mean(firsts)) - 1.0

    # jitter at the largest load, where it is largest
    largest = max(LOADS_PF)
    jitters = {}
    for oscillator, fit in ((1, fit1), (2, fit2)):
        noise = {state: results[("noise", oscillator, state)] for state in NOISE_STATES}
        jitters[oscillator] = period_jitter(noise, 1e-6 * period_at(fit, largest))

    params = {"corner": corner}
    for prefix, fit in (("osc1", fit1), ("osc2", fit2)):
        for key, value in zip(FIT_KEYS, fit):
            params[f"{prefix}_{key}"] = value
    for code in range(CODES):
        params[f"trim_gain_{code}"] = gains[code]
        params[f"cref_pf_{code}"] = crefs[code]
    params["residual_gain"] = residual_gain(corner)
    params["first_extra"] = first_extra
    params["osc1_jitter_ps"] = jitters[1].total_ps
    params["osc2_jitter_ps"] = jitters[2].total_ps

    figures = {"fit_ctrim_code": ctrim}
    for prefix, fit, periods in (("osc1", fit1, osc1), ("osc2", fit2, osc2)):
        residual = np.asarray(periods) - np.asarray([period_at(fit, load) for load in LOADS_PF])
        figures[f"{prefix}_fit_worst_ns"] = 1e3 * float(np.max(np.abs(residual)))
    figures["cref_by_osc1_pf"] = cref_by_osc1
    figures["cref_by_osc2_pf"] = cref_by_osc2
    figures["trim_gain_0_measured"] = gain_low
    figures["trim_gain_31_measured"] = gain_high
    figures["first_edge_spread"] = float(np.max(firsts) - np.min(firsts))
    for oscillator, jitter in jitters.items():
        prefix = f"osc{oscillator}_jitter"
        figures[f"{prefix}_vh_ps"] = jitter.threshold_high_ps
        figures[f"{prefix}_vl_ps"] = jitter.threshold_low_ps
        figures[f"{prefix}_charge_ps"] = jitter.charge_ps
        figures[f"{prefix}_discharge_ps"] = jitter.discharge_ps
        figures[f"{prefix}_resistor_share_vh"] = jitter.resistor_share_high
        figures[f"{prefix}_resistor_share_vl"] = jitter.resistor_share_low
    for load, period1, period2 in zip(LOADS_PF, osc1, osc2):
        figures[f"t1_{load:g}p_us"] = period1
        figures[f"t2_{load:g}p_us"] = period2
    runs = {name: results[("extra", name)].figures for name in (extra or {})}
    return Measured(check(params), figures, runs)
