# ==============================================================================
# test_gate_bias.py  gate mean shift and R_G from the bias-path current
# ==============================================================================

import numpy as np
import pytest

from farlow import gate_bias

# a 100 Mohm path whose current is zero at +2 mV: 10 pA a mV
OFFSETS = np.array([-25.0, -9.0, 6.0, 21.0])
CURRENTS = (OFFSETS - 2.0) * 10.0


def test_known_shift_and_resistance():
    shift, resistance = gate_bias.balance(OFFSETS, CURRENTS)
    assert shift == pytest.approx(2.0, abs=1e-9)
    assert resistance * 1e3 == pytest.approx(100.0, rel=1e-9)


def test_negative_shift_keeps_its_sign():
    shift, _ = gate_bias.balance(OFFSETS, (OFFSETS + 3.0) * 10.0)
    assert shift == pytest.approx(-3.0, abs=1e-9)


def test_order_of_steps_does_not_matter():
    reverse = gate_bias.balance(OFFSETS[::-1], CURRENTS[::-1])
    assert reverse == pytest.approx(gate_bias.balance(OFFSETS, CURRENTS))


def test_resistance_comes_from_the_bracketing_pair():
    currents = np.array([-400.0, -90.0, 60.0, 400.0])
    shift, resistance = gate_bias.balance(OFFSETS, currents)
    assert shift == pytest.approx(-9.0 + 90.0 * 15.0 / 150.0)
    assert resistance == pytest.approx(15.0 / 150.0)


def test_one_signed_current_fails():
    with pytest.raises(gate_bias.MeasurementError, match="one sign"):
        gate_bias.balance(OFFSETS, OFFSETS * 10.0 + 500.0)


def test_falling_current_fails():
    with pytest.raises(gate_bias.MeasurementError, match="does not rise"):
        gate_bias.balance(OFFSETS, -CURRENTS)


def test_missing_current_fails():
    with pytest.raises(gate_bias.MeasurementError, match="pairs"):
        gate_bias.balance(OFFSETS, CURRENTS[:3])


def test_garbled_log_fails():
    with pytest.raises(gate_bias.MeasurementError, match="not a number"):
        gate_bias.printed_series("offset_mv = 1.0\noffset_mv = 2.0x\n", "offset_mv")


def test_log_series_in_order():
    text = "offset_mv = -2.5e+01\ncurrent_pa = -3.0e+02\noffset_mv = 6.0\n"
    assert list(gate_bias.printed_series(text, "offset_mv")) == [-25.0, 6.0]
