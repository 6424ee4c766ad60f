# ==============================================================================
# gate_bias.py  gate mean shift from the bias-path rectification
# ==============================================================================

import numpy as np
from scipy.optimize import brentq

from .tone import MeasurementError

LO_SHARE = 0.25


def cycle_current(offsets, currents, shift, swing):
    """Mean bias-path current over an LO cycle with the gate at shift +- swing for half a cycle each."""
    high, low = shift + swing, shift - swing
    if low < offsets[0] or high > offsets[-1]:
        raise MeasurementError(f"the sweep from {offsets[0]:.3f} to {offsets[-1]:.3f} V does not reach "
                               f"{low:.3f} and {high:.3f} V")
    return (np.interp(high, offsets, currents) + np.interp(low, offsets, currents)) / 2


def gate_shift(offsets, currents, swing):
    """Gate mean, relative to the bias, at which the bias path carries no mean current."""
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if offsets.size < 3 or offsets.size != currents.size or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("the bias-path sweep needs rising offsets, each with its current")
    reach = min(offsets[-1] - swing, -offsets[0] - swing)
    if reach <= 0:
        raise MeasurementError(f"the sweep is narrower than the swing of {swing:.3f} V")
    low, high = -reach, reach
    at_low, at_high = cycle_current(offsets, currents, low, swing), cycle_current(offsets, currents, high, swing)
    if np.sign(at_low) == np.sign(at_high):
        raise MeasurementError(f"the mean bias-path current keeps one sign from {low:.3f} to {high:.3f} V")
    return brentq(lambda shift: cycle_current(offsets, currents, shift, swing), low, high, xtol=1e-7)
