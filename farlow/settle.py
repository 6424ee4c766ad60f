# ==============================================================================
# settle.py  settling time of a gate mean under a running LO
# ==============================================================================

import numpy as np

from .tone import MeasurementError

FINAL_PERIODS = 20


def period_means(time, values, start, period):
    """Mean of the waveform over each whole period from start to the end of the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size or np.any(np.diff(time) < 0):
        raise MeasurementError("the record needs rising times, each with its value")
    count = int((time[-1] - start) / period + 1e-9)
    if start < time[0] or count < 2 * FINAL_PERIODS:
        raise MeasurementError(f"the record holds {max(count, 0)} periods after {start * 1e6:.3f} us, "
                               f"fewer than {2 * FINAL_PERIODS}")

    # trapezoidal integral at each period boundary
    edges = start + period * np.arange(count + 1)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at_edges = np.interp(edges, time, integral)
    return edges[1:], np.diff(at_edges) / period


def settle_time(time, values, start, period, tolerance):
    """Time after start past which every period mean stays within tolerance of the final level."""
    ends, means = period_means(time, values, start, period)
    last = means[-FINAL_PERIODS:]
    final = last.mean()
    drift = last[-FINAL_PERIODS // 4:].mean() - last[:FINAL_PERIODS // 4].mean()
    if abs(drift) > tolerance / 10:
        raise MeasurementError(f"the gate mean is still moving ({drift * 1e3:.2f} mV over the last "
                               f"{FINAL_PERIODS} periods)")
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    if not outside.size:
        return 0.0
    return ends[outside[-1]] - start
