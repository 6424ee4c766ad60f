# ==============================================================================
# settle.py  gate level against its reference after a tie release
# ==============================================================================

import numpy as np

from .tone import MeasurementError

# A released gate relaxes toward its level with R_G times C_tot, 14 us or more,
# so a gate checked within this time of the release cannot pass by drifting in.
LATEST_CHECK_S = 4e-6
EARLIEST_CHECK_S = 0.5e-6


def period_means(time, values, start, period, count):
    """Mean of the waveform over each of count whole periods from start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or np.any(np.diff(time) < 0):
        raise MeasurementError("the record needs rising times, each with its value")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds a value that is not finite")
    if count < 1 or start < time[0] or start + count * period > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"{count} periods from {start * 1e6:.4f} us do not fit in the record, "
                               f"which ends at {time[-1] * 1e6:.4f} us")

    # trapezoidal integral at each period boundary
    edges = start + period * np.arange(count + 1)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    return np.diff(np.interp(edges, time, integral)) / period


def release_time(time, tie, before, threshold):
    """Last time before the given time at which the tie falls through threshold."""
    time = np.asarray(time, dtype=float)
    tie = np.asarray(tie, dtype=float)
    if time.size != tie.size or time.size < 2:
        raise MeasurementError("the tie record needs a value at every time")
    inside = time <= before
    high = tie[inside] > threshold
    if not high.any():
        raise MeasurementError(f"the tie was never asserted before {before * 1e6:.3f} us")
    if high[-1]:
        raise MeasurementError(f"the tie is still asserted at {before * 1e6:.3f} us")
    last_high = np.nonzero(high)[0][-1]
    return time[inside][last_high + 1]


def worst_offset(time, gates, reference, start, period, count):
    """Gate name and its period mean farthest from the reference's, over count periods from start."""
    if not gates:
        raise MeasurementError("no gate to check")
    level = period_means(time, reference, start, period, count)
    worst_name, worst = None, 0.0
    for name, values in gates.items():
        offsets = period_means(time, values, start, period, count) - level
        index = int(np.argmax(np.abs(offsets)))
        if worst_name is None or abs(offsets[index]) > abs(worst):
            worst_name, worst = name, float(offsets[index])
    return worst_name, worst


def check_settled(time, gates, reference, tie, event, check, period, count, tolerance, tie_threshold):
    """Time from the event to the check, once every gate is within tolerance of the reference.

    The check window is count periods that end at check. The tie must have released between
    EARLIEST_CHECK_S and LATEST_CHECK_S before the window, so that a gate still relaxing through
    R_G is caught outside the tolerance rather than passing late.
    """
    start = check - count * period
    released = release_time(time, tie, start, tie_threshold)
    if released < event:
        raise MeasurementError(f"the tie released at {released * 1e6:.3f} us, before the event at "
                               f"{event * 1e6:.3f} us")
    wait = start - released
    if not EARLIEST_CHECK_S <= wait <= LATEST_CHECK_S:
        raise MeasurementError(f"the check starts {wait * 1e6:.3f} us after the tie released, outside "
                               f"{EARLIEST_CHECK_S * 1e6:g} to {LATEST_CHECK_S * 1e6:g} us")
    name, offset = worst_offset(time, gates, reference, start, period, count)
    if abs(offset) > tolerance:
        raise MeasurementError(f"{name} is {offset * 1e3:.2f} mV from its reference {wait * 1e6:.2f} us after "
                               f"the tie released, outside {tolerance * 1e3:g} mV")
    return check - event, released - event, offset
