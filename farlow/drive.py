# ==============================================================================
# drive.py  LO drive figures of buffer outputs and mixer gates
# ==============================================================================

import numpy as np

from . import tone
from .tone import LO_HZ, MeasurementError

EDGE_POINTS = 2 ** 18


def sampled(time, values, start, length, points=tone.POINTS):
    grid, samples = tone.resample(time, values, start, length, points)
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds values that are not finite")
    return grid, samples


def peak_to_peak(time, values, start, length):
    """Peak-to-peak swing over the window, overshoot included."""
    grid, samples = sampled(time, values, start, length)
    return float(samples.max() - samples.min())


def lowest_swing(time, records, start, length):
    """Smallest peak-to-peak swing of several records over the same window."""
    if not records:
        raise MeasurementError("no record to take a swing from")
    return min(peak_to_peak(time, values, start, length) for values in records)


def levels(time, values, start, length, points=tone.POINTS):
    """Low and high levels of a two-level waveform: the medians of the samples either side of its mean."""
    grid, samples = sampled(time, values, start, length, points)
    middle = samples.mean()
    below, above = samples[samples < middle], samples[samples >= middle]
    if below.size == 0 or above.size == 0 or np.ptp(samples) == 0:
        raise MeasurementError("the waveform has no swing over the window")
    return float(np.median(below)), float(np.median(above)), float(middle)


def high_above_mean(time, values, start, length):
    """LO-high level of a gate above the gate's mean, in volts."""
    low, high, middle = levels(time, values, start, length)
    return high - middle


def rise_ps(time, values, start, length):
    """Mean 20 to 80% rise time of a two-level waveform over the window, in ps."""
    grid, samples = sampled(time, values, start, length, EDGE_POINTS)
    low, high, middle = levels(time, values, start, length, EDGE_POINTS)
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    step = grid[1] - grid[0]

    def rising(level):
        above = samples >= level
        index = np.nonzero(~above[:-1] & above[1:])[0]
        return grid[index] + (level - samples[index]) / (samples[index + 1] - samples[index]) * step

    starts, ends = rising(lower), rising(upper)
    times = [end - begin for begin in starts for end in ends[ends > begin][:1] if end - begin < 0.5 / LO_HZ]
    if len(times) < 10:
        raise MeasurementError("the waveform shows fewer than ten clean rising edges")
    return float(np.mean(times) / 1e-12)
