# ==============================================================================
# post.py  figures of the benches from their raw files
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import compression, drive, gate_bias, iq, noise, raw, tone
from .tone import IF_HZ, LO_HZ, RF_HZ, WINDOW_S, MeasurementError

# ------------------------------------------------------------------------------
# Bench timing, as the decks set it
# ------------------------------------------------------------------------------

NS = 1e-9

CONVERSION_START  = 40 * NS
MISMATCH_START    = 40 * NS
MISMATCH_OFFSET   = 95 * NS
COMPRESSION_FIRST = 40 * NS
COMPRESSION_STEP  = 55 * NS

# one gate of pair A and one of pair B
GATES             = ("v(xdut.gia1)", "v(xdut.gib1)")
LO_BUFFER_OUTPUTS = ("lo_ip", "lo_in", "lo_qp", "lo_qn")


def emit(name, value, unit=""):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}" + (f"  ({unit})" if unit else ""))


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is not set to a number") from None


def channel(plot, positive, negative, start, length=WINDOW_S, label=""):
    """Differential IF tone of one channel over the window, after the drift check."""
    time = plot.scale
    difference = plot[positive] - plot[negative]
    tone.check_steady(time, difference, IF_HZ, start, length, label)
    return tone.tone(time, difference, IF_HZ, start, length)


def window_mean(time, values, start, length):
    grid, sampled = tone.resample(time, values, start, length)
    return float(sampled.mean())


def printed_values(log):
    """The 'name = number' lines of a run log."""
    if not log.is_file():
        raise MeasurementError(f"{log}: no run log")
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", log.read_text(errors="replace")):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def conversion(folder):
    plot = raw.read_plot(folder / "conversion.raw", "tran")
    time, start = plot.scale, CONVERSION_START
    rf = tone.tone(time, plot["v(rf)"], RF_HZ, start)
    tone_i = channel(plot, "v(bb_ip)", "v(bb_in)", start, label="I channel")
    tone_q = channel(plot, "v(bb_qp)", "v(bb_qn)", start, label="Q channel")

    emit("gain_db", tone.db(tone_i / rf))
    emit("gain_db", tone.db(tone_q / rf))
    emit("quadrature_deg", iq.quadrature_deg(tone_i, tone_q))
    emit("supply_ma", -window_mean(time, plot["i(vsup)"], start, WINDOW_S) * 1e3)
    for positive, negative in (("v(bb_ip)", "v(bb_in)"), ("v(bb_qp)", "v(bb_qn)")):
        emit("output_cm_v", window_mean(time, (plot[positive] + plot[negative]) / 2, start, WINDOW_S))
    emit("lo_buffer_ma", window_mean(time, plot["lo_buffer_supply"], start, WINDOW_S) * 1e3)

    outputs = [plot[f"v(xdut.{name})"] for name in LO_BUFFER_OUTPUTS]
    emit("lo_swing_pct", 100 * drive.lowest_swing(time, outputs, start, WINDOW_S) / supply_volts())
    for gate in GATES:
        emit("gate_swing_v", drive.peak_to_peak(time, plot[gate], start, WINDOW_S))
    for gate in GATES:
        emit("gate_high_v", drive.high_above_mean(time, plot[gate], start, WINDOW_S))
    emit("lo_edge_ps", drive.rise_ps(time, plot[GATES[0]], start, WINDOW_S))


def compression_bench(folder):
    plot = raw.read_plot(folder / "compression.raw", "tran")
    time = plot.scale
    steps = int((time[-1] - COMPRESSION_FIRST) / COMPRESSION_STEP + 1e-6) + 1
    if steps < 3:
        raise MeasurementError(f"the record holds {steps} power steps, too few for a reference and a bracket")

    powers, gains = [], {"I": [], "Q": []}
    for step in range(steps):
        start = COMPRESSION_FIRST + step * COMPRESSION_STEP
        if start + WINDOW_S > time[-1] * (1 + 1e-9):
            break
        emf = tone.tone(time, plot["v(emf)"], RF_HZ, start)
        rf = tone.tone(time, plot["v(rf)"], RF_HZ, start)
        powers.append(compression.available_dbm(abs(emf)))
        for name, positive, negative in (("I", "v(bb_ip)", "v(bb_in)"), ("Q", "v(bb_qp)", "v(bb_qn)")):
            tone_if = tone.tone(time, plot[positive] - plot[negative], IF_HZ, start)
            gains[name].append(tone.db(tone_if / rf))

    # the first step is the small-signal reference, far below compression
    if powers[0] > powers[1] - 10:
        raise MeasurementError(f"the reference step at {powers[0]:.1f} dBm is within 10 dB of the sweep's "
                               f"first step at {powers[1]:.1f} dBm, so it is not small-signal")
    for name in ("I", "Q"):
        point = compression.p1db(powers[1:], gains[name][1:], gains[name][0])
        emit("p1db_dbm", point)
    emit("reference_dbm", powers[0])


def mismatch(folder):
    plot = raw.read_plot(folder / "mismatch.raw", "tran")
    time = plot.scale
    offset_length = 50 / LO_HZ
    for name, positive, negative in (("offset_i_mv", "v(bb_ip)", "v(bb_in)"), ("offset_q_mv", "v(bb_qp)", "v(bb_qn)")):
        emit(name, window_mean(time, plot[positive] - plot[negative], MISMATCH_OFFSET, offset_length) * 1e3)

    rf = tone.tone(time, plot["v(rf)"], RF_HZ, MISMATCH_START)
    tone_i = channel(plot, "v(bb_ip)", "v(bb_in)", MISMATCH_START, label="I channel")
    tone_q = channel(plot, "v(bb_qp)", "v(bb_qn)", MISMATCH_START, label="Q channel")
    emit("iq_gain_db", iq.gain_mismatch_db(tone.db(tone_i / rf), tone.db(tone_q / rf)))
    emit("iq_phase_deg", iq.quadrature_deg(tone_i, tone_q) - 90)


def noise_bench(folder):
    plot = raw.read_plot(folder / "noise.raw", "tran")
    printed = printed_values(folder / "run.log")
    wanted = ["noise_i_state1", "noise_i_state2", "rg_i_state1", "rg_i_state2"]
    if missing := [name for name in wanted if name not in printed]:
        raise MeasurementError(f"the run log lacks {', '.join(missing)}")

    emf = tone.tone(plot.scale, plot["v(emf)"], RF_HZ, CONVERSION_START)
    tone_i = channel(plot, "v(bb_ip)", "v(bb_in)", CONVERSION_START, label="I channel")
    states = [printed["noise_i_state1"], printed["noise_i_state2"]]
    emit("nf_dsb_db", noise.nf_dsb_db(states, abs(tone_i / emf)))
    emit("rg_share_pct", 100 * noise.share([printed["rg_i_state1"], printed["rg_i_state2"]], states))
    emit("source_gain_db", tone.db(tone_i / emf))


def gate_bias_bench(folder):
    plot = raw.read_plot(folder / "gate_bias.raw")
    if len(plot.names) != 3:
        raise MeasurementError(f"gate_bias.raw holds {', '.join(plot.names)}, not a scale, an offset and a current")
    swing = gate_bias.LO_SHARE * supply_volts() / 2
    emit("gate_shift_mv", gate_bias.gate_shift(plot.data[1].real, plot.data[2].real, swing) * 1e3)


BENCHES = {
    "conversion":  conversion,
    "compression": compression_bench,
    "mismatch":    mismatch,
    "noise":       noise_bench,
    "gate_bias":   gate_bias_bench,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m farlow.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](run_folder())
    except (MeasurementError, raw.RawFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
