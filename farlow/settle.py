# ==============================================================================
# settle.py  gate level against its reference after a tie release
# ==============================================================================

import numpy as np

from .tone import MeasurementError

# A released gate relaxes toward its level with R_G times C_tot, 14 us or more,
# so a gate checked within this time of the release cannot pass by drifting in.
EARLIEST_CHECK_S = 0.5e-6
CHECK_DELAY_S    = 2e-6
LATEST_CHECK_S   = 4e-6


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


def release_time(time, tie, after, before, threshold):
    """Time of the last fall of the tie through threshold between after and before."""
    time = np.asarray(time, dtype=float)
    tie = np.asarray(tie, dtype=float)
    if time.size != tie.size or time.size < 2:
        raise MeasurementError("the tie record needs a value at every time")
    inside = (time >= after) & (time <= before)
    high = tie[inside] > threshold
    if not high.any():
        raise MeasurementError(f"the tie was never asserted from {after * 1e6:.3f} to {before * 1e6:.3f} us")
    if high[-1]:
        raise MeasurementError(f"the tie is still asserted at {before * 1e6:.3f} us")
    return time[inside][np.nonzero(high)[0][-1] + 1]


def worst_offset(time, gates, references, start, period, count):
    """Gate name and its period mean farthest from its reference's, over count periods from start.

    references is one record for every gate or a record for each gate, under the gate's name.
    """
    if not gates:
        raise MeasurementError("no gate to check")
    worst_name, worst = None, 0.0
    for name, values in gates.items():
        reference = references[name] if isinstance(references, dict) else references
        offsets = (period_means(time, values, start, period, count)
                   - period_means(time, reference, start, period, count))
        index = int(np.argmax(np.abs(offsets)))
        if worst_name is None or abs(offsets[index]) > abs(worst):
            worst_name, worst = name, float(offsets[index])
    return worst_name, worst


def check_settled(time, gates, references, tie, event, check, period, count, tolerance, tie_threshold):
    """Time from the event to the check, once every gate is within tolerance of its reference.

    The check window is count periods that end at check, or, with check None, that start
    CHECK_DELAY_S after the tie released. The tie must have released between EARLIEST_CHECK_S and
    LATEST_CHECK_S before the window, so that a gate still relaxing through R_G is caught outside
    the tolerance rather than passing late.
    """
    time = np.asarray(time, dtype=float)
    if check is None:
        released = release_time(time, tie, event, time[-1], tie_threshold)
        start = released + CHECK_DELAY_S
        check = start + count * period
    else:
        start = check - count * period
        released = release_time(time, tie, event, start, tie_threshold)
    wait = start - released
    if not EARLIEST_CHECK_S <= wait <= LATEST_CHECK_S:
        raise MeasurementError(f"the check starts {wait * 1e6:.3f} us after the tie released, outside "
                               f"{EARLIEST_CHECK_S * 1e6:g} to {LATEST_CHECK_S * 1e6:g} us")
    name, offset = worst_offset(time, gates, references, start, period, count)
    if abs(offset) > tolerance:
        raise MeasurementError(f"{name} is {offset * 1e3:.2f} mV from its reference {wait * 1e6:.2f} us after "
                               f"the tie released, outside {tolerance * 1e3:g} mV")
    return check - event, released - event, offset
