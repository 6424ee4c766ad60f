# ==============================================================================
# test_noise.py  DSB noise figure estimate
# ==============================================================================

import numpy as np
import pytest

from farlow import noise

SOURCE_DSB = 2 * 4 * noise.BOLTZMANN * noise.T0_KELVIN * 50.0


def test_circuit_noise_equal_to_source_is_3_db():
    gain = 3.0
    states = [SOURCE_DSB * gain ** 2] * 2
    assert noise.nf_dsb_db(states, gain) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_states_are_averaged():
    gain = 2.0
    states = [0.5 * SOURCE_DSB * gain ** 2, 1.5 * SOURCE_DSB * gain ** 2]
    assert noise.nf_dsb_db(states, gain) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_both_sidebands_count_as_source():
    gain = 1.0
    ssb_source = SOURCE_DSB / 2
    assert noise.nf_dsb_db([ssb_source, ssb_source], gain) == pytest.approx(10 * np.log10(1.5), abs=1e-9)


def test_share():
    assert noise.share([1e-16, 3e-16], [1e-15, 1e-15]) == pytest.approx(0.2)


@pytest.mark.parametrize("states, gain", [([1e-15], 2.0), ([1e-15, float("nan")], 2.0), ([1e-15, 0.0], 2.0),
                                          ([1e-15, 1e-15], 0.0)])
def test_bad_input_fails(states, gain):
    with pytest.raises(noise.MeasurementError):
        noise.nf_dsb_db(states, gain)
