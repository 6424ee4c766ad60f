# ==============================================================================
# fit.py  parameters of the Verilog-A model from the block runs
# ==============================================================================

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from farlow.compression import SOURCE_OHM, available_dbm
from farlow.tone import IF_HZ, LO_HZ, RF_HZ, MeasurementError

PAD_FARAD       = 100e-15
POINTS_A_PERIOD = 64
LO_EDGE_S       = 40e-12


# ------------------------------------------------------------------------------
# Records over whole LO periods
# ------------------------------------------------------------------------------

def last_periods(time, values, end, periods, points=POINTS_A_PERIOD):
    """values on a uniform grid over the last whole LO periods before end."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = end - periods / LO_HZ
    if time.size < 2 or time.size != values.size:
        raise MeasurementError("a record needs matching time and value vectors of two points or more")
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"{periods} LO periods before {end * 1e9:.3f} ns are outside the record")
    grid = start + np.arange(periods * points) / (points * LO_HZ)
    return grid, np.interp(grid, time, values)


def one_period(values, periods):
    """Mean waveform of one LO period from a record of whole periods."""
    values = np.asarray(values, dtype=float)
    if values.size % periods:
        raise MeasurementError("the record does not hold a whole number of periods")
    return values.reshape(periods, -1).mean(axis=0)


def fundamental(values):
    """Complex peak amplitude of the first harmonic of one period, sampled uniformly."""
    values = np.asarray(values, dtype=float)
    return 2 * np.fft.rfft(values)[1] / values.size


def held_index(first, second):
    """Sample at which first stands furthest above second."""
    return int(np.argmax(np.asarray(first) - np.asarray(second)))


# ------------------------------------------------------------------------------
# Mixer device
# ------------------------------------------------------------------------------

def drain_current(gate, source_current):
    """Drain current of the swept device against its gate, from the held output's current.

    The held output takes R_L's current less the device's, so the device current is the fall
    of the source current from its value with the gate at 0 V.
    """
    gate = np.asarray(gate, dtype=float)
    current = -(np.asarray(source_current, dtype=float) - source_current[0])
    if gate.size < 3 or gate.size != current.size or np.any(np.diff(gate) <= 0):
        raise MeasurementError("the device sweep needs three or more rising gate steps, each with a current")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("the device sweep holds a current that is not finite")
    if current[-1] <= 0 or np.any(np.diff(current) < -1e-3 * current[-1]):
        raise MeasurementError("the device current does not rise with its gate")
    return current


def drain_table(gate, drain, source_current):
    """Drain current on a grid of gate and drain voltage from a two-level DC sweep.

    The gate is the inner sweep. At each drain step the current with the gate at 0 V, which
    holds R_L's current and the off devices' leakage, is taken out.
    """
    gate = np.asarray(gate, dtype=float)
    drain = np.asarray(drain, dtype=float)
    current = np.asarray(source_current, dtype=float)
    restarts = np.flatnonzero(np.diff(gate) < 0)
    steps = restarts[0] + 1 if restarts.size else gate.size
    if gate.size != drain.size or gate.size != current.size or steps < 3 or gate.size % steps:
        raise MeasurementError("the gate and drain sweep is not a whole grid")
    gate_axis = gate[:steps]
    drain_axis = drain.reshape(-1, steps)[:, 0]
    if np.any(np.diff(drain_axis) <= 0) or not np.allclose(gate.reshape(-1, steps), gate_axis):
        raise MeasurementError("the gate and drain sweep does not rise on a grid")
    table = -(current.reshape(-1, steps) - current.reshape(-1, steps)[:, :1])
    if not np.all(np.isfinite(table)):
        raise MeasurementError("the gate and drain sweep holds a current that is not finite")
    return gate_axis, drain_axis, table.T


def transconductance(gate, current):
    return np.gradient(np.asarray(current, dtype=float), np.asarray(gate, dtype=float))


def attenuation(level_high, level_low, share_high, share_low):
    """Share of the rf voltage at a gate, straight between the shares at its two held levels."""
    if not level_high > level_low:
        raise MeasurementError("the held high gate level is not above the low one")

    def share(gate):
        return np.interp(gate, [level_low, level_high], [share_low, share_high])
    return share


def conversion_waveform(gate, current, share, positive, negative):
    """Transconductance from rf to the differential current over the LO period, small signal."""
    gm = transconductance(gate, current)
    return (share(positive) * np.interp(positive, gate, gm)
            - share(negative) * np.interp(negative, gate, gm))


def commutation(waveform, held):
    """First harmonic of the conversion waveform against its held value."""
    if not held > 0:
        raise MeasurementError("the held transconductance is not positive")
    return abs(fundamental(waveform)) / held


# ------------------------------------------------------------------------------
# Model LO
# ------------------------------------------------------------------------------

def bench_lo(vdd, points=POINTS_A_PERIOD * 4, edge=LO_EDGE_S):
    """lo_0 - lo_180 of the bench's LO sources over one period: +-vdd with linear edges."""
    period = 1 / LO_HZ
    phase = np.arange(points) / points * period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (2 * (rise - fall) - 1)


def model_commutation(v_lo, lo):
    return abs(fundamental(np.tanh(lo / v_lo)))


def solve_v_lo(target, lo, lowest=1e-4):
    """v_lo at which the model's tanh has the transistors' commutation, by bisection in log.

    A target above what the sharpest tanh reaches returns the lowest v_lo and the gain factor
    that makes up the rest.
    """
    if not 0 < target < 4 / np.pi * 1.001:
        raise MeasurementError(f"a commutation of {target:.4f} is outside 0 to 4/pi")
    sharpest = model_commutation(lowest, lo)
    if target >= sharpest:
        return lowest, target / sharpest
    low, high = np.log(lowest), np.log(10 * np.max(np.abs(lo)) + 1)
    if model_commutation(np.exp(high), lo) > target:
        raise MeasurementError(f"no v_lo gives a commutation as low as {target:.4f}")
    for _ in range(80):
        middle = (low + high) / 2
        if model_commutation(np.exp(middle), lo) > target:
            low = middle
        else:
            high = middle
    return float(np.exp((low + high) / 2)), 1.0


# ------------------------------------------------------------------------------
# Output node
# ------------------------------------------------------------------------------

def output_admittance(impedance, frequency):
    """r_eff and c_out of one output from its impedance at the IF."""
    admittance = 1 / complex(impedance)
    if not admittance.real > 0:
        raise MeasurementError(f"the output impedance {impedance:.4g} has no positive conductance")
    if not admittance.imag >= 0:
        raise MeasurementError(f"the output impedance {impedance:.4g} is inductive at the IF")
    return 1 / admittance.real, admittance.imag / (2 * np.pi * frequency)


def filter_load(r_eff, c_out, filter_ohm, filter_farad, frequency):
    """Share of the open output voltage that reaches a filter input of filter_ohm and filter_farad."""
    loaded = 1 / (1 / r_eff + 1 / filter_ohm + 2j * np.pi * frequency * (c_out + filter_farad))
    return abs(loaded) / r_eff


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def if_grid(points=POINTS_A_PERIOD):
    """One IF period, which holds a whole number of LO and RF periods."""
    periods = int(round(LO_HZ / IF_HZ))
    return np.arange(periods * points) / (points * LO_HZ), periods


def loaded_if_voltage(amplitude, grid, share, positive, negative, common, load):
    """Differential IF voltage of pair A into its load, with each drain swinging with the IF.

    grid is (gate axis, drain axis, drain current table). The drains of A1 and A2 sit at the
    common mode plus and minus half the IF voltage. The voltage keeps the phase that it has with
    the drains held, and its size is the root of load times the IF current less itself. The
    LO-only current at each drain level is taken out, because its drain dependence is the
    devices' output conductance, which the load already holds.
    """
    gate_axis, drain_axis, table = grid
    current = RegularGridInterpolator((gate_axis, drain_axis), table, bounds_error=False, fill_value=None)
    time, periods = if_grid(len(positive))
    positive = np.tile(positive, periods)
    negative = np.tile(negative, periods)
    rf = amplitude * np.cos(2 * np.pi * RF_HZ * time)
    carrier = np.exp(1j * 2 * np.pi * IF_HZ * time)

    def if_current(voltage):
        swing = np.real(voltage * carrier) / 2
        drain_p = np.clip(common + swing, drain_axis[0], drain_axis[-1])
        drain_n = np.clip(common - swing, drain_axis[0], drain_axis[-1])
        difference = (current(np.column_stack([positive + share(positive) * rf, drain_p]))
                      - current(np.column_stack([positive, drain_p]))
                      - current(np.column_stack([negative + share(negative) * rf, drain_n]))
                      + current(np.column_stack([negative, drain_n])))
        return 2 * np.mean(difference / carrier)

    held = if_current(0j)
    if not abs(held) > 0:
        raise MeasurementError(f"no IF current at an rf amplitude of {amplitude:.4g} V")
    direction = -held / abs(held)

    def excess(size):
        return load * abs(if_current(size * direction)) - size
    top = load * abs(held)
    while excess(top) > 0:
        top *= 2
        if top > 100 * load * abs(held):
            raise MeasurementError(f"the IF voltage at an rf amplitude of {amplitude:.4g} V has no root")
    return float(brentq(excess, 0, top, xtol=1e-9 * top, rtol=1e-10))


def model_if_voltage(amplitude, gain, v_sat, v_lo, lo):
    """IF amplitude of the model's open output, v_sat tanh(gain v_rf tanh(v_lo / V_lo) / v_sat)."""
    time, periods = if_grid(len(lo))
    product = gain * amplitude * np.cos(2 * np.pi * RF_HZ * time) * np.tile(np.tanh(lo / v_lo), periods)
    output = v_sat * np.tanh(product / v_sat)
    return abs(2 * np.mean(output * np.exp(-2j * np.pi * IF_HZ * time)))


def compression_point(response, lowest=1e-4, highest=2.0, drop_db=1.0, ratio=1.25):
    """rf amplitude at which response(amplitude) / amplitude falls drop_db below its small-signal value.

    The amplitude rises in steps of ratio from lowest until the drop is passed, so no amplitude
    far beyond the point is asked for, and the point is then found by bisection in log.
    """
    reference = response(lowest) / lowest
    if not reference > 0:
        raise MeasurementError("the small-signal response is zero")

    def drop(amplitude):
        return 20 * np.log10(reference / (response(amplitude) / amplitude))
    low = lowest
    while drop(low * ratio) < drop_db:
        low *= ratio
        if low * ratio > highest:
            raise MeasurementError(f"the response is {drop(low):.2f} dB down at {low:.3g} V, short of {drop_db} dB")
    low, high = np.log(low), np.log(low * ratio)
    for _ in range(40):
        middle = (low + high) / 2
        if drop(np.exp(middle)) < drop_db:
            low = middle
        else:
            high = middle
    return float(np.exp((low + high) / 2))


def pin_to_available_dbm(amplitude, input_farad):
    """Available power of the source that gives this rf amplitude at the pin, behind 50 ohm and the pad."""
    divider = abs(1 + 2j * np.pi * RF_HZ * SOURCE_OHM * (PAD_FARAD + input_farad))
    return float(available_dbm(amplitude * divider))


def solve_v_sat(amplitude_1db, gain, v_lo, lo):
    """v_sat that puts the model's 1 dB point at the core's rf amplitude.

    The model's point scales with v_sat / gain, so one point found at v_sat = 1 V sets it.
    """
    unit = compression_point(lambda amplitude: model_if_voltage(amplitude, gain, 1.0, v_lo, lo),
                             highest=50.0 / gain)
    return amplitude_1db / unit


# ------------------------------------------------------------------------------
# Two-tone intercept
# ------------------------------------------------------------------------------

def intercept_dbm(power_dbm, fundamental_amplitude, product_amplitude):
    """Input intercept of third order from one two-tone step, power of each tone."""
    if not (fundamental_amplitude > 0 and product_amplitude > 0):
        raise MeasurementError("a two-tone step has no fundamental or no third-order product")
    if product_amplitude >= fundamental_amplitude:
        raise MeasurementError("the third-order product is not below the fundamental")
    return float(power_dbm + 10 * np.log10(fundamental_amplitude / product_amplitude))
