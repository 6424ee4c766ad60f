# ==============================================================================
# compression.py  input 1 dB compression from a stepped-power record
# ==============================================================================

import numpy as np

from .tone import MeasurementError

SOURCE_OHM = 50.0


def available_dbm(emf_amplitude, source_ohm=SOURCE_OHM):
    """Available power of a source of this peak EMF behind source_ohm."""
    return 10 * np.log10(emf_amplitude ** 2 / (8 * source_ohm) / 1e-3)


def emf_amplitude(power_dbm, source_ohm=SOURCE_OHM):
    return np.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


def step_starts(record_end, first, stride, window):
    """Window starts of the steps that the record holds whole, the reference first.

    The bench stops once both channels are compressed, so the record ends after a number of
    steps that only its length gives.
    """
    if not np.isfinite(record_end) or record_end < first + window * (1 - 1e-9):
        raise MeasurementError("the record ends before the reference window does")
    starts = []
    while first + len(starts) * stride + window <= record_end * (1 + 1e-9):
        starts.append(first + len(starts) * stride)
    return starts


def p1db(powers_dbm, gains_db, reference_db, drop_db=1.0):
    """Input power at which the gain first falls drop_db below the small-signal reference.

    The steps must rise in power, in equal strides or not. The point is interpolated in dB
    between the last step above the drop and the first step below it; a sweep with no such
    pair has no answer.
    """
    powers = np.asarray(powers_dbm, dtype=float)
    drops = reference_db - np.asarray(gains_db, dtype=float)
    if powers.size != drops.size or powers.size < 2:
        raise MeasurementError("compression needs two steps or more, each with its gain")
    if np.any(np.diff(powers) <= 0):
        raise MeasurementError("the compression steps do not rise in power")
    if not np.all(np.isfinite(drops)):
        raise MeasurementError("a compression step has no gain")
    for index in range(1, powers.size):
        before, after = drops[index - 1], drops[index]
        if before < drop_db <= after:
            share = (drop_db - before) / (after - before)
            return float(powers[index - 1] + share * (powers[index] - powers[index - 1]))
        if before >= drop_db:
            raise MeasurementError(f"the first step at {powers[index - 1]:.1f} dBm is already {before:.2f} dB "
                                   f"compressed, so the sweep starts too high")
    raise MeasurementError(f"no step brackets the {drop_db} dB point: the largest drop is {drops.max():.2f} dB "
                           f"at {powers[int(np.argmax(drops))]:.1f} dBm")
