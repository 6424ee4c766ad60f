# ==============================================================================
# test_iq.py  I/Q phase and gain mismatch
# ==============================================================================

import numpy as np
import pytest

from farlow import iq


def test_q_leading_reads_plus_90():
    tone_i, tone_q = 0.03 * np.exp(0.4j), 0.03 * np.exp(0.4j + 1j * np.pi / 2)
    assert iq.quadrature_deg(tone_i, tone_q) == pytest.approx(90.0)


def test_swapped_channels_flip_phase_and_mismatch():
    tone_i, tone_q = 0.030 * np.exp(2.0j), 0.027 * np.exp(2.0j + 1j * np.pi / 2)
    gain_i, gain_q = 20 * np.log10(0.030 / 0.01), 20 * np.log10(0.027 / 0.01)
    assert iq.quadrature_deg(tone_i, tone_q) == pytest.approx(90.0)
    assert iq.quadrature_deg(tone_q, tone_i) == pytest.approx(-90.0)
    assert iq.gain_mismatch_db(gain_i, gain_q) == pytest.approx(20 * np.log10(0.030 / 0.027))
    assert iq.gain_mismatch_db(gain_q, gain_i) == pytest.approx(-20 * np.log10(0.030 / 0.027))


def test_phase_wraps_across_180():
    assert iq.quadrature_deg(np.exp(3.0j), np.exp(-3.0j)) == pytest.approx(np.degrees(2 * np.pi - 6.0))


def test_missing_tone_fails():
    with pytest.raises(iq.MeasurementError):
        iq.quadrature_deg(0, 1j)


def test_window_offset_takes_out_whole_if_periods():
    time = np.linspace(0, 100e-9, 20001)
    difference = 0.012 + 0.05 * np.sin(2 * np.pi * 20e6 * time + 0.3) + 0.01 * np.sin(2 * np.pi * 2.42e9 * time)
    assert iq.window_offset(time, difference, 40e-9, 50e-9, 20e6) == pytest.approx(0.012, abs=2e-5)
    assert iq.window_offset(time, -difference, 40e-9, 50e-9, 20e6) == pytest.approx(-0.012, abs=2e-5)


def test_window_offset_of_a_part_period_fails():
    time = np.linspace(0, 100e-9, 20001)
    with pytest.raises(iq.MeasurementError):
        iq.window_offset(time, np.zeros_like(time), 40e-9, 25e-9, 20e6)


def test_window_offset_outside_the_record_fails():
    time = np.linspace(0, 60e-9, 2001)
    with pytest.raises(iq.MeasurementError):
        iq.window_offset(time, np.zeros_like(time), 40e-9, 50e-9, 20e6)
