# ==============================================================================
# post.py  figures of the benches from their raw files
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import compression, drive, gate_bias, iq, noise, raw, settle, tone
from .tone import IF_HZ, LO_HZ, RF_HZ, WINDOW_S, MeasurementError

# ------------------------------------------------------------------------------
# Bench timing, as the decks set it
# ------------------------------------------------------------------------------

NS = 1e-9

CONVERSION_START   = 40 * NS
MISMATCH_START     = 60 * NS
MISMATCH_OFFSET    = 25 * NS
OFFSET_PERIODS     = 36
COMPRESSION_FIRST  = 40 * NS
COMPRESSION_STEP   = 55 * NS
STARTUP_RAMP       = 0.0
STARTUP_ENABLE_OFF = 20e-6
STARTUP_ENABLE     = 26e-6
STARTUP_END        = 29.8e-6
STARTUP_PERIODS    = 24
STARTUP_SLOW       = 20
GATE_TOLERANCE     = 10e-3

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
    emit("iq_gain_db", iq.gain_mismatch_db(tone.db(tone_i / rf), tone.db(tone_q / rf)))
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


def compression_steps(path):
    """Available power and I and Q gain of every whole step of a compression record, the reference first."""
    plot = raw.read_plot(path, "tran")
    time = plot.scale
    starts = compression.step_starts(time[-1], COMPRESSION_FIRST, COMPRESSION_STEP, WINDOW_S)
    if len(starts) < 3:
        raise MeasurementError(f"the record holds {len(starts)} power steps, too few for a reference and a bracket")

    powers, gains = [], {"I": [], "Q": []}
    for start in starts:
        emf = tone.tone(time, plot["v(emf)"], RF_HZ, start)
        rf = tone.tone(time, plot["v(rf)"], RF_HZ, start)
        powers.append(compression.available_dbm(abs(emf)))
        for name, positive, negative in (("I", "v(bb_ip)", "v(bb_in)"), ("Q", "v(bb_qp)", "v(bb_qn)")):
            tone_if = tone.tone(time, plot[positive] - plot[negative], IF_HZ, start)
            gains[name].append(tone.db(tone_if / rf))
    return np.array(powers), {name: np.array(values) for name, values in gains.items()}


def compression_bench(folder):
    powers, gains = compression_steps(folder / "compression.raw")

    # the first step is the small-signal reference, far below compression
    if powers[0] > powers[1] - 10:
        raise MeasurementError(f"the reference step at {powers[0]:.1f} dBm is within 10 dB of the sweep's "
                               f"first step at {powers[1]:.1f} dBm, so it is not small-signal")
    for name in ("I", "Q"):
        point = compression.p1db(powers[1:], gains[name][1:], gains[name][0])
        emit("p1db_dbm", point)
    emit("reference_dbm", powers[0])


def offset_figures(time, plot, start=MISMATCH_OFFSET, periods=OFFSET_PERIODS):
    """Both offsets over whole LO periods of a stretch without RF."""
    figures = {}
    for name, positive, negative in (("offset_i_mv", "v(bb_ip)", "v(bb_in)"), ("offset_q_mv", "v(bb_qp)", "v(bb_qn)")):
        figures[name] = iq.window_offset(time, plot[positive] - plot[negative], start, periods / LO_HZ, LO_HZ) * 1e3
    return figures


def gain_figures(time, plot, start=MISMATCH_START):
    """I/Q gain and phase mismatch over one IF period with RF."""
    rf = tone.tone(time, plot["v(rf)"], RF_HZ, start)
    found = {}
    for name, positive, negative in (("I", "v(bb_ip)", "v(bb_in)"), ("Q", "v(bb_qp)", "v(bb_qn)")):
        difference = plot[positive] - plot[negative]
        tone.check_steady(time, difference, IF_HZ, start, WINDOW_S, f"{name} channel")
        found[name] = tone.tone(time, difference, IF_HZ, start)
    return {"iq_gain_db": iq.gain_mismatch_db(tone.db(found["I"] / rf), tone.db(found["Q"] / rf)),
            "iq_phase_deg": iq.quadrature_deg(found["I"], found["Q"]) - 90}


def mismatch_checks(folder):
    """The reference run's figures, and those of each variant prefixed by the variant."""
    reference = raw.read_plot(folder / "mismatch.raw", "tran")
    without_rf = raw.read_plot(folder / "checks_no_rf.raw", "tran")
    fine = raw.read_plot(folder / "checks_fine.raw", "tran")
    figures = offset_figures(reference.scale, reference) | gain_figures(reference.scale, reference)
    figures |= {"no_rf_" + name: value for name, value in offset_figures(without_rf.scale, without_rf).items()}

    # the same stretch of the runs without RF and with it, after the tone has started
    late = {"start": MISMATCH_START, "periods": round(WINDOW_S * LO_HZ)}
    figures |= {"no_rf_late_" + name: value for name, value in offset_figures(without_rf.scale, without_rf, **late).items()}
    figures |= {"rf_late_" + name: value for name, value in offset_figures(reference.scale, reference, **late).items()}
    figures |= {"fine_" + name: value for name, value in
                (offset_figures(fine.scale, fine) | gain_figures(fine.scale, fine)).items()}
    for name, value in figures.items():
        emit(name, value)


MIXER_GATES     = ("ia1", "ia2", "ib1", "ib2", "qa1", "qa2", "qb1", "qb2")
BIAS_PATH_PARTS = ("xmr", "xmt", "xmd1")


def gate_starts(folder, start=MISMATCH_OFFSET, length=OFFSET_PERIODS / LO_HZ):
    """Each gate's distance in volts from the zero of its bias-path current over the window.

    The mean current of the gate's bias-path devices in the main run, over the DC conductance
    that the deck printed, so the transient is checked against the DC points that set its start.
    """
    plot = raw.read_plot(folder / "mismatch.raw", "tran")
    printed = printed_values(folder / "run.log")
    starts = {}
    for gate in MIXER_GATES:
        conductance = printed.get(f"gate_conductance_{gate}_ns")
        if conductance is None or conductance <= 0:
            raise MeasurementError(f"the run log gives no positive gate_conductance_{gate}_ns")
        current = 0
        for part in BIAS_PATH_PARTS:
            name = f"i(@m.xdut.xgate_{gate}.{part}.msky130_fd_pr__nfet_01v8[id])"
            if name not in plot.names:
                raise MeasurementError(f"mismatch.raw holds no {name}")
            current = current + plot[name]
        starts[gate] = window_mean(plot.scale, current, start, length) / (conductance * 1e-9)
    return starts


def mismatch(folder):
    plot = raw.read_plot(folder / "mismatch.raw", "tran")
    for name, value in (gain_figures(plot.scale, plot) | offset_figures(plot.scale, plot)).items():
        emit(name, value)
    starts = gate_starts(folder)
    emit("gate_start_mv", max(starts.values(), key=abs) * 1e3)


# Each sensitivity run: its file, and the figure, channel and step of each of its two steps
SENSITIVITY_RUNS = (
    ("sensitivity_gates.raw",      (("gate_a_i_v_per_v", "I", "gate_step_v"),
                                    ("gate_b_q_v_per_v", "Q", "gate_step_v"))),
    ("sensitivity_thresholds.raw", (("bleeder_i_v_per_v", "I", "vth_step_v"),
                                    ("sink_q_v_per_v", "Q", "vth_step_v"))),
    ("sensitivity_resistors.raw",  (("rl_i_v_per_ohm", "I", "rl_body_ohm"),
                                    ("bleeder_res_q_v_per_ohm", "Q", "bleeder_res_body_ohm"))),
    ("sensitivity_mixed.raw",      (("sink_res_i_v_per_ohm", "I", "sink_res_body_ohm"),
                                    ("gate_a_q_v_per_v", "Q", "gate_step_v"))),
)


def offset_sensitivity(folder):
    """Output offset change per unit step of one instance, against the unstepped run."""
    printed = printed_values(folder / "run.log")
    needed = {step for _, steps in SENSITIVITY_RUNS for _, _, step in steps} | {"res_step"}
    missing = sorted(needed - set(printed))
    if missing:
        raise MeasurementError(f"the run log gives no {', '.join(missing)}")
    plot = raw.read_plot(folder / "mismatch.raw", "tran")
    reference = offset_figures(plot.scale, plot)
    for name in ("rl_body_ohm", "rl_head_ohm", "bleeder_res_body_ohm", "bleeder_res_head_ohm",
                 "sink_res_body_ohm", "sink_res_head_ohm"):
        emit(name, printed[name])

    for raw_name, steps in SENSITIVITY_RUNS:
        plot = raw.read_plot(folder / raw_name, "tran")
        stepped = offset_figures(plot.scale, plot)
        for figure, channel, step_name in steps:
            step = printed[step_name] * (printed["res_step"] if step_name.endswith("_ohm") else 1.0)
            offset = f"offset_{channel.lower()}_mv"
            emit(figure, (stepped[offset] - reference[offset]) * 1e-3 / step)


def noise_phases(folder):
    """Output density of each noise source at each frozen phase, and the pair-A gate levels."""
    levels = raw.read_plot(folder / "noise_levels.raw")
    count = len(levels)
    phases = []
    for index in range(count):
        plot = raw.read_plot(folder / f"noise_phase_{index}.raw", "noise")
        values = {name: float(abs(plot[name][0])) ** 2 for name in noise.leaves(plot.names)}
        total = float(abs(plot["onoise_spectrum"][0])) ** 2
        if abs(sum(values.values()) / total - 1) > 0.01:
            raise MeasurementError(f"at phase {index} the noise sources add up to "
                                   f"{sum(values.values()) / total:.4f} of the output noise")
        phases.append(values)

    # an operating point that went astray shows as one phase far from the rest
    totals = np.array([sum(phase.values()) for phase in phases])
    if np.any(totals > 4 * np.median(totals)) or np.any(totals < np.median(totals) / 4):
        raise MeasurementError(f"the output noise of the phases spans {totals.min():.3g} to {totals.max():.3g} "
                               f"V^2/Hz, more than a factor of 4 from their median")
    return phases, levels["gate_ia1"].real


def noise_bench(folder):
    plot = raw.read_plot(folder / "noise.raw", "tran")
    emf = tone.tone(plot.scale, plot["v(emf)"], RF_HZ, CONVERSION_START)
    tone_i = channel(plot, "v(bb_ip)", "v(bb_in)", CONVERSION_START, label="I channel")
    phases, gate_levels = noise_phases(folder)

    figure, two_state, shares = noise.estimate(phases, abs(tone_i / emf), noise.lo_states(gate_levels))
    emit("nf_dsb_db", figure)
    emit("nf_two_state_db", two_state)
    for group, part in shares.items():
        emit(f"share_{group}_pct", 100 * part)
    emit("source_gain_db", tone.db(tone_i / emf))
    emit("noise_phases", len(phases))


def gate_bias_bench(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no run log")
    text = log.read_text(errors="replace")

    # without RF, with the -18 dBm tone and with the -10 dBm tone
    for prefix, figure in (("", "gate_shift_mv"), ("rf_", "gate_shift_rf_mv"), ("strong_", "gate_shift_strong_mv")):
        offsets = gate_bias.printed_series(text, f"{prefix}offset_mv")
        currents = gate_bias.printed_series(text, f"{prefix}current_pa")
        if offsets.size < 3:
            raise MeasurementError(f"the run log holds {offsets.size} {prefix}offset_mv steps, fewer than three")
        shift_mv, resistance = gate_bias.balance(offsets, currents)
        emit(figure, shift_mv)
        if not prefix:
            emit("rg_mohm", resistance * 1e-3 / 1e-12 / 1e6)

    amplitudes = gate_bias.printed_series(text, "rf_amplitude_mv")
    if amplitudes.size == 0:
        raise MeasurementError("the run log gives no rf amplitude for the tone case")
    emit("rf_amplitude_mv", amplitudes.mean())


def node(plot, name):
    for saved in (f"v({name})", name):
        if saved in plot.names:
            return plot[saved]
    raise MeasurementError(f"the record holds no {name}")


def startup(folder):
    plot = raw.read_plot(folder / "startup.raw", "tran")
    time = plot.scale
    couplers = ("ia1", "ia2", "ib1", "ib2", "qa1", "qa2", "qb1", "qb2")
    gates = {name: node(plot, f"xdut.g{name}") for name in couplers}
    bootstrap = {name: node(plot, f"xdut.xgate_{name}.r") for name in couplers}
    tie = node(plot, "xdut.tie")

    # the supply ramp with the LO held, checked 2 us after the tie releases
    before = time <= STARTUP_ENABLE_OFF
    ramp = settle.check_settled(time[before], {name: values[before] for name, values in gates.items()},
                                {name: values[before] for name, values in bootstrap.items()}, tie[before],
                                STARTUP_RAMP, None, 1 / LO_HZ, STARTUP_PERIODS, GATE_TOLERANCE,
                                supply_volts() / 2)

    # a rising en with the LO running, checked over the last slow periods
    enable = settle.check_settled(time, gates, bootstrap, tie, STARTUP_ENABLE, STARTUP_END, STARTUP_SLOW / LO_HZ,
                                  STARTUP_SLOW, GATE_TOLERANCE, supply_volts() / 2)

    for settled, released, offset in (ramp, enable):
        emit("gate_settle_us", settled * 1e6)
        emit("tie_release_us", released * 1e6)
        emit("gate_offset_mv", offset * 1e3)


def startup_record(folder, name):
    """Last tie release from the start of the run, and each gate against its r and vb_mix at the end."""
    plot = raw.read_plot(folder / f"{name}.raw", "tran")
    time = plot.scale
    released = settle.release_time(time, node(plot, "xdut.tie"), time[0], time[-1], supply_volts() / 2)
    emit("tie_release_us", released * 1e6)

    period = STARTUP_SLOW / LO_HZ
    start = time[-1] - STARTUP_SLOW * period
    level = settle.period_means(time, node(plot, "xdut.vb_mix"), start, period, STARTUP_SLOW).mean()
    emit("vb_mix_v", level)
    emit("check_us", start * 1e6)
    for name in ("ia1", "ia2", "ib1", "ib2", "qa1", "qa2", "qb1", "qb2"):
        gate = settle.period_means(time, node(plot, f"xdut.g{name}"), start, period, STARTUP_SLOW).mean()
        bootstrap = settle.period_means(time, node(plot, f"xdut.xgate_{name}.r"), start, period, STARTUP_SLOW).mean()
        emit(f"g{name}_from_r_mv", (gate - bootstrap) * 1e3)
        emit(f"g{name}_from_vb_mix_mv", (gate - level) * 1e3)


BENCHES = {
    "conversion":         conversion,
    "compression":        compression_bench,
    "mismatch":           mismatch,
    "mismatch_checks":    mismatch_checks,
    "offset_sensitivity": offset_sensitivity,
    "noise":              noise_bench,
    "gate_bias":          gate_bias_bench,
    "startup":            startup,
    "startup_ramp":       lambda folder: startup_record(folder, "startup_ramp"),
    "startup_late_lo":    lambda folder: startup_record(folder, "startup_late_lo"),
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
