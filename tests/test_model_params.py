import math
from pathlib import Path

import numpy as np
import pytest

from hanoc import model_params
from hanoc.measure import MeasurementError
from hanoc.model_params import ParameterError

CASES = Path(__file__).parent / "cases"


def test_quadratic_fit_known_answer():
    loads = np.array(model_params.LOADS_PF)
    periods = 0.2 + 0.49 * loads - 0.0004 * loads**2
    t0, k, q = model_params.fit_quadratic(loads, periods)
    assert (t0, k, q) == pytest.approx((0.2, 0.49, -0.0004), abs=1e-12)


def test_quadratic_fit_is_least_squares():
    # a line at 1 to 5 pF with 0.01 x (1, -1, 0, 1, -1) added: that pattern has no part along the
    # centred square, and its parts along 1 and C move t0 by +0.006 and k by -0.002
    loads = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    noise = np.array([1.0, -1.0, 0.0, 1.0, -1.0]) * 0.01
    t0, k, q = model_params.fit_quadratic(loads, 1.0 + 0.5 * loads + noise)
    assert (t0, k, q) == pytest.approx((1.006, 0.498, 0.0), abs=1e-12)


def test_fit_refuses_short_or_garbled_data():
    with pytest.raises(MeasurementError, match="four"):
        model_params.fit_quadratic([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError, match="non-finite"):
        model_params.fit_quadratic([1.0, 2.0, 3.0, 4.0], [1.0, math.nan, 3.0, 4.0])
    with pytest.raises(MeasurementError, match="grow"):
        model_params.fit_quadratic([1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0])


@pytest.mark.parametrize("q", [0.0, -0.0004, 0.0004])
def test_load_for_inverts_the_fit(q):
    fit = (0.2, 0.49, q)
    for load in (1.0, 8.0, 30.0):
        assert model_params.load_for(fit, model_params.period_at(fit, load)) == pytest.approx(load, abs=1e-9)


def test_trim_table_meets_both_ends():
    shape = [1.0 + 0.004 * (code - 16) for code in range(32)]
    table = model_params.trim_gain_table(0.9, 1.06, shape)
    assert table[0] == pytest.approx(0.9)
    assert table[31] == pytest.approx(1.06)
    assert table[16] == 1.0
    # code 8 is half way down the shape, so half way to code 0's gain
    assert table[8] == pytest.approx(0.95)
    assert table[24] == pytest.approx(1.0 + 0.06 * 8 / 15)


def test_cref_table_is_scaled_to_the_measured_code():
    shape = [0.8 + 0.0125 * code for code in range(32)]
    table = model_params.cref_table(8.0, 15, shape)
    assert table[15] == pytest.approx(8.0)
    assert table[0] / table[31] == pytest.approx(shape[0] / shape[31])


def test_residual_gain_takes_the_larger(monkeypatch):
    monkeypatch.setitem(model_params.RESIDUAL_AT_CORNER, "tt", 0.0032)
    assert model_params.residual_gain("tt") == 0.005
    monkeypatch.setitem(model_params.RESIDUAL_AT_CORNER, "tt", 0.0061)
    assert model_params.residual_gain("tt") == pytest.approx(0.0061)
    assert model_params.residual_gain("slow") == pytest.approx(0.0279)
    with pytest.raises(ParameterError):
        model_params.residual_gain("cross_a")


def test_file_written_and_read_back(tmp_path):
    params = model_params.read(CASES / "model_tt.params")
    path = tmp_path / "params.txt"
    model_params.write(path, params)
    again = model_params.read(path)
    assert again["corner"] == "tt"
    for key in model_params.KEYS[1:]:
        assert again[key] == pytest.approx(params[key], rel=1e-8)
    assert again["osc1_q_us_per_pf2"] == pytest.approx(-0.0003)


def _lines():
    return (CASES / "model_tt.params").read_text().splitlines()


def test_missing_key_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(line for line in _lines() if not line.startswith("cref_pf_7 ")) + "\n")
    with pytest.raises(ParameterError, match="cref_pf_7"):
        model_params.read(path)


def test_repeated_unknown_or_garbled_key_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(_lines() + ["osc1_t0_us 0.3"]) + "\n")
    with pytest.raises(ParameterError, match="twice"):
        model_params.read(path)
    path.write_text("\n".join(_lines() + ["osc3_t0_us 0.3"]) + "\n")
    with pytest.raises(ParameterError, match="unknown"):
        model_params.read(path)
    path.write_text("\n".join(line.replace("0.49", "0.4g9") for line in _lines()) + "\n")
    with pytest.raises(ParameterError, match="not a number"):
        model_params.read(path)
    path.write_text("\n".join(_lines() + ["first_extra"]) + "\n")
    with pytest.raises(ParameterError, match="name value"):
        model_params.read(path)
    with pytest.raises(ParameterError, match="cannot read"):
        model_params.read(tmp_path / "absent.txt")


def test_resistor_share_from_a_raw_file():
    values = model_params.read_raw_values(CASES / "model_noise_raw.txt")
    share, total = model_params.resistor_share(values)
    # rbody and rhead totals, 1.0 and 0.2 of 4.0, with their thermal parts not counted twice
    assert total == pytest.approx(4e-6)
    assert share == pytest.approx(0.3)


def test_short_raw_file_fails():
    with pytest.raises(MeasurementError):
        model_params.read_raw_values(CASES / "model_noise_raw_short.txt")


def test_white_current_over_a_window():
    # white noise S over a window t gives a charge variance of S t / 2
    frequency = np.logspace(0, 12, 1201)
    density = np.full_like(frequency, 4e-24)
    duration = 2e-6
    variance = model_params.window_charge_variance(frequency, density, duration)
    assert variance == pytest.approx(4e-24 * duration / 2, rel=0.05)


def test_band_integral_known_answer():
    frequency = np.logspace(3, 9, 601)
    density = np.full_like(frequency, 1e-12)
    assert model_params.integrate_band(frequency, density, 1e6) == pytest.approx(1e-12 * (1e9 - 1e6), rel=1e-9)
    with pytest.raises(MeasurementError):
        model_params.integrate_band(frequency, density, 10.0)


def _noise(gain_high=-4.0, gain_low=-4.0):
    frequency = np.logspace(3, 10, 141)
    white = np.full_like(frequency, 1e-16)
    quiet = np.zeros_like(frequency)
    common = {"vh": 0.5, "vl": 0.1}
    return {
        "vh": dict(common, spectrum=(frequency, white), gain=gain_high, resistor_share=0.1),
        "vl": dict(common, spectrum=(frequency, white), gain=gain_low, resistor_share=0.2),
        "charge": dict(common, spectrum=(frequency, quiet), current=1.5e-6),
        "discharge": dict(common, spectrum=(frequency, quiet), current=-1.5e-6),
    }


def test_threshold_jitter_known_answer():
    # 1e-16 V^2/Hz from 100 kHz to 10 GHz over a gain of 4 is 0.25 mV; over a 0.4 V swing that is
    # 6.25e-4 of a 10 us period, 6.25 ns at each threshold
    jitter = model_params.period_jitter(_noise(), 10e-6)
    volts = math.sqrt(1e-16 * (1e10 - 1e5)) / 4
    assert jitter.threshold_high_ps == pytest.approx(1e12 * volts / 0.4 * 10e-6, rel=1e-6)
    assert jitter.threshold_high_ps == pytest.approx(6250, rel=1e-3)
    assert jitter.total_ps == pytest.approx(6250 * math.sqrt(2), rel=1e-3)
    assert jitter.charge_ps == 0


@pytest.mark.parametrize("gains", [(-4.0, -2.0), (-2.0, -4.0)])
def test_each_threshold_keeps_its_own_gain(gains):
    jitter = model_params.period_jitter(_noise(*gains), 10e-6)
    assert jitter.threshold_high_ps / jitter.threshold_low_ps == pytest.approx(gains[1] / gains[0])


def test_inner_node_names_are_looked_up():
    netlist = CASES / "model_core_flat.spice"
    assert model_params.oscillator_prefix(netlist, 1) == "xcore.xosc1_"
    # OSC2's vh is missing from this netlist, so a source on it would hold nothing
    with pytest.raises(ParameterError, match="OSC2"):
        model_params.oscillator_prefix(netlist, 2)
    with pytest.raises(ParameterError, match="cannot read"):
        model_params.oscillator_prefix(CASES / "absent.spice", 1)
