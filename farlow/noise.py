# ==============================================================================
# noise.py  DSB noise figure estimate from frozen LO phases
# ==============================================================================

import re

import numpy as np

from .tone import MeasurementError

BOLTZMANN  = 1.380649e-23
T0_KELVIN  = 290.0
SOURCE_OHM = 50.0

# ------------------------------------------------------------------------------
# Groups of noise sources, by instance path
# ------------------------------------------------------------------------------

SOURCE = re.compile(r"^onoise_r\.xlna\.r_source")
GROUPS = (
    ("mixer_flicker", re.compile(r"^onoise\.m\.xdut\.xmix\..*\.1overf$")),
    ("mixer_thermal", re.compile(r"^onoise\.m\.xdut\.xmix\.")),
    ("rl",            re.compile(r"^onoise_r\.xdut\.xmix\.")),
    ("rg",            re.compile(r"\.xdut\.xgate_\w+\.xmr\.")),
    ("bleeders",      re.compile(r"\.xdut\.xcm_")),
    ("rest",          re.compile(r"")),
)

# R_G is the one device MR of each coupler. The coupler's bootstrap and tie
# resistors, tie switch and pull-down reach the gate only through MR or an
# open switch, so they fall to the rest. Flicker and every coupler source are
# slow against the LO, the first by its spectrum and the second behind the
# gate capacitance.
SLOW = re.compile(r"(1overf$|\.xdut\.xgate_)")


def leaves(names):
    """Noise contributions of single mechanisms, leaving out the totals that ngspice also lists."""
    names = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    prefixes = {name[:cut] for name in names for cut in range(len(name)) if name[cut] in "._"}
    return [name for name in names if name not in prefixes]


def group_of(name):
    for group, pattern in GROUPS:
        if pattern.search(name):
            return group
    raise MeasurementError(f"noise source {name} belongs to no group")


def combine(densities, slow):
    """One source's output density over the LO cycle from its density at each frozen phase.

    A white part passes a periodically time-varying circuit as the mean of its density over the
    phases. A part that is slow against the LO passes as the square of the mean of its amplitude.
    """
    densities = np.asarray(densities, dtype=float)
    if densities.size < 2 or not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise MeasurementError("a noise source needs a finite, non-negative density at two phases or more")
    if slow:
        return float(np.mean(np.sqrt(densities)) ** 2)
    return float(np.mean(densities))


def source_density(source_gain, source_ohm=SOURCE_OHM):
    """Output density of the source resistor at both sidebands, through the gain from its EMF."""
    if not np.isfinite(source_gain) or source_gain <= 0:
        raise MeasurementError("the noise estimate needs a positive conversion gain from the source")
    return 2 * 4 * BOLTZMANN * T0_KELVIN * source_ohm * source_gain ** 2


def nf_db(circuit_density, source_gain, source_ohm=SOURCE_OHM):
    """DSB noise figure from the circuit's output density at the IF, source left out."""
    if not np.isfinite(circuit_density) or circuit_density <= 0:
        raise MeasurementError("the noise estimate needs a positive output density of the circuit")
    return float(10 * np.log10(1 + circuit_density / source_density(source_gain, source_ohm)))


def estimate(phases, source_gain, two_states):
    """Noise figure, plain two-state figure and group shares from per-phase contributions.

    phases holds one mapping of source name to output density (V^2/Hz) a frozen phase, all over
    the same sources. two_states names the two phases whose plain mean is the two-state figure.
    """
    if len(phases) < 8:
        raise MeasurementError(f"the estimate needs eight frozen phases or more, not {len(phases)}")
    names = sorted(phases[0])
    if any(sorted(phase) != names for phase in phases[1:]):
        raise MeasurementError("the frozen phases do not list the same noise sources")
    circuit = [name for name in names if not SOURCE.search(name)]
    if len(circuit) == len(names):
        raise MeasurementError("no phase lists the source resistor's noise")

    parts = {name: combine([phase[name] for phase in phases], bool(SLOW.search(name))) for name in circuit}
    shares = {group: 0.0 for group, pattern in GROUPS}
    for name, density in parts.items():
        shares[group_of(name)] += density
    total = sum(parts.values())
    for group in ("mixer_flicker", "mixer_thermal", "rl", "rg", "bleeders"):
        if shares[group] <= 0:
            raise MeasurementError(f"no noise source of group {group} makes noise")

    if len(set(two_states)) != 2 or not all(0 <= index < len(phases) for index in two_states):
        raise MeasurementError(f"the two LO states {two_states} are not two of the phases")
    two_state = np.mean([sum(phases[index][name] for name in circuit) for index in two_states])
    return (nf_db(total, source_gain), nf_db(two_state, source_gain),
            {group: part / total for group, part in shares.items()})


def lo_states(levels):
    """The phases at which a pair-A gate stands highest and lowest, the two LO states."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 or not np.all(np.isfinite(levels)) or np.ptp(levels) <= 0:
        raise MeasurementError("the gate levels over the phases need two distinct finite values")
    return int(np.argmax(levels)), int(np.argmin(levels))
