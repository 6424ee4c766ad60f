# ==============================================================================
# test_gate_bias.py  gate mean shift from bias-path rectification
# ==============================================================================

import numpy as np
import pytest

from farlow import gate_bias

OFFSETS = np.arange(-0.45, 0.4505, 0.001)
THERMAL = 0.020


def test_symmetric_path_does_not_shift():
    currents = 1e-12 * np.sinh(OFFSETS / THERMAL)
    assert gate_bias.gate_shift(OFFSETS, currents, 0.175) == pytest.approx(0.0, abs=1e-4)


def test_one_sided_path_shifts_down():
    # a one-sided exponential settles where exp(s/U) and exp(-s/U) balance about the mean
    currents = 1e-12 * (np.exp(OFFSETS / THERMAL) - 1)
    expected = -THERMAL * np.log(np.cosh(0.175 / THERMAL))
    assert expected == pytest.approx(-0.161, abs=2e-3)
    assert gate_bias.gate_shift(OFFSETS, currents, 0.175) == pytest.approx(expected, abs=2e-3)


def test_reversed_path_shifts_up():
    currents = -1e-12 * (np.exp(-OFFSETS / THERMAL) - 1)
    assert gate_bias.gate_shift(OFFSETS, currents, 0.175) == pytest.approx(0.161, abs=3e-3)


def test_sweep_narrower_than_swing_fails():
    with pytest.raises(gate_bias.MeasurementError, match="narrower"):
        gate_bias.gate_shift(OFFSETS, np.sinh(OFFSETS), 0.5)


def test_one_signed_current_fails():
    with pytest.raises(gate_bias.MeasurementError, match="one sign"):
        gate_bias.gate_shift(OFFSETS, np.full_like(OFFSETS, 1e-9), 0.2)
