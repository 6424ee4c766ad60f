#!/usr/bin/env python3
# ==============================================================================
# budget.py  error budget of gain, noise and offset from a sign-off run
# ==============================================================================

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

GAIN_LIMIT_DB   = 8.0
NOISE_LIMIT_DB  = 18.0
OFFSET_LIMIT_MV = 100.0
NOISE_GROUPS    = ("mixer_flicker", "mixer_thermal", "bleeders", "rl", "rg")

# The budgets of the architecture, against which each part is set
OFFSET_BUDGET_MV = (("mixer devices", 65), ("bleeders", 40), ("gate means, four gates at 3 mV", 32),
                    ("R_L", 10))
OFFSET_CORNERS   = ("tt", "ss_cold", "ff_cold")
BLEEDER_SEGMENTS = 4
GATES            = ("ia1", "ia2", "ib1", "ib2", "qa1", "qa2", "qb1", "qb2")

# ------------------------------------------------------------------------------
# Kit mismatch model (sky130A, models_global.spice and the device subcircuits)
# ------------------------------------------------------------------------------
# Threshold slopes in V um, resistor slopes as a fraction in um and sqrt(um).
# Each instance draws once, whatever its nf, with W the total width.
NFET_VTH_SLOPE     = 3.356e-3
PFET_VTH_SLOPE     = 5.856e-3
POLY_BODY_SLOPE    = 2.060e-2
POLY_HEAD_SLOPE    = 6.300e-2


def nfet_sigma(width, length):
    """Threshold sigma of one nfet_01v8 instance, with the kit's size factor."""
    factor = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
              * (0.001 * 56 / (width * length) + 0.999))
    return NFET_VTH_SLOPE * factor / np.sqrt(width * length)


def pfet_sigma(width, length):
    return PFET_VTH_SLOPE / np.sqrt(width * length)


def poly_sigma(body, head, width, length):
    """Resistance sigma in ohms of one res_high_po instance, body and head drawn apart."""
    return np.hypot(body * POLY_BODY_SLOPE / np.sqrt(width * length), head * POLY_HEAD_SLOPE / np.sqrt(width))


# Mixer device: eight W=4, L=0.25 fingers, each its own instance in the drawn core
MIXER_FINGERS      = 8
MIXER_DEVICE_SIGMA = nfet_sigma(4, 0.25) / np.sqrt(MIXER_FINGERS)


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def printed(path):
    """Every 'name = number' line of a run log, each name with all its values in order."""
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", path.read_text(errors="replace")):
        try:
            found.setdefault(name.lower(), []).append(float(number))
        except ValueError:
            raise BudgetError(f"{path}: '{name} = {number}' is not a number") from None
    return found


def need(values, name, path):
    if name not in values:
        raise BudgetError(f"{path}: no line '{name} = number'")
    return float(np.mean(values[name]))


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "farlow.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + body:
        lines.append("   * - " + str(row[0]))
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def gain_part(run, corner):
    path = run / "spec" / "model" / corner / "command.log"
    values = printed(path)
    share = need(values, "gate_share", path)
    device = need(values, "device_gm_ms", path) * 1e-3
    r_eff = need(values, "r_eff_kohm", path) * 1e3
    commutation = need(values, "commutation", path)
    load_db = need(values, "filter_load_db", path)
    model = need(values, "gain_db", path)
    need(values, "transistor_gain_db", path)
    transistors = min(values["transistor_gain_db"])
    return {
        "share_db": 20 * np.log10(share), "device_db": 20 * np.log10(device * r_eff),
        "device_gm_ms": device * 1e3, "r_eff_kohm": r_eff * 1e-3,
        "commutation_db": 20 * np.log10(commutation / 2), "load_db": load_db,
        "sum_db": 20 * np.log10(share) + 20 * np.log10(device * r_eff) + 20 * np.log10(commutation / 2) + load_db,
        "model_db": model, "transistors_db": transistors,
    }


def noise_part(run, corner):
    """Estimate and shares at a corner, or None where the post step refused the run."""
    path = run / "spec" / "noise" / corner / "post.log"
    if path.is_file() and re.search(r"(?mi)^\s*error", path.read_text(errors="replace")):
        return None
    values = printed(path)
    shares = {group: need(values, f"share_{group}_pct", path) for group in NOISE_GROUPS}
    return need(values, "nf_dsb_db", path), shares


def offset_totals(run):
    """Mean -+ 3 sigma of each offset at each mismatch corner, from the samples whose post step finished.

    A sample whose post step refused its record (an 'error' line) gives signoff no figure, so it
    is left out here too, and the count of samples used is kept.
    """
    found = {}
    for folder in sorted((run / "spec" / "mismatch").glob("*_sample_*")):
        corner = folder.name.split("_sample_")[0]
        log = folder / "post.log"
        if refused(folder):
            found.setdefault(corner, {}).setdefault("refused", 0)
            found[corner]["refused"] += 1
            continue
        values = printed(log)
        for name in ("offset_i_mv", "offset_q_mv"):
            found.setdefault(corner, {}).setdefault(name, []).append(need(values, name, log))
    totals = []
    for corner, parts in sorted(found.items()):
        for name in ("offset_i_mv", "offset_q_mv"):
            values = np.array(parts.get(name, []))
            if values.size < 2:
                totals.append((name[:-3], corner, "not measured", parts.get("refused", 0), values.size))
                continue
            spread = 3 * values.std(ddof=1)
            totals.append((name[:-3], corner, f"{values.mean() - spread:.1f} to {values.mean() + spread:.1f}",
                           parts.get("refused", 0), values.size))
    return totals


def refused(folder):
    """Whether a mismatch sample gave signoff no figure: its post step or its deck stopped on an error.

    A sample with neither a post log nor an error line in its run log is a missing input.
    """
    post = folder / "post.log"
    if post.is_file():
        return bool(re.search(r"(?mi)^\s*error", post.read_text(errors="replace")))
    run = folder / "run.log"
    if run.is_file() and re.search(r"(?m)^error:", run.read_text(errors="replace")):
        return True
    raise BudgetError(f"{post}: no such file")


def sample_folders(run, corner):
    """The mismatch samples at a corner whose post step gave figures, as offset_totals takes them."""
    folders = [folder for folder in sorted((run / "spec" / "mismatch").glob(f"{corner}_sample_*"))
               if not refused(folder)]
    if len(folders) < 2:
        raise BudgetError(f"{run}: fewer than two measured mismatch samples at {corner}")
    return folders


def gate_shift_sigma(run, corner):
    """Pooled sample deviation, in volts, of the gate shifts that each sample's bench found."""
    deviations = []
    for gate in GATES:
        values = []
        for folder in sample_folders(run, corner):
            log = folder / "run.log"
            values.append(need(printed(log), f"gate_shift_{gate}_mv", log))
        deviations.append(np.var(values, ddof=1))
    return float(np.sqrt(np.mean(deviations))) * 1e-3


def offset_spread(run, corner, name):
    values = []
    for folder in sample_folders(run, corner):
        log = folder / "post.log"
        values.append(need(printed(log), name, log))
    values = np.array(values)
    return float(values.mean()), float(values.std(ddof=1)), values.size


def offset_split(sensitivity_run, mismatch_run, corner):
    """Sigma in volts of each part's share of the I and Q offsets, and the measured sigma."""
    path = sensitivity_run / "spec" / "offset_sensitivity" / corner / "post.log"
    values = printed(path)
    figure = lambda name: need(values, name, path)
    shift = gate_shift_sigma(mismatch_run, corner)
    resistor = {part: poly_sigma(figure(f"{part}_body_ohm"), figure(f"{part}_head_ohm"), width, length)
                for part, width, length in (("rl", 5.73, 29.4), ("bleeder_res", 5.73, 12.17), ("sink_res", 5.73, 5.67))}

    split = {}
    for channel, gate_a in (("I", "gate_a_i_v_per_v"), ("Q", "gate_a_q_v_per_v")):
        gates = 2 * (figure(gate_a) ** 2 + figure("gate_b_q_v_per_v") ** 2)
        parts = {
            "mixer devices":    np.sqrt(gates) * MIXER_DEVICE_SIGMA,
            "gate means":       np.sqrt(gates) * shift,
            "bleeders":         np.sqrt(2) * abs(figure("bleeder_i_v_per_v")) * pfet_sigma(640, 0.25),
            "bleeder resistors": np.sqrt(2 * BLEEDER_SEGMENTS) * abs(figure("bleeder_res_q_v_per_ohm"))
                                 * resistor["bleeder_res"],
            "sinks":            np.sqrt(2) * abs(figure("sink_q_v_per_v")) * nfet_sigma(80, 0.5),
            "sink resistors":   np.sqrt(2) * abs(figure("sink_res_i_v_per_ohm")) * resistor["sink_res"],
            "R_L":              np.sqrt(8) * abs(figure("rl_i_v_per_ohm")) * resistor["rl"],
        }
        mean, sigma, count = offset_spread(mismatch_run, corner, f"offset_{channel.lower()}_mv")
        split[channel] = {"parts": parts, "total": float(np.sqrt(sum(value ** 2 for value in parts.values()))),
                          "measured": sigma * 1e-3, "mean": mean * 1e-3, "samples": count,
                          "gain_a": figure(gate_a), "gain_b": figure("gate_b_q_v_per_v")}
    return split, shift


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def offset_section(mismatch_run, sensitivity_run, run_name):
    """The offset totals and their split into parts, as document lines."""
    offsets = offset_totals(mismatch_run)
    text = []
    text += ["Offset",
             "~~~~~~",
             "",
             "The offset rows are the mean and 3 sigma (sample deviation) of fixed-seed mismatch samples"
             " of the whole circuit, taken here from the post step of each sample. A sample whose post"
             " step refused its gain record as unsettled gives signoff no figure for any row, so it is"
             " left out here too, and a corner with such samples is not measured in the rows of"
             " section 4. The totals are listed in the following table.",
             ""]
    body = [[row, corner, figure, f"{used}", f"{refused}", f"{OFFSET_LIMIT_MV:.0f}"]
            for row, corner, figure, refused, used in offsets]
    if not body:
        raise BudgetError("the run holds no mismatch sample")
    text += table(["Row", "Corner", "mean -+ 3 sigma (mV)", "samples used", "samples refused", "limit (mV)"],
                  body)
    text += ["The architecture budgets the 3-sigma offset at 85 mV, as the root sum of the parts in the"
             " following table.", ""]
    text += table(["Part", "budget, 3 sigma (mV)"], [[name, f"{value}"] for name, value in OFFSET_BUDGET_MV])

    text += [f"The measured offset is split by the offset sensitivity study (make offset-studies) and the"
             f" mismatch samples of {run_name}. In the study one instance of each part is stepped by a"
             " known amount at the nominal draw (a gate shift for the mixer devices and the gate means, a"
             " threshold step for a bleeder and a sink, a 1% body step for each resistor), and the change"
             " of the output offset per unit step is multiplied by the instance's sigma from the kit's"
             " mismatch model and by the root of the number of such instances in a channel. The gate"
             " means take the pooled deviation of the gate shifts that the mismatch samples found. The"
             " parts add in quadrature and are set against the measured sigma of the samples in the"
             " following table, in mV at one sigma.", ""]
    parts = ["mixer devices", "gate means", "bleeders", "bleeder resistors", "sinks", "sink resistors", "R_L"]
    body, leaders = [], {}
    for corner in OFFSET_CORNERS:
        split, shift = offset_split(sensitivity_run, mismatch_run, corner)
        for channel in ("I", "Q"):
            part = split[channel]
            body.append([corner, channel] + [f"{part['parts'][name] * 1e3:.1f}" for name in parts]
                        + [f"{part['total'] * 1e3:.1f}", f"{part['measured'] * 1e3:.1f}", f"{part['samples']}"])
            leader = max(parts, key=lambda name: part["parts"][name])
            leaders.setdefault(leader, []).append(100 * part["parts"][leader] ** 2 / part["total"] ** 2)
    text += table(["Corner", "Channel"] + parts + ["root sum", "measured", "samples"], body)
    for leader, shares in leaders.items():
        text += [f"The {leader} lead at {len(shares)} of the {len(body)} corner and channel pairs, with"
                 f" {min(shares):.0f}% to {max(shares):.0f}% of the predicted variance.", ""]

    return text


def write(run, out, commit, mismatch_run=None, sensitivity_run=None, run_name="bash .ci/run on a clean clone"):
    mismatch_run = mismatch_run or run
    if sensitivity_run is None:
        raise BudgetError("no offset sensitivity run is given (--sensitivity), so the offset cannot be split")
    names = corners()
    gains = {corner: gain_part(run, corner) for corner in names}
    noises = {corner: noise_part(run, corner) for corner in names}
    refused_noise = [corner for corner in names if noises[corner] is None]
    noises = {corner: found for corner, found in noises.items() if found is not None}
    if not noises:
        raise BudgetError(f"{run}: the post step refused the noise run at every corner")
    binding_gain = min(names, key=lambda corner: gains[corner]["model_db"])
    binding_noise = max(noises, key=lambda corner: noises[corner][0])

    text = [".. ==============================================================================",
            ".. error_budget.rst  generated by doc/budget.py, do not edit",
            ".. ==============================================================================",
            "",
            f"The budget below is generated by doc/budget.py from the sign-off run of {run_name}"
            f" on commit {commit}. Every figure is from that run. The mixer core is its extraction"
            " and the other blocks are their schematics with estimated wire loads.",
            "",
            "Gain",
            "~~~~",
            "",
            "The gain splits into the gate's rf share a, the mixer device's gm at the held phase"
            " times R_eff, the commutation factor over two, and the load of the filter input, which"
            " is R_eff beside 40 kohm and 0.5 pF at 20 MHz. Each part comes from the model bench's"
            " block runs at the corner, and their sum is the model's gain. The transistors' gain of"
            " the same bench is given beside it. The parts are listed in the following table, in dB"
            " unless stated.",
            ""]
    body = []
    for corner in names:
        part = gains[corner]
        body.append([corner, f"{part['share_db']:.2f}", f"{part['device_gm_ms']:.2f}", f"{part['r_eff_kohm']:.3f}",
                     f"{part['device_db']:.2f}", f"{part['commutation_db']:.2f}", f"{part['load_db']:.2f}",
                     f"{part['sum_db']:.2f}", f"{part['model_db']:.2f}", f"{part['transistors_db']:.2f}",
                     f"{part['transistors_db'] - GAIN_LIMIT_DB:.2f}"])
    text += table(["Corner", "a", "gm (mS)", "R_eff (kohm)", "gm R_eff", "commutation / 2", "filter load",
                   "sum", "model", "transistors", "margin to 8 dB"], body)
    text += [f"The binding corner is {binding_gain}, against an architecture budget of 9.5 dB or more"
             " at every corner and 12.5 dB at tt.", ""]

    text += ["Noise",
             "~~~~~",
             "",
             "The noise estimate splits by group as the noise bench's post step prints it: the mixer"
             " devices' flicker and channel noise, the bleeders, R_L and R_G. The shares are of the"
             " output noise density at 20 MHz and are listed in the following table, with the"
             " estimate itself.",
             ""]
    body = []
    for corner in noises:
        figure, shares = noises[corner]
        body.append([corner] + [f"{shares[group]:.1f}" for group in NOISE_GROUPS] + [f"{figure:.2f}"])
    text += table(["Corner", "device flicker (%)", "device thermal (%)", "bleeders (%)", "R_L (%)", "R_G (%)",
                   "NF estimate (dB)"], body)
    over = [corner for corner in noises if noises[corner][0] > NOISE_LIMIT_DB]
    where = "every corner run" if len(over) == len(noises) else ", ".join(over) or "no corner"
    text += [f"The binding corner is {binding_noise}. The estimate is over the specification's"
             f" {NOISE_LIMIT_DB:.0f} dB at {where}, and an unmet row stands in section 11."
             + (f" The post step refused the run at {', '.join(refused_noise)}, so it gives no figure there."
                if refused_noise else ""), ""]

    text += offset_section(mismatch_run, sensitivity_run, run_name)

    systematic = max(abs(value) for corner in names
                     for value in printed(run / "spec" / "model" / corner / "command.log").get("offset_mv", [np.nan]))
    if not np.isfinite(systematic):
        raise BudgetError("a model bench log holds no offset_mv line")
    text += ["The systematic offset of the nominal circuit, from the model bench's LO-only drive run,"
             f" is within {systematic:.2f} mV at every corner, so the offset is mismatch.", ""]
    out.write_text("\n".join(text))


def write_offset(out, commit, mismatch_run, sensitivity_run, run_name):
    """The offset part alone, for runs that hold no gain or noise benches."""
    if mismatch_run is None or sensitivity_run is None:
        raise BudgetError("the offset part needs a mismatch run (--mismatch) and a sensitivity run (--sensitivity)")
    text = [".. ==============================================================================",
            f".. {out.name}  generated by doc/budget.py --offset-only, do not edit",
            ".. ==============================================================================",
            "",
            f"The offset budget below is generated by doc/budget.py on commit {commit} from the runs named"
            " in it. The mixer core is its extraction and the other blocks are their schematics with"
            " estimated wire loads.",
            ""]
    text += offset_section(mismatch_run, sensitivity_run, run_name)
    out.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description="error budget from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/farlow", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "error_budget.rst", type=Path)
    parser.add_argument("--run-name", default="bash .ci/run on a clean clone",
                        help="the command that made the run, named in the budget")
    parser.add_argument("--commit", help="the run's commit, where its folder is in no git checkout")
    parser.add_argument("--mismatch", type=Path, help="run holding the mismatch samples, if not the run itself")
    parser.add_argument("--sensitivity", type=Path, help="run of the offset_sensitivity study")
    parser.add_argument("--offset-only", action="store_true", help="write the offset part alone")
    arguments = parser.parse_args()
    commit = arguments.commit or subprocess.run(["git", "-C", str(arguments.run), "rev-parse", "--short", "HEAD"],
                                                capture_output=True, text=True).stdout.strip()
    if not commit:
        print(f"budget: {arguments.run} is in no git checkout, so give the run's commit with --commit",
              file=sys.stderr)
        sys.exit(1)
    try:
        if arguments.offset_only:
            write_offset(arguments.out, commit, arguments.mismatch or arguments.run, arguments.sensitivity,
                         arguments.run_name)
        else:
            write(arguments.run, arguments.out, commit, arguments.mismatch, arguments.sensitivity, arguments.run_name)
    except BudgetError as failure:
        print(f"budget: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
