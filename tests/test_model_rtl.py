"""The real-number model rtl/hanoc_model.sv in Icarus against its own period equations."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "hanoc_model.sv"
TYPICAL = ROOT / "tests" / "cases" / "hanoc_model_tt.params"

# Prints every rising edge of both outputs while RUN is high, and the outputs once RUN has fallen.
PROBE = r"""
`timescale 1ns / 1ps
module probe;
  logic       RUN = 1'b0;
  logic       SWAP = 1'b0;
  logic [4:0] TRIM = 5'd16;
  logic [4:0] CTRIM = 5'd15;
  real        CX_PF = 10.0;
  logic       OSC1, OSC2;
  int         swap_arg, trim_arg, ctrim_arg;
  real        run_ns;

  hanoc_model model (.*);

  real        change_ns, cx_after;

  initial begin
    if ($value$plusargs("change_ns=%f", change_ns) && $value$plusargs("cx_after=%f", cx_after)) begin
      #(change_ns);
      CX_PF = cx_after;
    end
  end

  always @(posedge OSC1) $display("osc1 %.3f", $realtime);
  always @(posedge OSC2) $display("osc2 %.3f", $realtime);

  initial begin
    if ($value$plusargs("cx=%f", CX_PF)) ;
    if ($value$plusargs("swap=%d", swap_arg)) SWAP = swap_arg[0];
    if ($value$plusargs("trim=%d", trim_arg)) TRIM = trim_arg[4:0];
    if ($value$plusargs("ctrim=%d", ctrim_arg)) CTRIM = ctrim_arg[4:0];
    if (!$value$plusargs("run_ns=%f", run_ns)) run_ns = 100000.0;
    #1000.0;
    $display("run %.3f", $realtime);
    RUN = 1'b1;
    #(run_ns);
    RUN = 1'b0;
    #1.0;
    $display("stopped %b %b", OSC1, OSC2);
    #20000.0;
    $display("after %b %b", OSC1, OSC2);
    $finish;
  end
endmodule
"""

# Unequal oscillators, so that a swapped oscillator or a lost term moves a period
QUIET = {
    "osc1_t0_us": 0.2,
    "osc1_k_us_per_pf": 0.5,
    "osc1_q_us_per_pf2": 0.002,
    "osc2_t0_us": 0.3,
    "osc2_k_us_per_pf": 0.45,
    "osc2_q_us_per_pf2": -0.001,
    "residual_gain": 0.01,
    "first_extra": 0.25,
    "osc1_jitter_ps": 0,
    "osc2_jitter_ps": 0,
}


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            key, value = line.split()
            params[key] = value
    return params


def write_params(path, params):
    path.write_text("".join(f"{key} {value}\n" for key, value in params.items()))
    return path


def quiet_params():
    params = read_params(TYPICAL)
    params.update({key: str(value) for key, value in QUIET.items()})
    return params


def t1_us(params, load):
    p = {key: float(value) for key, value in params.items() if key != "corner"}
    return p["osc1_t0_us"] + p["osc1_k_us_per_pf"] * load + p["osc1_q_us_per_pf2"] * load**2


def t2_us(params, load, trim=16):
    p = {key: float(value) for key, value in params.items() if key != "corner"}
    base = p["osc2_t0_us"] + p["osc2_k_us_per_pf"] * load + p["osc2_q_us_per_pf2"] * load**2
    return base * (1 + p["residual_gain"]) / p[f"trim_gain_{trim}"]


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    source = folder / "probe.sv"
    source.write_text(PROBE)
    output = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), str(source), str(MODEL)],
                   check=True, capture_output=True, text=True)
    return output


def run(probe, params_path, *args, seed=None):
    command = ["vvp", "-n", str(probe), f"+hanoc_params={params_path}", *args]
    if seed is not None:
        command.append(f"+hanoc_seed={seed}")
    return subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=probe.parent)


def edges(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout
    start = float(re.search(r"^run ([0-9.]+)$", result.stdout, re.M).group(1))
    rises = {"osc1": [], "osc2": []}
    for name, time in re.findall(r"^(osc[12]) ([0-9.]+)$", result.stdout, re.M):
        rises[name].append(float(time))
    return start, rises


def mean_period_us(times):
    assert len(times) >= 4
    return (times[-1] - times[1]) / (len(times) - 2) / 1000


def test_periods_direct(probe, tmp_path):
    params = quiet_params()
    path = write_params(tmp_path / "quiet.params", params)
    cref = float(params["cref_pf_15"])
    for load in (2.0, 25.0):
        _, rises = edges(run(probe, path, f"+cx={load}", "+run_ns=200000"))
        assert mean_period_us(rises["osc1"]) == pytest.approx(t1_us(params, load), rel=1e-6)
        assert mean_period_us(rises["osc2"]) == pytest.approx(t2_us(params, cref), rel=1e-6)


def test_swap_exchanges_loads(probe, tmp_path):
    params = quiet_params()
    path = write_params(tmp_path / "quiet.params", params)
    cref = float(params["cref_pf_20"])
    for load in (3.0, 28.0):
        _, rises = edges(run(probe, path, f"+cx={load}", "+swap=1", "+ctrim=20", "+run_ns=200000"))
        assert mean_period_us(rises["osc1"]) == pytest.approx(t1_us(params, cref), rel=1e-6)
        assert mean_period_us(rises["osc2"]) == pytest.approx(t2_us(params, load), rel=1e-6)


def test_trim_moves_osc2_only(probe, tmp_path):
    params = quiet_params()
    path = write_params(tmp_path / "quiet.params", params)
    periods = {}
    for trim in (4, 16, 28):
        _, rises = edges(run(probe, path, "+cx=12", f"+trim={trim}", "+run_ns=100000"))
        periods[trim] = (mean_period_us(rises["osc1"]), mean_period_us(rises["osc2"]))
    assert periods[4][0] == periods[16][0] == periods[28][0]
    # a higher code is a larger charging current, so a shorter period
    assert periods[4][1] > periods[16][1] > periods[28][1]
    cref = float(params["cref_pf_15"])
    assert periods[28][1] == pytest.approx(t2_us(params, cref, trim=28), rel=1e-6)
    assert periods[4][1] == pytest.approx(t2_us(params, cref, trim=4), rel=1e-6)


def test_first_period_and_stop(probe, tmp_path):
    params = quiet_params()
    path = write_params(tmp_path / "quiet.params", params)
    result = run(probe, path, "+cx=8", "+run_ns=50000")
    start, rises = edges(result)
    first = (rises["osc1"][0] - start) / 1000
    assert first == pytest.approx(1.25 * t1_us(params, 8), rel=1e-6)
    assert rises["osc1"][1] - rises["osc1"][0] == pytest.approx(1000 * t1_us(params, 8), rel=1e-6)
    assert max(rises["osc1"] + rises["osc2"]) < start + 50000
    assert "stopped 0 0" in result.stdout
    assert "after 0 0" in result.stdout


def test_load_change_takes_effect_at_next_period(probe, tmp_path):
    params = quiet_params()
    path = write_params(tmp_path / "quiet.params", params)
    change = 1000 + 30000
    _, rises = edges(run(probe, path, "+cx=10", f"+change_ns={change}", "+cx_after=20", "+run_ns=80000"))
    times = rises["osc1"]
    last = max(index for index, time in enumerate(times) if time < change)
    assert (times[last + 1] - times[last]) / 1000 == pytest.approx(t1_us(params, 10), rel=1e-6)
    assert (times[last + 2] - times[last + 1]) / 1000 == pytest.approx(t1_us(params, 20), rel=1e-6)


def test_jitter_and_seed(probe, tmp_path):
    path = TYPICAL
    _, first = edges(run(probe, path, "+cx=1", "+run_ns=400000", seed=3))
    _, again = edges(run(probe, path, "+cx=1", "+run_ns=400000", seed=3))
    _, other = edges(run(probe, path, "+cx=1", "+run_ns=400000", seed=4))
    assert first == again
    assert first != other
    periods = [later - earlier for earlier, later in zip(first["osc1"][1:], first["osc1"][2:])]
    mean = sum(periods) / len(periods)
    rms_ps = 1000 * math.sqrt(sum((p - mean) ** 2 for p in periods) / (len(periods) - 1))
    assert len(periods) > 500
    assert 160 < rms_ps < 240


BAD_CASES = {
    "missing_key": (lambda p: p.pop("osc2_k_us_per_pf"), "no key osc2_k_us_per_pf"),
    "unknown_key": (lambda p: p.update({"osc3_t0_us": "0.1"}), "unknown key osc3_t0_us"),
    "garbled_value": (lambda p: p.update({"osc1_t0_us": "0.1x7"}), "not a number"),
    "word_value": (lambda p: p.update({"residual_gain": "small"}), "not a number"),
    "trim_gain_16_not_one": (lambda p: p.update({"trim_gain_16": "1.01"}), "trim_gain_16"),
}


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_parameters_are_fatal(probe, tmp_path, case):
    params = quiet_params()
    change, message = BAD_CASES[case]
    change(params)
    result = run(probe, write_params(tmp_path / "bad.params", params))
    assert result.returncode != 0
    assert "FATAL" in result.stdout and message in result.stdout


def test_repeated_key_is_fatal(probe, tmp_path):
    path = write_params(tmp_path / "repeat.params", quiet_params())
    path.write_text(path.read_text() + "first_extra 0.2\n")
    result = run(probe, path)
    assert result.returncode != 0
    assert "repeats the key first_extra" in result.stdout


def test_unparsed_line_is_fatal(probe, tmp_path):
    path = write_params(tmp_path / "line.params", quiet_params())
    path.write_text(path.read_text() + "osc1_jitter 1 2\n")
    result = run(probe, path)
    assert result.returncode != 0
    assert "not one 'name value' pair" in result.stdout


def test_missing_file_or_plusarg_is_fatal(probe, tmp_path):
    result = run(probe, tmp_path / "absent.params")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout
    result = subprocess.run(["vvp", "-n", str(probe)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no +hanoc_params" in result.stdout


def test_period_of_zero_or_less_is_fatal(probe, tmp_path):
    params = quiet_params()
    params["osc2_t0_us"] = "-0.4"
    path = write_params(tmp_path / "negative.params", params)
    result = run(probe, path, "+cx=0.5", "+swap=1")
    assert result.returncode != 0
    assert "OSC2 period of" in result.stdout


def test_negative_sensor_is_fatal(probe, tmp_path):
    path = write_params(tmp_path / "quiet.params", quiet_params())
    result = run(probe, path, "+cx=-0.5")
    assert result.returncode != 0
    assert "CX_PF is negative" in result.stdout
    assert not re.search(r"^osc[12] ", result.stdout, re.M)
