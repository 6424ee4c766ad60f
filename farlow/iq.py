# ==============================================================================
# iq.py  I/Q gain and phase mismatch
# ==============================================================================

import numpy as np

from .tone import MeasurementError


def gain_mismatch_db(gain_i_db, gain_q_db):
    """I gain over Q gain, in dB."""
    return float(gain_i_db - gain_q_db)


def quadrature_deg(tone_i, tone_q):
    """IF phase of Q less that of I, from -180 to 180 degrees. With RF above LO it reads +90."""
    if tone_i == 0 or tone_q == 0:
        raise MeasurementError("a channel has no IF tone, so there is no phase")
    return float(np.degrees(np.angle(tone_q / tone_i)))


def worst(values, limit_low=None, limit_high=None):
    """The value nearest to failing its limits (the lowest against a floor, the highest against a
    ceiling, the larger excursion against both)."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("no finite value to choose the worst from")
    if limit_low is not None and limit_high is not None:
        centre = (limit_low + limit_high) / 2
        return max(values, key=lambda value: abs(value - centre))
    if limit_low is not None:
        return min(values)
    if limit_high is not None:
        return max(values)
    raise MeasurementError("the worst of a value needs a limit to face")
