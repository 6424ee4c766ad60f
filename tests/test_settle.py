# ==============================================================================
# test_settle.py  gate level against its reference after a tie release
# ==============================================================================

import numpy as np
import pytest

from farlow import settle

PERIOD = 1 / 2.42e9
COUNT = 24
EVENT = 1e-6
RELEASE = 2.5e-6
CHECK = 4.5e-6
LEVEL = 0.7
TAU = 14e-6


def record(offset, swing=0.2, tau=TAU, release=RELEASE):
    """Gates released with an offset that relaxes with tau, a square LO about them, and the tie."""
    time = np.concatenate((np.linspace(0, CHECK - 30e-9, 2000, endpoint=False),
                           np.arange(CHECK - 30e-9, CHECK + 2e-9, PERIOD / 40)))
    after = np.clip(time - release, 0, None)
    square = swing * np.sign(np.sin(2 * np.pi * time / PERIOD + 1e-9))
    gate = LEVEL + offset * np.exp(-after / tau) * (time >= release) + square
    reference = np.full_like(time, LEVEL)
    tie = np.where((time > EVENT) & (time < release), 1.8, 0.0)
    return time, gate, reference, tie


def check(time, gates, reference, tie):
    return settle.check_settled(time, gates, reference, tie, EVENT, CHECK, PERIOD, COUNT, 10e-3, 0.9)


def test_settled_gate_passes_with_time_from_event():
    time, gate, reference, tie = record(2e-3)
    settled, released, offset = check(time, {"g": gate}, reference, tie)
    assert settled == pytest.approx(CHECK - EVENT)
    assert released == pytest.approx(RELEASE - EVENT, abs=5e-9)
    assert offset == pytest.approx(2e-3 * np.exp(-(CHECK - RELEASE) / TAU), abs=0.2e-3)


def test_slowly_relaxing_gate_fails():
    # 50 mV off at the release is still 43 mV off 2 us later
    time, gate, reference, tie = record(50e-3)
    with pytest.raises(settle.MeasurementError, match="outside 10 mV"):
        check(time, {"g": gate}, reference, tie)


def test_low_gate_fails_like_a_high_one():
    time, gate, reference, tie = record(-50e-3)
    with pytest.raises(settle.MeasurementError, match="-4[0-9].[0-9]+ mV"):
        check(time, {"g": gate}, reference, tie)


def test_worst_gate_is_reported_in_either_order():
    time, good, reference, tie = record(1e-3)
    _, bad, _, _ = record(-6e-3)
    for gates in ({"a": good, "b": bad}, {"b": bad, "a": good}):
        name, offset = settle.worst_offset(time, gates, reference, CHECK - COUNT * PERIOD, PERIOD, COUNT)
        assert name == "b"
        assert offset == pytest.approx(-6e-3 * np.exp(-(CHECK - RELEASE) / TAU), abs=0.3e-3)


def test_gate_against_a_moving_reference():
    time, gate, reference, tie = record(0.0)
    with pytest.raises(settle.MeasurementError, match="outside"):
        check(time, {"g": gate}, reference + 0.02, tie)


def test_late_check_fails():
    # released 4.3 us before the check window, where a drifting gate could pass
    time, gate, reference, _ = record(2e-3, release=0.2e-6)
    tie = np.where((time > 0.1e-6) & (time < 0.2e-6), 1.8, 0.0)
    with pytest.raises(settle.MeasurementError, match="after the tie released"):
        settle.check_settled(time, {"g": gate}, reference, tie, 0.1e-6, CHECK, PERIOD, COUNT, 10e-3, 0.9)


def test_tie_still_asserted_fails():
    time, gate, reference, _ = record(2e-3)
    with pytest.raises(settle.MeasurementError, match="still asserted"):
        check(time, {"g": gate}, reference, np.full_like(time, 1.8))


# released so that the window 2 us later ends at CHECK
EARLY_RELEASE = CHECK - settle.CHECK_DELAY_S - COUNT * PERIOD


def test_check_after_release_finds_the_window():
    time, gate, reference, tie = record(2e-3, release=EARLY_RELEASE)
    settled, released, _ = settle.check_settled(time, {"g": gate}, reference, tie, EVENT, None, PERIOD, COUNT,
                                                10e-3, 0.9)
    assert released == pytest.approx(EARLY_RELEASE - EVENT, abs=5e-9)
    assert settled == pytest.approx(CHECK - EVENT, abs=5e-9)


def test_check_after_release_catches_a_relaxing_gate():
    time, gate, reference, tie = record(-30e-3, release=EARLY_RELEASE)
    with pytest.raises(settle.MeasurementError, match="outside 10 mV"):
        settle.check_settled(time, {"g": gate}, reference, tie, EVENT, None, PERIOD, COUNT, 10e-3, 0.9)


def test_tie_never_asserted_fails():
    time, gate, reference, _ = record(2e-3)
    with pytest.raises(settle.MeasurementError, match="never asserted"):
        check(time, {"g": gate}, reference, np.zeros_like(time))


def test_short_record_fails():
    time, gate, reference, tie = record(2e-3)
    keep = time < CHECK - 5e-9
    with pytest.raises(settle.MeasurementError, match="do not fit"):
        check(time[keep], {"g": gate[keep]}, reference[keep], tie[keep])


def test_mismatched_record_fails():
    time, gate, reference, tie = record(2e-3)
    with pytest.raises(settle.MeasurementError, match="rising times"):
        check(time, {"g": gate[:-5]}, reference, tie)


def test_garbled_value_fails():
    time, gate, reference, tie = record(2e-3)
    gate[-100] = np.nan
    with pytest.raises(settle.MeasurementError, match="not finite"):
        check(time, {"g": gate}, reference, tie)


def test_each_gate_against_its_own_reference():
    time, gate, reference, tie = record(0.0)
    gates = {"a": gate, "b": gate + 0.02}
    references = {"a": reference, "b": reference + 0.02}
    assert abs(check(time, gates, references, tie)[2]) < 1e-3
    with pytest.raises(settle.MeasurementError, match="b is"):
        check(time, gates, {"a": reference, "b": reference}, tie)
