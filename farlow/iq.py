# ==============================================================================
# iq.py  I/Q gain and phase mismatch
# ==============================================================================

import numpy as np

from .tone import MeasurementError, resample


def gain_mismatch_db(gain_i_db, gain_q_db):
    """I gain over Q gain, in dB."""
    return float(gain_i_db - gain_q_db)


def quadrature_deg(tone_i, tone_q):
    """IF phase of Q less that of I, from -180 to 180 degrees. With RF above LO it reads +90."""
    if tone_i == 0 or tone_q == 0:
        raise MeasurementError("a channel has no IF tone, so there is no phase")
    return float(np.degrees(np.angle(tone_q / tone_i)))


def window_offset(time, difference, start, length, frequency):
    """Mean of a differential output over a window of whole IF periods."""
    cycles = frequency * length
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasurementError(f"a {length * 1e9:g} ns window holds {cycles:g} periods of {frequency:g} Hz, "
                               "not a whole number, so the IF tone would leak into the offset")
    grid, sampled = resample(time, difference, start, length)
    return float(sampled.mean())
