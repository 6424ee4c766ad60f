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
