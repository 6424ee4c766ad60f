# ==============================================================================
# test_noise.py  DSB noise figure estimate from frozen phases
# ==============================================================================

import numpy as np
import pytest

from farlow import noise

SOURCE_DSB = 2 * 4 * noise.BOLTZMANN * noise.T0_KELVIN * 50.0

MIXER_FLICKER = "onoise.m.xdut.xmix.xmia1_1.msky130_fd_pr__nfet_01v8.1overf"
MIXER_THERMAL = "onoise.m.xdut.xmix.xmia1_1.msky130_fd_pr__nfet_01v8.id"
LOAD          = "onoise_r.xdut.xmix.xrlip.rbody_thermal"
GATE_PATH     = "onoise.m.xdut.xgate_ia1.xmr.msky130_fd_pr__nfet_01v8.id"
GATE_FLICKER  = "onoise.m.xdut.xgate_qb2.xmr.msky130_fd_pr__nfet_01v8.1overf"
BOOTSTRAP     = "onoise_r.xdut.xgate_ia1.xr_x.rbody_thermal"
TIE           = "onoise_r.xdut.xgate_ib2.xr_t.rbody_thermal"
TIE_SWITCH    = "onoise.m.xdut.xgate_qa1.xmt.msky130_fd_pr__nfet_01v8.id"
BLEEDER       = "onoise.m.xdut.xcm_i.xm8.msky130_fd_pr__pfet_01v8.id"
BUFFER        = "onoise.m.xdut.xbuf_ip.xmp3.msky130_fd_pr__pfet_01v8.id"
SOURCE        = "onoise_r.xlna.r_source_thermal"


def phases_of(parts, count=8):
    """count phases, each source taking its listed densities in turn."""
    return [{name: values[index % len(values)] for name, values in parts.items()} for index in range(count)]


# ------------------------------------------------------------------------------
# Combination over phases
# ------------------------------------------------------------------------------

def test_white_part_is_mean_of_density():
    assert noise.combine([1.0, 9.0], slow=False) == pytest.approx(5.0)


def test_slow_part_is_square_of_mean_amplitude():
    # a device on half the cycle passes a quarter of its flicker density
    assert noise.combine([4.0, 0.0], slow=True) == pytest.approx(1.0)
    assert noise.combine([1.0, 9.0], slow=True) == pytest.approx(4.0)


def test_constant_part_is_the_same_either_way():
    assert noise.combine([3.0] * 8, slow=True) == pytest.approx(noise.combine([3.0] * 8, slow=False))


@pytest.mark.parametrize("densities", [[1.0], [1.0, float("nan")], [1.0, -1e-18], []])
def test_bad_densities_fail(densities):
    with pytest.raises(noise.MeasurementError):
        noise.combine(densities, slow=False)


# ------------------------------------------------------------------------------
# Source groups
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, group", [(MIXER_FLICKER, "mixer_flicker"), (MIXER_THERMAL, "mixer_thermal"),
                                         (LOAD, "rl"), (GATE_PATH, "rg"), (GATE_FLICKER, "rg"),
                                         (BLEEDER, "bleeders"), (BUFFER, "rest"), (BOOTSTRAP, "rest"),
                                         (TIE, "rest"), (TIE_SWITCH, "rest")])
def test_groups(name, group):
    assert noise.group_of(name) == group


def test_slow_sources():
    assert noise.SLOW.search(MIXER_FLICKER) and noise.SLOW.search(GATE_PATH)
    assert noise.SLOW.search(GATE_FLICKER) and noise.SLOW.search(BOOTSTRAP) and noise.SLOW.search(TIE)
    assert not noise.SLOW.search(MIXER_THERMAL) and not noise.SLOW.search(LOAD)


def test_leaves_drop_totals():
    names = ["onoise_spectrum", "inoise_spectrum", "onoise.m.xdut.xmix.xmia1_1.msky130_fd_pr__nfet_01v8",
             MIXER_THERMAL, MIXER_FLICKER, "onoise_r.xlna.r_source", SOURCE,
             "onoise_r.xdut.xmix.xrlip.rbody", LOAD, "onoise_r.xdut.xmix.xrlip.rbody_1overf"]
    assert sorted(noise.leaves(names)) == sorted([MIXER_THERMAL, MIXER_FLICKER, SOURCE, LOAD,
                                                  "onoise_r.xdut.xmix.xrlip.rbody_1overf"])


# ------------------------------------------------------------------------------
# Whole estimate
# ------------------------------------------------------------------------------

def whole(flicker, count=8):
    parts = {MIXER_FLICKER: flicker, MIXER_THERMAL: [1e-16], LOAD: [1e-17], GATE_PATH: [1e-19],
             BLEEDER: [1e-17], SOURCE: [5e-17]}
    return phases_of(parts, count)


def test_estimate_of_known_answer():
    gain = 3.0
    # flicker on half the cycle at 8e-16 passes as 2e-16; the rest is white and constant
    circuit = 2e-16 + 1e-16 + 1e-17 + 1e-19 + 1e-17
    figure, two_state, shares = noise.estimate(whole([8e-16, 0.0]), gain, (0, 1))
    assert figure == pytest.approx(10 * np.log10(1 + circuit / (SOURCE_DSB * gain ** 2)), abs=1e-9)
    plain = 4e-16 + 1e-16 + 1e-17 + 1e-19 + 1e-17
    assert two_state == pytest.approx(10 * np.log10(1 + plain / (SOURCE_DSB * gain ** 2)), abs=1e-9)
    assert shares["mixer_flicker"] == pytest.approx(2e-16 / circuit)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_coupler_resistors_are_slow_and_left_out_of_rg():
    phases = whole([8e-16, 0.0])
    for index, phase in enumerate(phases):
        phase[BOOTSTRAP] = 4e-19 if index % 2 == 0 else 0.0
    circuit = 2e-16 + 1e-16 + 1e-17 + 1e-19 + 1e-17 + 1e-19
    shares = noise.estimate(phases, 1.0, (0, 1))[2]
    assert shares["rest"] == pytest.approx(1e-19 / circuit)
    assert shares["rg"] == pytest.approx(1e-19 / circuit)


def test_gain_twice_lowers_circuit_part_fourfold():
    first = noise.estimate(whole([8e-16, 0.0]), 1.0, (0, 1))[0]
    second = noise.estimate(whole([8e-16, 0.0]), 2.0, (0, 1))[0]
    ratio = (10 ** (first / 10) - 1) / (10 ** (second / 10) - 1)
    assert ratio == pytest.approx(4.0)


def test_too_few_phases_fail():
    with pytest.raises(noise.MeasurementError):
        noise.estimate(whole([8e-16, 0.0], count=4), 1.0, (0, 1))


def test_missing_group_fails():
    phases = whole([8e-16, 0.0])
    for phase in phases:
        del phase[GATE_PATH]
    with pytest.raises(noise.MeasurementError):
        noise.estimate(phases, 1.0, (0, 1))


def test_missing_source_resistor_fails():
    phases = whole([8e-16, 0.0])
    for phase in phases:
        del phase[SOURCE]
    with pytest.raises(noise.MeasurementError):
        noise.estimate(phases, 1.0, (0, 1))


def test_unequal_source_lists_fail():
    phases = whole([8e-16, 0.0])
    del phases[3][LOAD]
    with pytest.raises(noise.MeasurementError):
        noise.estimate(phases, 1.0, (0, 1))


# ------------------------------------------------------------------------------
# LO states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("levels, states", [([0.5, 0.9, 0.7, 0.4], (1, 3)), ([0.9, 0.5, 0.4, 0.7], (0, 2))])
def test_lo_states_in_both_orders(levels, states):
    assert noise.lo_states(levels) == states


@pytest.mark.parametrize("levels", [[0.5], [0.5, 0.5], [0.5, float("nan")]])
def test_lo_states_need_two_levels(levels):
    with pytest.raises(noise.MeasurementError):
        noise.lo_states(levels)


def test_nf_of_circuit_equal_to_source_is_3_db():
    assert noise.nf_db(SOURCE_DSB * 4.0, 2.0) == pytest.approx(10 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("density, gain", [(0.0, 1.0), (1e-16, 0.0), (float("nan"), 1.0)])
def test_bad_nf_input_fails(density, gain):
    with pytest.raises(noise.MeasurementError):
        noise.nf_db(density, gain)
