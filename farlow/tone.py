# ==============================================================================
# tone.py  coherent tone extraction on transient records
# ==============================================================================

import pathlib
import re

import numpy as np

# ------------------------------------------------------------------------------
# Bench frequencies
# ------------------------------------------------------------------------------

FIXTURES = pathlib.Path(__file__).resolve().parent.parent / "bench" / "fixtures.spice"
SUFFIXES = {"g": 1e9, "meg": 1e6, "k": 1e3}


class MeasurementError(Exception):
    pass


def deck_frequency(name, path=FIXTURES):
    """Frequency in Hz that a .param line of the bench fixtures sets, such as rf_frequency = 2.44g."""
    text = pathlib.Path(path).read_text()
    found = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)(g|meg|k)?\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasurementError(f"{path} sets no {name} as a plain number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


RF_HZ     = deck_frequency("rf_frequency")
LO_HZ     = deck_frequency("lo_frequency")
IF_HZ     = RF_HZ - LO_HZ
WINDOW_S  = 1 / IF_HZ
POINTS    = 2 ** 15
DRIFT_DB  = 0.1


def resample(time, values, start, length, points=POINTS):
    """values on a uniform grid of points over [start, start + length), linear between simulator steps."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise MeasurementError("a record needs matching time and value vectors of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the record's time is not monotonic")
    if start < time[0] - 1e-15 or start + length > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the window {start * 1e9:.3f} to {(start + length) * 1e9:.3f} ns is outside "
                               f"the record ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    grid = start + length * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def tone(time, values, frequency, start, length=WINDOW_S, detrend=True):
    """Complex peak amplitude of a tone over a coherent window, phase referred to t = 0.

    The window must hold a whole number of periods. With detrend, the straight line through
    the record's two ends is taken out first. Every coherent component has the same value at
    both ends, so the line is the drift alone and leaves the bins of steady tones untouched.
    """
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasurementError(f"{frequency:g} Hz is not coherent in a {length * 1e9:g} ns window")
    grid, sampled = resample(time, values, start, length)
    if detrend:
        ends = np.interp([start, start + length], time, values)
        sampled = sampled - (ends[1] - ends[0]) * ((grid - start) / length - 0.5)
    spectrum = np.fft.rfft(sampled) / len(sampled)
    return 2 * spectrum[int(round(cycles))] * np.exp(-2j * np.pi * frequency * start)


def lo_average(time, values, grid, period=1 / LO_HZ):
    """Mean over the LO period before each point, which removes the LO and its harmonics."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    if grid[0] - period < time[0] or grid[-1] > time[-1] * (1 + 1e-9):
        raise MeasurementError("the LO-period average reaches outside the record")
    return (np.interp(grid, time, area) - np.interp(grid - period, time, area)) / period


def half_window_tones(time, values, frequency, start, length=WINDOW_S):
    """Tone amplitudes fitted in each half of the window, with a constant and a slope, after an
    LO-period average."""
    found = []
    for half in (0, 1):
        grid = start + half * length / 2 + (length / 2) * np.arange(POINTS // 2) / (POINTS // 2)
        smooth = lo_average(time, values, grid)
        phase = 2 * np.pi * frequency * grid
        ramp = (grid - grid[0]) / length
        basis = np.column_stack([np.ones_like(grid), ramp, np.cos(phase), np.sin(phase)])
        constant, slope, cosine, sine = np.linalg.lstsq(basis, smooth, rcond=None)[0]
        found.append(cosine - 1j * sine)
    return found


def check_steady(time, values, frequency, start, length=WINDOW_S, label="record"):
    """Refuse a record whose two half-window gains differ by more than DRIFT_DB."""
    first, second = half_window_tones(time, values, frequency, start, length)
    if abs(first) == 0 or abs(second) == 0:
        raise MeasurementError(f"{label}: no tone at {frequency:g} Hz in a half window")
    step = 20 * np.log10(abs(second) / abs(first))
    if abs(step) > DRIFT_DB:
        raise MeasurementError(f"{label}: the half-window gains differ by {step:+.3f} dB, "
                               f"more than {DRIFT_DB} dB, so the record is still settling")
    return step


def db(ratio):
    return 20 * np.log10(abs(ratio))


def phase_deg(first, second):
    """Phase of second against first, in degrees, from -180 to 180."""
    return float(np.degrees(np.angle(second / first)))
