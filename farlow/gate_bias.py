# ==============================================================================
# gate_bias.py  gate mean shift and R_G from the bias-path current
# ==============================================================================

import re

import numpy as np

from .tone import MeasurementError


def printed_series(text, name):
    """Every value printed as 'name = number' in a run log, in order."""
    values = []
    for number in re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text):
        try:
            values.append(float(number))
        except ValueError:
            raise MeasurementError(f"{name} = {number} is not a number") from None
    return np.asarray(values)


def balance(offsets, currents):
    """Gate offset at which the mean bias-path current is zero, and R_G there.

    offsets are gate means less vb_mix and currents the mean bias-path current
    out of the gate at each, in any order. The zero is found between the
    bracketing pair, and R_G is that pair's offset step over its current step.
    """
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if offsets.size < 2 or offsets.size != currents.size:
        raise MeasurementError(f"{offsets.size} offsets and {currents.size} currents, not two or more pairs")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(currents))):
        raise MeasurementError("an offset or a current is not finite")

    order = np.argsort(offsets)
    offsets, currents = offsets[order], currents[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("two steps gave the same gate offset")
    for index in range(offsets.size - 1):
        low, high = currents[index], currents[index + 1]
        if low <= 0 <= high and high > low:
            step = offsets[index + 1] - offsets[index]
            shift = offsets[index] - low * step / (high - low)
            return shift, step / (high - low)
    if np.any(np.diff(currents) <= 0):
        raise MeasurementError("the bias-path current does not rise with the gate offset")
    raise MeasurementError(f"the bias-path current keeps one sign from {offsets[0]:.4g} to {offsets[-1]:.4g}")
