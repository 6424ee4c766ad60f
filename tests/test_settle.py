# ==============================================================================
# test_settle.py  settling time of a gate mean under a running LO
# ==============================================================================

import numpy as np
import pytest

from farlow import settle

PERIOD = 8e-9
START = 1e-6
TAU = 0.5e-6


def gate(step, swing=0.2, length=6e-6):
    """Gate at 0.6 V plus a decaying step, with a square LO swing of zero mean."""
    time = np.arange(0, length, PERIOD / 40)
    after = np.clip(time - START, 0, None)
    square = swing * np.sign(np.sin(2 * np.pi * (time - START) / PERIOD + 1e-9))
    return time, 0.6 + step * np.exp(-after / TAU) + square


def test_known_settling_time():
    time, values = gate(-0.6)
    expected = TAU * np.log(0.6 / 10e-3)
    assert expected == pytest.approx(2.05e-6, rel=0.01)
    assert settle.settle_time(time, values, START, PERIOD, 10e-3) == pytest.approx(expected, abs=2 * PERIOD)


def test_step_from_above_settles_alike():
    time, values = gate(+0.6)
    assert settle.settle_time(time, values, START, PERIOD, 10e-3) == pytest.approx(TAU * np.log(60), abs=2 * PERIOD)


def test_settled_gate_reads_zero():
    time, values = gate(0.005)
    assert settle.settle_time(time, values, START, PERIOD, 10e-3) == 0.0


def test_gate_still_moving_fails():
    time, values = gate(-0.6, length=2.5e-6)
    with pytest.raises(settle.MeasurementError, match="still moving"):
        settle.settle_time(time, values, START, PERIOD, 10e-3)


def test_short_record_fails():
    time, values = gate(-0.6, length=1.2e-6)
    with pytest.raises(settle.MeasurementError, match="periods"):
        settle.settle_time(time, values, START, PERIOD, 10e-3)


def test_mismatched_record_fails():
    time, values = gate(-0.6)
    with pytest.raises(settle.MeasurementError, match="rising times"):
        settle.settle_time(time, values[:-5], START, PERIOD, 10e-3)
