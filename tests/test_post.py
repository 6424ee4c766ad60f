# ==============================================================================
# test_post.py  post step on a raw file of known tones
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent


def post(bench, folder, vdd="1.8"):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    done = subprocess.run([sys.executable, "-m", "farlow.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name.strip(), []).append(float(value.split()[0]))
    return done, figures


@pytest.fixture
def conversion_folder(tones_folder, tmp_path):
    shutil.copy(tones_folder / "tones.raw", tmp_path / "conversion.raw")
    return tmp_path


def test_conversion_figures(conversion_folder):
    done, figures = post("conversion", conversion_folder)
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx([20 * np.log10(3.0), 20 * np.log10(1.5)], abs=0.01)
    assert figures["quadrature_deg"] == pytest.approx([90.0], abs=0.1)
    assert figures["iq_gain_db"] == pytest.approx([20 * np.log10(2.0)], abs=0.01)
    assert figures["supply_ma"] == pytest.approx([2.0], rel=1e-3)
    assert figures["lo_buffer_ma"] == pytest.approx([1.5], rel=1e-3)
    assert figures["output_cm_v"] == pytest.approx([0.55, 0.56], abs=1e-4)
    assert figures["lo_edge_ps"] == pytest.approx([37.5], abs=2.0)
    assert figures["gate_swing_v"] == pytest.approx([0.3, 0.4], abs=0.005)
    assert figures["gate_high_v"] == pytest.approx([0.15, 0.4 * 2 / 3], abs=0.005)
    assert figures["lo_swing_pct"] == pytest.approx([100 * 1.6 / 1.8], abs=0.2)


def test_swapped_channels_read_minus_90(conversion_folder, tones_folder):
    from farlow import raw, iq, tone
    plot = raw.read_plot(conversion_folder / "conversion.raw")
    tone_i = tone.tone(plot.scale, plot["bb_ip"] - plot["bb_in"], tone.IF_HZ, 40e-9)
    tone_q = tone.tone(plot.scale, plot["bb_qp"] - plot["bb_qn"], tone.IF_HZ, 40e-9)
    assert iq.quadrature_deg(tone_q, tone_i) == pytest.approx(-90.0, abs=0.1)


def test_truncated_raw_fails(conversion_folder):
    path = conversion_folder / "conversion.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) * 3 // 4])
    done, figures = post("conversion", conversion_folder)
    assert done.returncode != 0
    assert "truncated" in done.stderr
    assert not figures


def test_missing_raw_fails(tmp_path):
    done, figures = post("conversion", tmp_path)
    assert done.returncode != 0
    assert "no such raw file" in done.stderr
    assert not figures


def test_unknown_bench_fails(tmp_path):
    done, _ = post("nobench", tmp_path)
    assert done.returncode == 2
