# ==============================================================================
# bench.py  model bench: fit, model against transistors, linearity
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farlow import compression, iq, raw, tone                    # noqa: E402
from farlow.post import CONVERSION_START, emit, channel           # noqa: E402
from farlow.tone import IF_HZ, LO_HZ, MeasurementError            # noqa: E402
from model import fit                                             # noqa: E402

MODEL  = ROOT / "model"
BENCH  = ROOT / "bench"

DRIVE_END      = 16e-9
DRIVE_PERIODS  = 8
MODEL_START    = 30e-9
REFERENCE_DBM  = -40.0
TWO_TONE_DBM   = -20.0
TWO_TONE_HZ    = tone.RF_HZ + 10e6
TWO_TONE_S     = 100e-9
NGSPICE_S      = 1200
OUTPUT_PHASES  = 8
REFERENCE_V    = 0.55
FILTER_OHM     = 40e3
FILTER_FARAD   = 0.5e-12

CHANNELS = {
    "i": {"pair": ("gia1", "gia2"), "gates": ("ia1", "ia2", "ib1", "ib2"), "outputs": ("bb_ip", "bb_in"),
          "sources": ("v_ip", "v_in")},
    "q": {"pair": ("gqa1", "gqa2"), "gates": ("qa1", "qa2", "qb1", "qb2"), "outputs": ("bb_qp", "bb_qn"),
          "sources": ("v_qp", "v_qn")},
}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as missing:
        raise MeasurementError(f"the model bench runs under signoff, which sets {missing}") from None
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    return folder, vdd, header, netlist


def ngspice(folder, deck, product):
    log = folder / (Path(deck).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck} ran past {NGSPICE_S} s") from None
    log.write_text(done.stdout + done.stderr)
    failed = re.search(r"(?im)^.*(error|singular matrix|timestep too small|no convergence).*$",
                       done.stdout + done.stderr)
    if done.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {done.returncode}"
        raise MeasurementError(f"{deck}: {reason} (see {log})")
    for name in product:
        if not (folder / name).is_file():
            raise MeasurementError(f"{deck} wrote no {name} (see {log})")


def write_params(path, values):
    lines = [f".param {name}={value:.9g}" for name, value in values.items()]
    path.write_text("* written by model/bench.py\n" + "\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def held():
    """Parameter name, node and choke instance in frozen.spice of every node that the frozen runs hold."""
    for channel_ in CHANNELS.values():
        for gate in channel_["gates"]:
            yield f"held_g{gate}", f"g{gate}", f"xh{gate}"
            yield f"held_r_{gate}", f"xgate_{gate}.r", f"xhr{gate}"
            yield f"held_rg_{gate}", f"xgate_{gate}.rg", f"xhg{gate}"


def drive_run(folder):
    write_params(folder / "levels.spice", {"output_cm": REFERENCE_V})
    ngspice(folder, "drive.sp", ["drive.raw"])
    plot = raw.read_plot(folder / "drive.raw", "tran")
    time = plot.scale

    def period(name):
        return fit.one_period(fit.last_periods(time, plot[name], DRIVE_END, DRIVE_PERIODS)[1], DRIVE_PERIODS)

    found = {"offset_current": {}, "gates": {}, "held": {}, "period": {}}
    for key, node, _ in held():
        found["period"][key] = period(f"v({node})")
    for name in ("lo_0", "lo_90"):
        found["period"][name] = period(f"v({name})")
    for name, channel_ in CHANNELS.items():
        first, second = (found["period"][f"held_{gate}"] for gate in channel_["pair"])
        moment = fit.held_index(first, second)
        for gate in channel_["gates"]:
            for key in (f"held_g{gate}", f"held_r_{gate}", f"held_rg_{gate}"):
                found["held"][key] = found["period"][key][moment]
        found["gates"][name] = (first, second)
        positive, negative = (period(f"i({source})") for source in channel_["sources"])
        found["offset_current"][name] = float(np.mean(positive - negative))
    return found


def output_run(folder, drive, vdd, phases=OUTPUT_PHASES):
    """Output admittance and common mode at phases spread over the LO period, averaged.

    The output node's time constant is several LO periods, so at the IF it sees the mean of
    the devices' conductance over the period, not that of one phase.
    """
    write_params(folder / "levels.spice", {**drive["held"], "output_cm": REFERENCE_V})
    points = len(drive["period"]["lo_0"])
    script = ["*ng_script"]
    for phase in range(phases):
        moment = phase * points // phases
        for key, _, instance in held():
            script.append(f"alter v.{instance}.v_level dc = {drive['period'][key][moment]:.9g}")
        for source, name, inverse in (("v_lo0", "lo_0", False), ("v_lo180", "lo_0", True),
                                      ("v_lo90", "lo_90", False), ("v_lo270", "lo_90", True)):
            high = (drive["period"][name][moment] > vdd / 2) != inverse
            script.append(f"alter {source} dc = {vdd if high else 0:.6g}")
        script += ["op", f"write output_op_{phase}.raw v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)",
                   "ac lin 1 20meg 20meg", f"write output_ac_{phase}.raw v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)"]
    (folder / "phases.control").write_text("\n".join(script) + "\n")
    ngspice(folder, "output.sp", [f"output_ac_{phase}.raw" for phase in range(phases)])

    found = {name: {"common": [], "admittance": []} for name in CHANNELS}
    for phase in range(phases):
        operating = raw.read_plot(folder / f"output_op_{phase}.raw")
        small = raw.read_plot(folder / f"output_ac_{phase}.raw", "ac")
        for name, channel_ in CHANNELS.items():
            positive, negative = channel_["outputs"]
            found[name]["common"].append((operating[f"v({positive})"][0].real
                                          + operating[f"v({negative})"][0].real) / 2)
            found[name]["admittance"].append(1 / (small[f"v({positive})"][0] - small[f"v({negative})"][0]))
    for name in CHANNELS:
        r_eff, c_out = fit.output_admittance(1 / np.mean(found[name]["admittance"]), IF_HZ)
        found[name] = {"common": float(np.mean(found[name]["common"])), "r_eff": r_eff, "c_out": c_out}
    return found


def coupler_run(folder, held, output):
    write_params(folder / "levels.spice", {**held, "output_cm_i": output["i"]["common"],
                                           "output_cm_q": output["q"]["common"]})
    ngspice(folder, "coupler.sp", ["coupler.raw"])
    plot = raw.read_plot(folder / "coupler.raw", "ac")
    found = {"c_in": abs(plot["i(v_rf)"][0].imag) / (2 * np.pi * tone.RF_HZ)}
    for name, channel_ in CHANNELS.items():
        positive, negative = channel_["sources"]
        high, low = channel_["pair"]
        found[name] = {"g_on": abs(plot[f"i({positive})"][0] - plot[f"i({negative})"][0]),
                       "share_high": abs(plot[f"v({high})"][0]), "share_low": abs(plot[f"v({low})"][0])}
    return found


def device_run(folder):
    ngspice(folder, "device.sp", ["device.raw", "device_drain.raw"])
    plot = raw.read_plot(folder / "device.raw")
    gate = plot.scale.real
    sweep = raw.read_plot(folder / "device_drain.raw")
    return {"i": (gate, fit.drain_current(gate, plot["i(v_ip)"].real)),
            "q": (gate, fit.drain_current(gate, plot["i(v_qp)"].real)),
            "grid": fit.drain_table(sweep.scale.real, sweep["v(bb_ip)"].real, sweep["i(v_ip)"].real)}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_model(vdd, drive, output, coupler, device):
    lo = fit.bench_lo(vdd)
    r_eff = np.mean([output[name]["r_eff"] for name in CHANNELS])
    c_out = np.mean([output[name]["c_out"] for name in CHANNELS])
    load = r_eff * fit.filter_load(r_eff, c_out, FILTER_OHM, FILTER_FARAD, IF_HZ)
    parts = {}
    for name in CHANNELS:
        gate, current = device[name]
        positive, negative = drive["gates"][name]
        high, low = (drive["held"][f"held_{pair}"] for pair in CHANNELS[name]["pair"])
        share = fit.attenuation(high, low, coupler[name]["share_high"], coupler[name]["share_low"])
        waveform = fit.conversion_waveform(gate, current, share, positive, negative)
        held = float(fit.conversion_waveform(gate, current, share, np.array([high]), np.array([low]))[0])
        amplitude_1db = fit.compression_point(
            lambda amplitude: fit.loaded_if_voltage(amplitude, device["grid"], share, positive, negative,
                                                    output[name]["common"], load))
        parts[name] = {"commutation": fit.commutation(waveform, held), "amplitude_1db": amplitude_1db,
                       "g_on": coupler[name]["g_on"], "share": coupler[name]["share_high"]}

    commutation = np.mean([parts[name]["commutation"] for name in CHANNELS])
    v_lo, extra = fit.solve_v_lo(commutation, lo)
    gm = extra * np.mean([parts[name]["g_on"] for name in CHANNELS])
    amplitude_1db = np.mean([parts[name]["amplitude_1db"] for name in CHANNELS])
    v_sat = fit.solve_v_sat(amplitude_1db, gm * r_eff, v_lo, lo)
    card = {
        "gm": gm, "v_lo": v_lo, "r_eff": r_eff, "c_out": c_out, "v_sat": v_sat,
        "offset_i": drive["offset_current"]["i"] * r_eff, "offset_q": drive["offset_current"]["q"] * r_eff,
        "cm_shift": np.mean([output[name]["common"] for name in CHANNELS]) - REFERENCE_V,
        "c_in": coupler["c_in"],
    }
    core_p1db = fit.pin_to_available_dbm(amplitude_1db, coupler["c_in"])
    parts["filter_load"] = fit.filter_load(r_eff, card["c_out"], FILTER_OHM, FILTER_FARAD, IF_HZ)
    parts["commutation"] = fit.model_commutation(v_lo, lo)
    return card, parts, core_p1db


def write_card(folder, card):
    values = " ".join(f"{name}={value:.9g}" for name, value in card.items())
    (folder / "card.spice").write_text("* written by model/bench.py from the block runs\n"
                                       f".model farlow_model farlow_mixer_va {values}\n")


# ------------------------------------------------------------------------------
# Whole circuit, transistors and model
# ------------------------------------------------------------------------------

def transistor_deck(folder):
    """bench/conversion.sp on the configured netlists, with its includes made absolute."""
    lines = (BENCH / "conversion.sp").read_text().splitlines()
    body = ["* farlow-mixer model bench, conversion gain on the transistors",
            ".include header.spice", ".include cells.spice"]
    for line in lines[1:]:
        if re.match(r"(?i)^\.param\s+vdd\s*=", line) or re.match(r"(?i)^\.end\s*$", line):
            continue
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        body.append(f".include {(BENCH / include.group(1)).resolve()}" if include else line)
    (folder / "transistors.sp").write_text("\n".join(body + [".end", ""]))


def gains(plot, start):
    rf = tone.tone(plot.scale, plot["v(rf)"], tone.RF_HZ, start)
    tone_i = channel(plot, "v(bb_ip)", "v(bb_in)", start, label="I channel")
    tone_q = channel(plot, "v(bb_qp)", "v(bb_qn)", start, label="Q channel")
    return tone.db(tone_i / rf), tone.db(tone_q / rf), iq.quadrature_deg(tone_i, tone_q)


def compression_sweep(folder, around_dbm):
    powers = [REFERENCE_DBM] + list(np.arange(around_dbm - 9, around_dbm + 7.5, 1.5))
    amplitudes = " ".join(f"{compression.emf_amplitude(power):.9g}" for power in powers)
    (folder / "sweep.control").write_text(f"*ng_script\ncompose amplitudes values {amplitudes}\n")
    ngspice(folder, "model_compression.sp", [f"compression_{index}.raw" for index in range(len(powers))])
    table = []
    for index, power in enumerate(powers):
        plot = raw.read_plot(folder / f"compression_{index}.raw", "tran")
        gain_i, gain_q, _ = gains(plot, MODEL_START)
        table.append((power, gain_i, gain_q))
    table = np.array(table)
    with open(folder / "compression_model.csv", "w") as out:
        out.write("available_dbm,gain_i_db,gain_q_db\n")
        for power, gain_i, gain_q in table[1:]:
            out.write(f"{power:.3f},{gain_i:.5f},{gain_q:.5f}\n")
    return [compression.p1db(table[1:, 0], table[1:, column], table[0, column]) for column in (1, 2)]


def two_tone(folder):
    ngspice(folder, "model_two_tone.sp", ["two_tone.raw"])
    plot = raw.read_plot(folder / "two_tone.raw", "tran")
    time = plot.scale
    low_product = 2 * (tone.RF_HZ - LO_HZ) - (TWO_TONE_HZ - LO_HZ)
    high_product = 2 * (TWO_TONE_HZ - LO_HZ) - (tone.RF_HZ - LO_HZ)
    intercepts = []
    for positive, negative in (("v(bb_ip)", "v(bb_in)"), ("v(bb_qp)", "v(bb_qn)")):
        output = plot[positive] - plot[negative]

        def amplitude(frequency):
            return abs(tone.tone(time, output, frequency, MODEL_START, TWO_TONE_S))
        lower = fit.intercept_dbm(TWO_TONE_DBM, amplitude(tone.RF_HZ - LO_HZ), amplitude(low_product))
        upper = fit.intercept_dbm(TWO_TONE_DBM, amplitude(TWO_TONE_HZ - LO_HZ), amplitude(high_product))
        intercepts.append((lower + upper) / 2)
    return intercepts


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(arguments):
    """The whole bench, or with 'fit' the fit and the model's own conversion run alone."""
    if arguments not in ([], ["fit"]):
        raise MeasurementError(f"unknown arguments {' '.join(arguments)}; the bench takes none or 'fit'")
    folder, vdd, header, netlist = environment()
    if header.parent != folder:
        shutil.copy(header, folder / "header.spice")
    if netlist.parent != folder:
        shutil.copy(netlist, folder / "cells.spice")
    for source in ("drive.sp", "output.sp", "coupler.sp", "device.sp", "frozen.spice",
                   "model_rig.spice", "model_conversion.sp", "model_compression.sp", "model_two_tone.sp"):
        shutil.copy(MODEL / source, folder / source)
    shutil.copy(BENCH / "fixtures.spice", folder / "fixtures.spice")
    shutil.copy(ROOT / "spice" / "farlow_mixer.spice", folder / "farlow_mixer.spice")

    drive = drive_run(folder)
    output = output_run(folder, drive, vdd)
    coupler = coupler_run(folder, drive["held"], output)
    device = device_run(folder)
    card, parts, core_p1db = fit_model(vdd, drive, output, coupler, device)
    write_card(folder, card)

    emit("gm_ms", card["gm"] * 1e3)
    emit("v_lo_mv", card["v_lo"] * 1e3)
    emit("r_eff_kohm", card["r_eff"] * 1e-3)
    emit("c_out_ff", card["c_out"] * 1e15)
    emit("v_sat_v", card["v_sat"])
    emit("c_in_ff", card["c_in"] * 1e15)
    emit("output_cm_v", REFERENCE_V + card["cm_shift"])
    for name in CHANNELS:
        emit("offset_mv", card[f"offset_{name}"] * 1e3)
    for name in CHANNELS:
        emit("gate_share", parts[name]["share"])
    for name in CHANNELS:
        emit("device_gm_ms", parts[name]["g_on"] / parts[name]["share"] * 1e3)
    emit("commutation", parts["commutation"])
    emit("filter_load_db", 20 * np.log10(parts["filter_load"]))
    emit("budget_gain_db", 20 * np.log10(card["gm"] * parts["commutation"] / 2 * card["r_eff"]
                                         * parts["filter_load"]))
    emit("core_p1db_dbm", core_p1db)

    ngspice(folder, "model_conversion.sp", ["model_conversion.raw"])
    model = gains(raw.read_plot(folder / "model_conversion.raw", "tran"), MODEL_START)
    if arguments == ["fit"]:
        for index in (0, 1):
            emit("gain_db", model[index])
        return

    transistor_deck(folder)
    ngspice(folder, "transistors.sp", ["conversion.raw"])
    transistors = gains(raw.read_plot(folder / "conversion.raw", "tran"), CONVERSION_START)

    for index in (0, 1):
        emit("transistor_gain_db", transistors[index])
    for index in (0, 1):
        emit("gain_db", model[index])
    for index in (0, 1):
        emit("gain_error_db", model[index] - transistors[index])
    emit("quadrature_deg", model[2])

    for point in compression_sweep(folder, core_p1db):
        emit("p1db_dbm", point)
    for point in two_tone(folder):
        emit("iip3_dbm", point)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, raw.RawFileError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
