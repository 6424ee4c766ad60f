# ==============================================================================
# noise.py  DSB noise figure estimate from frozen-LO .noise
# ==============================================================================

import numpy as np

from .tone import MeasurementError

BOLTZMANN  = 1.380649e-23
T0_KELVIN  = 290.0
SOURCE_OHM = 50.0


def nf_dsb_db(state_densities, source_gain, source_ohm=SOURCE_OHM):
    """DSB noise figure from the output noise of the circuit in each frozen LO state.

    state_densities hold the differential output noise (V^2/Hz at the IF) of everything but the
    source, one value per LO state; a square LO spends half of each cycle in each state, so the
    circuit's noise is their mean. The source is referred through source_gain, the conversion
    gain from the source EMF, once for each sideband.
    """
    densities = np.asarray(state_densities, dtype=float)
    if densities.size < 2 or not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise MeasurementError("the noise estimate needs a positive output density in each LO state")
    if not np.isfinite(source_gain) or source_gain <= 0:
        raise MeasurementError("the noise estimate needs a positive conversion gain from the source")
    source = 2 * 4 * BOLTZMANN * T0_KELVIN * source_ohm * source_gain ** 2
    return float(10 * np.log10(1 + densities.mean() / source))


def share(part_densities, state_densities):
    """Part of the circuit's output noise, as a fraction, averaged over the LO states."""
    part = np.asarray(part_densities, dtype=float).mean()
    whole = np.asarray(state_densities, dtype=float).mean()
    if not (np.isfinite(part) and np.isfinite(whole)) or whole <= 0 or part < 0:
        raise MeasurementError("a noise share needs finite densities and a positive whole")
    return float(part / whole)
