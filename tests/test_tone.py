# ==============================================================================
# test_tone.py  coherent tone extraction and the half-window check
# ==============================================================================

import numpy as np
import pytest

from farlow import tone

IF = tone.IF_HZ


def record(amplitude=0.03, phase=0.3, drift=0.0, growth=0.0, settle=0.0, seed=1):
    """Uneven time steps, as a simulator gives, with LO and RF residue on the IF tone."""
    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate([np.linspace(0, 90e-9, 60001), rng.uniform(0, 90e-9, 20000)]))
    values = (amplitude * (1 + growth * time / 90e-9) * np.cos(2 * np.pi * IF * time + phase)
              + 0.1 * np.cos(2 * np.pi * tone.LO_HZ * time) + 0.02 * np.cos(2 * np.pi * tone.RF_HZ * time)
              + 0.55 + drift * time / 90e-9 + settle * np.exp(-time / 15e-9))
    return time, values


def test_amplitude_and_phase():
    time, values = record()
    found = tone.tone(time, values, IF, 40e-9)
    assert abs(found) == pytest.approx(0.03, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.3, abs=1e-3)


def test_negative_phase_keeps_its_sign():
    time, values = record(phase=-1.2)
    assert np.angle(tone.tone(time, values, IF, 40e-9)) == pytest.approx(-1.2, abs=1e-3)


def test_drift_is_taken_out():
    time, values = record(drift=0.05)
    assert abs(tone.tone(time, values, IF, 40e-9)) == pytest.approx(0.03, rel=1e-3)
    assert abs(tone.check_steady(time, values, IF, 40e-9)) < 0.02


def test_growing_tone_is_refused():
    time, values = record(growth=0.08)
    with pytest.raises(tone.MeasurementError, match="half-window"):
        tone.check_steady(time, values, IF, 40e-9)


def test_settling_record_is_refused():
    time, values = record(settle=0.3)
    with pytest.raises(tone.MeasurementError, match="half-window"):
        tone.check_steady(time, values, IF, 40e-9)


def test_steady_record_passes():
    time, values = record()
    assert abs(tone.check_steady(time, values, IF, 40e-9)) < 0.02


def test_incoherent_frequency_fails():
    time, values = record()
    with pytest.raises(tone.MeasurementError, match="coherent"):
        tone.tone(time, values, 21e6, 40e-9)


def test_window_outside_record_fails():
    time, values = record()
    with pytest.raises(tone.MeasurementError, match="outside"):
        tone.tone(time, values, IF, 60e-9)


# ------------------------------------------------------------------------------
# Bench frequencies
# ------------------------------------------------------------------------------

def test_frequencies_come_from_the_bench_fixtures():
    assert tone.deck_frequency("rf_frequency") == pytest.approx(2.44e9)
    assert tone.deck_frequency("lo_frequency") == pytest.approx(2.42e9)
    assert tone.IF_HZ == pytest.approx(20e6)


def test_frequency_with_a_suffix_and_without(tmp_path):
    deck = tmp_path / "fixtures.spice"
    deck.write_text(".param rf_frequency = 2.46g\n.param lo_frequency=2420000000\n")
    assert tone.deck_frequency("rf_frequency", deck) == pytest.approx(2.46e9)
    assert tone.deck_frequency("lo_frequency", deck) == pytest.approx(2.42e9)


def test_missing_or_expression_frequency_fails(tmp_path):
    deck = tmp_path / "fixtures.spice"
    deck.write_text(".param lo_frequency = {2 * rf_half}\n")
    with pytest.raises(tone.MeasurementError):
        tone.deck_frequency("lo_frequency", deck)
    with pytest.raises(tone.MeasurementError):
        tone.deck_frequency("rf_frequency", deck)
