# ==============================================================================
# test_raw.py  ngspice raw file reader
# ==============================================================================

import numpy as np
import pytest

from farlow import raw


def test_binary_vectors(tones_folder):
    plot = raw.read_plot(tones_folder / "tones.raw", "tran")
    assert plot.names[0] == "time"
    assert plot.scale[-1] == pytest.approx(90e-9)
    assert np.allclose(plot["i(vsup)"], -2e-3, rtol=1e-6)
    assert np.allclose(plot["vsup#branch"], plot["i(vsup)"])
    assert np.max(plot["v(rf)"]) == pytest.approx(10e-3, rel=1e-3)


def test_ascii_matches_binary(tones_folder):
    binary = raw.read_plot(tones_folder / "tones.raw")
    ascii_plot = raw.read_plot(tones_folder / "tones_ascii.raw")
    assert len(binary) == len(ascii_plot)
    assert np.allclose(binary["bb_ip"], ascii_plot["v(bb_ip)"], atol=1e-9)


def test_truncated_binary_fails(tones_folder, tmp_path):
    blob = (tones_folder / "tones.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 1000])
    with pytest.raises(raw.RawFileError, match="truncated"):
        raw.read(cut)


def test_truncated_ascii_fails(tones_folder, tmp_path):
    text = (tones_folder / "tones_ascii.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(text[: len(text) // 2])
    with pytest.raises(raw.RawFileError, match="truncated|unreadable"):
        raw.read(cut)


def test_header_only_fails(tones_folder, tmp_path):
    blob = (tones_folder / "tones.raw").read_bytes()
    cut = tmp_path / "header.raw"
    cut.write_bytes(blob[: blob.index(b"Variables:")])
    with pytest.raises(raw.RawFileError):
        raw.read(cut)


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(raw.RawFileError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawFileError, match="empty"):
        raw.read(tmp_path / "empty.raw")


def test_unknown_vector_fails(tones_folder):
    plot = raw.read_plot(tones_folder / "tones.raw")
    with pytest.raises(raw.RawFileError, match="no vector"):
        plot["v(nowhere)"]
