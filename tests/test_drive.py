# ==============================================================================
# test_drive.py  LO drive figures on waveforms of known answer
# ==============================================================================

import numpy as np
import pytest

from farlow import drive
from farlow.tone import LO_HZ, MeasurementError

PERIOD = 1 / LO_HZ
START = 5 * PERIOD
LENGTH = 40 * PERIOD


def pulse(low, high, duty, edge, points=400_000, periods=50):
    """Trapezoidal LO-rate pulse: edge is the 0 to 100% transition time, duty the share of the
    period between the two 50% crossings."""
    time = np.linspace(0, periods * PERIOD, points)
    phase = np.mod(time, PERIOD)
    flat = duty * PERIOD - edge
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - edge - flat) / edge, 0, 1)
    return time, low + (high - low) * (rising - falling)


def test_peak_to_peak_of_a_pulse():
    time, values = pulse(0.2, 1.6, 0.5, 40e-12)
    assert drive.peak_to_peak(time, values, START, LENGTH) == pytest.approx(1.4, abs=1e-3)


def test_lowest_swing_in_both_orders():
    time, small = pulse(0.1, 1.3, 0.5, 40e-12)
    time, large = pulse(0.0, 1.4, 0.5, 40e-12)
    assert drive.lowest_swing(time, [small, large], START, LENGTH) == pytest.approx(1.2, abs=1e-3)
    assert drive.lowest_swing(time, [large, small], START, LENGTH) == pytest.approx(1.2, abs=1e-3)


def test_high_above_mean_follows_duty():
    # a 0.4 V pulse high for a quarter period has its mean 0.1 V above the low level
    time, values = pulse(0.5, 0.9, 0.25, 20e-12)
    assert drive.high_above_mean(time, values, START, LENGTH) == pytest.approx(0.3, abs=2e-3)
    time, values = pulse(0.5, 0.9, 0.75, 20e-12)
    assert drive.high_above_mean(time, values, START, LENGTH) == pytest.approx(0.1, abs=2e-3)


def test_rise_time_of_a_linear_edge():
    # 20 to 80% of a linear 100 ps edge is 60 ps
    time, values = pulse(0.5, 0.9, 0.5, 100e-12)
    assert drive.rise_ps(time, values, START, LENGTH) == pytest.approx(60.0, abs=1.0)


def test_inverted_pulse_gives_the_same_rise():
    time, values = pulse(0.5, 0.9, 0.5, 100e-12)
    inverted = 1.4 - values
    assert drive.rise_ps(time, inverted, START, LENGTH) == pytest.approx(60.0, abs=1.0)


def test_flat_record_fails():
    time = np.linspace(0, 50 * PERIOD, 10_000)
    with pytest.raises(MeasurementError):
        drive.high_above_mean(time, np.full_like(time, 0.7), START, LENGTH)
    with pytest.raises(MeasurementError):
        drive.rise_ps(time, np.full_like(time, 0.7), START, LENGTH)


def test_record_with_nan_fails():
    time, values = pulse(0.2, 1.6, 0.5, 40e-12)
    values[len(values) // 2] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        drive.peak_to_peak(time, values, START, LENGTH)


def test_short_record_fails():
    time, values = pulse(0.2, 1.6, 0.5, 40e-12, periods=20)
    with pytest.raises(MeasurementError, match="outside"):
        drive.peak_to_peak(time, values, START, LENGTH)


def test_no_records_fail():
    time, values = pulse(0.2, 1.6, 0.5, 40e-12)
    with pytest.raises(MeasurementError):
        drive.lowest_swing(time, [], START, LENGTH)
