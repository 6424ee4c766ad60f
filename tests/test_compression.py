# ==============================================================================
# test_compression.py  P1dB extraction and available power
# ==============================================================================

import numpy as np
import pytest

from farlow import compression

STEPS = np.arange(-24.0, -2.0, 3.0)


def compressed_gain(power_dbm, p1db_dbm, small_signal_db=12.0):
    """A third-order drop, which grows with input power and is exactly 1 dB at p1db_dbm."""
    return small_signal_db - 10 ** ((power_dbm - p1db_dbm) / 10)


def test_known_p1db():
    gains = compressed_gain(STEPS, -13.0)
    assert compression.p1db(STEPS, gains, 12.0) == pytest.approx(-13.0, abs=0.3)


def test_reference_at_small_signal_not_first_step():
    # -19 dBm misses a -18 dBm limit; referred to the -24 dBm step it would read about -18
    gains = compressed_gain(STEPS, -19.0)
    assert compression.p1db(STEPS, gains, 12.0) == pytest.approx(-19.0, abs=0.3)
    assert compression.p1db(STEPS[1:], gains[1:], gains[0]) > -18.5


def test_no_bracket_fails():
    gains = compressed_gain(STEPS, 5.0)
    with pytest.raises(compression.MeasurementError, match="brackets"):
        compression.p1db(STEPS, gains, 12.0)


def test_sweep_starting_compressed_fails():
    gains = compressed_gain(STEPS, -26.0)
    with pytest.raises(compression.MeasurementError, match="too high"):
        compression.p1db(STEPS, gains, 12.0)


def test_falling_steps_fail():
    with pytest.raises(compression.MeasurementError, match="rise"):
        compression.p1db(STEPS[::-1], compressed_gain(STEPS[::-1], -13.0), 12.0)


def test_available_power_round_trip():
    assert compression.available_dbm(compression.emf_amplitude(-40.0)) == pytest.approx(-40.0)
    assert compression.emf_amplitude(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)


# ------------------------------------------------------------------------------
# Adaptive sweep
# ------------------------------------------------------------------------------

def test_uneven_strides_give_the_same_point():
    # 6 dB strides far from compression, then 3 dB ones, stopped after the bracket
    powers = np.array([-18.0, -12.0, -9.0, -6.0])
    assert compression.p1db(powers, compressed_gain(powers, -8.0), 12.0) == pytest.approx(
        compression.p1db(STEPS, compressed_gain(STEPS, -8.0), 12.0))


def test_sweep_stopped_before_the_bracket_fails():
    powers = np.array([-18.0, -12.0, -9.0])
    with pytest.raises(compression.MeasurementError, match="brackets"):
        compression.p1db(powers, compressed_gain(powers, -8.0), 12.0)


def test_step_starts_keep_whole_windows_only():
    starts = compression.step_starts(200.002e-9, 40e-9, 55e-9, 50e-9)
    assert starts == pytest.approx([40e-9, 95e-9, 150e-9])
    assert len(compression.step_starts(199e-9, 40e-9, 55e-9, 50e-9)) == 2


def test_record_shorter_than_the_reference_fails():
    with pytest.raises(compression.MeasurementError, match="reference"):
        compression.step_starts(80e-9, 40e-9, 55e-9, 50e-9)



# ------------------------------------------------------------------------------
# Steps of a record
# ------------------------------------------------------------------------------

from farlow import post, raw, tone  # noqa: E402

STEP_POWERS = [-40.0, -18.0, -12.0, -9.0]
GAINS_I     = [12.0, 11.8, 11.2, 10.5]
GAINS_Q     = [11.0, 10.9, 10.4, 9.6]


def write_raw(path, names, columns):
    header = ["Title: compression steps case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.column_stack(columns).astype("<f8").tobytes())


@pytest.fixture
def stepped_record(tmp_path):
    """RF stepped through known powers, with known and unequal I and Q gains, a step each stride."""
    end = post.COMPRESSION_FIRST + (len(STEP_POWERS) - 1) * post.COMPRESSION_STEP + tone.WINDOW_S
    time = np.arange(0, end + 1e-12, 1e-12)
    # each step starts in the middle of the 5 ns gap after the window before
    step = np.clip(np.floor((time - post.COMPRESSION_FIRST + 2.5e-9) / post.COMPRESSION_STEP), 0,
                   len(STEP_POWERS) - 1).astype(int)
    rf_amplitude = compression.emf_amplitude(np.array(STEP_POWERS))[step] / 2
    columns = [time, rf_amplitude * np.cos(2 * np.pi * tone.RF_HZ * time),
               2 * rf_amplitude * np.cos(2 * np.pi * tone.RF_HZ * time)]
    for gains in (GAINS_I, GAINS_Q):
        baseband = 10 ** (np.array(gains) / 20)[step] * rf_amplitude * np.cos(2 * np.pi * tone.IF_HZ * time)
        columns += [0.55 + baseband / 2, 0.55 - baseband / 2]
    path = tmp_path / "compression.raw"
    write_raw(path, ["time", "v(rf)", "v(emf)", "v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)"], columns)
    return path


def test_steps_give_known_powers_and_gains(stepped_record):
    powers, gains = post.compression_steps(stepped_record)
    assert powers == pytest.approx(STEP_POWERS, abs=0.01)
    assert gains["I"] == pytest.approx(GAINS_I, abs=0.01)
    assert gains["Q"] == pytest.approx(GAINS_Q, abs=0.01)


def test_truncated_step_record_fails(stepped_record):
    blob = stepped_record.read_bytes()
    stepped_record.write_bytes(blob[: len(blob) * 3 // 4])
    with pytest.raises(raw.RawFileError, match="truncated"):
        post.compression_steps(stepped_record)
