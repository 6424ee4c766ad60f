# ==============================================================================
# test_model_fit.py  fit of the Verilog-A model on curves of known answer
# ==============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from farlow.tone import LO_HZ, MeasurementError
from model import bench, fit

POINTS = fit.POINTS_A_PERIOD


def square(high, low, points=POINTS):
    return np.where(np.arange(points) < points // 2, high, low).astype(float)


# ------------------------------------------------------------------------------
# Records over whole LO periods
# ------------------------------------------------------------------------------

def test_fundamental_of_a_cosine():
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    found = fit.fundamental(0.3 * np.cos(phase - 0.4) + 0.1)
    assert abs(found) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(found) == pytest.approx(-0.4, abs=1e-9)


def test_last_periods_and_one_period():
    time = np.linspace(0, 10 / LO_HZ, 5001)
    values = np.sin(2 * np.pi * LO_HZ * time) + 2
    grid, sampled = fit.last_periods(time, values, time[-1], 4)
    assert grid[0] == pytest.approx(6 / LO_HZ)
    period = fit.one_period(sampled, 4)
    assert period.size == POINTS
    assert abs(fit.fundamental(period)) == pytest.approx(1, rel=1e-3)
    assert period.mean() == pytest.approx(2, rel=1e-6)


def test_last_periods_outside_the_record_fails():
    time = np.linspace(0, 3 / LO_HZ, 500)
    with pytest.raises(MeasurementError):
        fit.last_periods(time, np.zeros_like(time), time[-1], 4)


def test_one_period_of_a_broken_record_fails():
    with pytest.raises(MeasurementError):
        fit.one_period(np.zeros(3 * POINTS + 1), 3)


def test_held_index_picks_the_widest_gap():
    first = np.array([0.0, 0.5, 0.2, 0.1])
    second = np.array([0.0, 0.1, 0.3, 0.0])
    assert fit.held_index(first, second) == 1
    assert fit.held_index(second, first) == 2


# ------------------------------------------------------------------------------
# Mixer device
# ------------------------------------------------------------------------------

def square_law(gate, k=2e-3, threshold=0.4):
    return k * np.clip(gate - threshold, 0, None) ** 2


def test_drain_current_from_the_held_output():
    gate = np.linspace(0, 1.8, 901)
    device = square_law(gate)
    load = 60e-6
    current = fit.drain_current(gate, load - device)
    assert current == pytest.approx(device, abs=1e-15)
    gm = fit.transconductance(gate, current)
    assert np.interp(0.9, gate, gm) == pytest.approx(2 * 2e-3 * 0.5, rel=1e-3)


@pytest.mark.parametrize("current", [
    lambda gate: square_law(gate),                              # sign swapped: current rises
    lambda gate: -square_law(gate) + np.where(gate > 1, np.nan, 0),
])
def test_drain_current_refuses_a_wrong_record(current):
    gate = np.linspace(0, 1.8, 181)
    with pytest.raises(MeasurementError):
        fit.drain_current(gate, current(gate))


def test_drain_current_refuses_a_falling_sweep():
    gate = np.linspace(1.8, 0, 181)
    with pytest.raises(MeasurementError):
        fit.drain_current(gate, -square_law(gate))


def test_attenuation_between_the_held_levels():
    share = fit.attenuation(0.9, 0.5, 0.55, 0.6)
    assert share(0.9) == pytest.approx(0.55)
    assert share(0.7) == pytest.approx(0.575)
    assert share(1.2) == pytest.approx(0.55)
    with pytest.raises(MeasurementError):
        fit.attenuation(0.5, 0.9, 0.55, 0.6)


def test_conversion_waveform_of_a_square_law_device():
    gate = np.linspace(0, 1.8, 1801)
    current = square_law(gate)
    share = fit.attenuation(0.9, 0.5, 0.6, 0.6)
    waveform = fit.conversion_waveform(gate, current, share, square(0.9, 0.5), square(0.5, 0.9))
    held = 0.6 * 2 * 2e-3 * (0.5 - 0.1)
    assert waveform[:POINTS // 2] == pytest.approx(held, rel=1e-3)
    assert waveform[POINTS // 2:] == pytest.approx(-held, rel=1e-3)
    assert fit.commutation(waveform, held) == pytest.approx(4 / np.pi, rel=2e-3)


def test_commutation_of_a_sine_and_a_bad_held_value():
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    assert fit.commutation(2e-3 * np.sin(phase), 2e-3) == pytest.approx(1, rel=1e-9)
    with pytest.raises(MeasurementError):
        fit.commutation(np.sin(phase), -1e-3)


# ------------------------------------------------------------------------------
# Model LO
# ------------------------------------------------------------------------------

def test_bench_lo_is_a_symmetric_trapezoid():
    lo = fit.bench_lo(1.8)
    assert lo.max() == pytest.approx(1.8)
    assert lo.min() == pytest.approx(-1.8)
    assert lo.mean() == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("v_lo", [0.05, 0.4, 1.3])
def test_solve_v_lo_recovers_a_known_width(v_lo):
    lo = fit.bench_lo(1.8)
    found, extra = fit.solve_v_lo(fit.model_commutation(v_lo, lo), lo)
    assert found == pytest.approx(v_lo, rel=1e-6)
    assert extra == 1.0


def test_solve_v_lo_beyond_the_sharpest_tanh_returns_the_rest_as_gain():
    lo = fit.bench_lo(1.8)
    sharpest = fit.model_commutation(1e-4, lo)
    found, extra = fit.solve_v_lo(sharpest * 1.0005, lo)
    assert found == pytest.approx(1e-4)
    assert extra == pytest.approx(1.0005)
    with pytest.raises(MeasurementError):
        fit.solve_v_lo(2.0, lo)
    with pytest.raises(MeasurementError):
        fit.solve_v_lo(-0.5, lo)


# ------------------------------------------------------------------------------
# Output node
# ------------------------------------------------------------------------------

def test_output_admittance_of_r_and_c():
    resistance, capacitance, frequency = 2.2e3, 400e-15, 20e6
    impedance = 1 / (1 / resistance + 2j * np.pi * frequency * capacitance)
    found_r, found_c = fit.output_admittance(impedance, frequency)
    assert found_r == pytest.approx(resistance, rel=1e-9)
    assert found_c == pytest.approx(capacitance, rel=1e-9)
    with pytest.raises(MeasurementError):
        fit.output_admittance(-impedance, frequency)
    with pytest.raises(MeasurementError):
        fit.output_admittance(np.conj(impedance), frequency)


# ------------------------------------------------------------------------------
# Compression and intercept
# ------------------------------------------------------------------------------

def test_compression_point_of_a_tanh():
    expected = brentq(lambda x: np.tanh(x) / x - 10 ** (-1 / 20), 0.1, 2)
    assert fit.compression_point(np.tanh) == pytest.approx(expected, rel=1e-6)
    assert fit.compression_point(lambda x: 2 * np.tanh(x / 2)) == pytest.approx(2 * expected, rel=1e-6)


def test_compression_point_of_a_linear_response_fails():
    with pytest.raises(MeasurementError):
        fit.compression_point(lambda x: 3 * x)


def square_law_grid(k=2e-3, threshold=0.4, knee=None):
    gate = np.linspace(0, 1.8, 181)
    drain = np.linspace(0.05, 1.8, 71)
    gate_grid, drain_grid = np.meshgrid(gate, drain)
    current = square_law(gate_grid, k, threshold)
    if knee is not None:
        current = current * np.tanh(drain_grid / knee)
    load = 7e-5 * drain_grid
    return gate_grid.ravel(), drain_grid.ravel(), (load - current).ravel()


def test_drain_table_of_a_grid():
    gate, drain, table = fit.drain_table(*square_law_grid())
    assert gate.size == 181 and drain.size == 71
    assert table[:, 10] == pytest.approx(square_law(gate), abs=1e-15)
    with pytest.raises(MeasurementError):
        fit.drain_table(*(values[:-1] for values in square_law_grid()))


def test_loaded_if_voltage_of_a_square_law_pair():
    grid = fit.drain_table(*square_law_grid())
    k, share, amplitude, difference, load = 2e-3, 0.6, 1e-3, 0.4, 2e3
    found = fit.loaded_if_voltage(amplitude, grid, fit.attenuation(0.9, 0.5, share, share),
                                  square(0.9, 0.5), square(0.5, 0.9), 0.55, load)
    assert found == pytest.approx(load * 4 * k * share * amplitude * difference / np.pi, rel=1e-3)


def test_drain_swing_compresses_earlier():
    share = fit.attenuation(0.9, 0.5, 0.6, 0.6)

    def point(grid):
        return fit.compression_point(lambda amplitude: fit.loaded_if_voltage(
            amplitude, grid, share, square(0.9, 0.5), square(0.5, 0.9), 0.55, 2e3))
    assert point(fit.drain_table(*square_law_grid(knee=0.15))) < point(fit.drain_table(*square_law_grid()))


def test_solve_v_sat_puts_the_model_point_at_the_target():
    lo = fit.bench_lo(1.8)
    gain, v_lo, target = 7.6, 0.3, 0.2
    v_sat = fit.solve_v_sat(target, gain, v_lo, lo)
    found = fit.compression_point(lambda amplitude: fit.model_if_voltage(amplitude, gain, v_sat, v_lo, lo))
    assert found == pytest.approx(target, rel=1e-4)
    assert fit.solve_v_sat(2 * target, gain, v_lo, lo) == pytest.approx(2 * v_sat, rel=1e-4)


def test_model_if_voltage_small_signal():
    lo = fit.bench_lo(1.8)
    gain, v_lo = 7.6, 1e-4
    found = fit.model_if_voltage(1e-4, gain, 100.0, v_lo, lo)
    expected = gain * 1e-4 * fit.model_commutation(v_lo, lo) / 2
    assert found == pytest.approx(expected, rel=1e-4)


def test_pin_to_available_power():
    assert fit.pin_to_available_dbm(0.1, 0.0) == pytest.approx(
        10 * np.log10(0.1 ** 2 * abs(1 + 2j * np.pi * 2.44e9 * 50 * 100e-15) ** 2 / 400 / 1e-3))
    assert fit.pin_to_available_dbm(0.1, 300e-15) > fit.pin_to_available_dbm(0.1, 0.0)


def test_intercept_from_a_two_tone_step():
    assert fit.intercept_dbm(-20, 1.0, 0.01) == pytest.approx(0.0)
    assert fit.intercept_dbm(-20, 0.5, 0.0005) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        fit.intercept_dbm(-20, 0.01, 1.0)
    with pytest.raises(MeasurementError):
        fit.intercept_dbm(-20, 1.0, 0.0)


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------

def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError):
        bench.environment()


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(MeasurementError):
        bench.environment()


def test_bench_with_a_garbled_supply_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8 V")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(MeasurementError):
        bench.environment()


def test_filter_load():
    assert fit.filter_load(2e3, 0, 2e3, 0, 20e6) == pytest.approx(0.5)
    expected = 1 / abs(1 + 2j * np.pi * 20e6 * 2e3 * 1e-12)
    assert fit.filter_load(2e3, 0.4e-12, 1e15, 0.6e-12, 20e6) == pytest.approx(expected, rel=1e-9)
