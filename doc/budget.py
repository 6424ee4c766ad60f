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
    path = run / "spec" / "noise" / corner / "post.log"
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
        if not log.is_file():
            raise BudgetError(f"{log}: no such file")
        if re.search(r"(?mi)^\s*error", log.read_text(errors="replace")):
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


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def write(run, out, commit, run_name="bash .ci/run on a clean clone"):
    names = corners()
    gains = {corner: gain_part(run, corner) for corner in names}
    noises = {corner: noise_part(run, corner) for corner in names}
    offsets = offset_totals(run)
    binding_gain = min(names, key=lambda corner: gains[corner]["model_db"])
    binding_noise = max(names, key=lambda corner: noises[corner][0])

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
    for corner in names:
        figure, shares = noises[corner]
        body.append([corner] + [f"{shares[group]:.1f}" for group in NOISE_GROUPS] + [f"{figure:.2f}"])
    text += table(["Corner", "device flicker (%)", "device thermal (%)", "bleeders (%)", "R_L (%)", "R_G (%)",
                   "NF estimate (dB)"], body)
    over = [corner for corner in names if noises[corner][0] > NOISE_LIMIT_DB]
    where = "every corner" if len(over) == len(names) else ", ".join(over) or "no corner"
    text += [f"The binding corner is {binding_noise}. The estimate is over the specification's"
             f" {NOISE_LIMIT_DB:.0f} dB at {where}, and an unmet row stands in section 11.", ""]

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
             " following table. The split of the measured offset into these parts needs a mismatch"
             " sensitivity run of each part, which is not built, so only the totals above are measured"
             " and the split stands open in signoff/pending.", ""]
    text += table(["Part", "budget, 3 sigma (mV)"], [[name, f"{value}"] for name, value in OFFSET_BUDGET_MV])
    systematic = max(abs(value) for corner in names
                     for value in printed(run / "spec" / "model" / corner / "command.log").get("offset_mv", [np.nan]))
    if not np.isfinite(systematic):
        raise BudgetError("a model bench log holds no offset_mv line")
    text += ["The systematic offset of the nominal circuit, from the model bench's LO-only drive run,"
             f" is within {systematic:.2f} mV at every corner, so the offset is mismatch.", ""]
    out.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description="error budget from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/farlow", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "error_budget.rst", type=Path)
    parser.add_argument("--run-name", default="bash .ci/run on a clean clone",
                        help="the command that made the run, named in the budget")
    parser.add_argument("--commit", help="the run's commit, where its folder is in no git checkout")
    arguments = parser.parse_args()
    commit = arguments.commit or subprocess.run(["git", "-C", str(arguments.run), "rev-parse", "--short", "HEAD"],
                                                capture_output=True, text=True).stdout.strip()
    if not commit:
        print(f"budget: {arguments.run} is in no git checkout, so give the run's commit with --commit",
              file=sys.stderr)
        sys.exit(1)
    try:
        write(arguments.run, arguments.out, commit, arguments.run_name)
    except BudgetError as failure:
        print(f"budget: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
