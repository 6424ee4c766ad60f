# ==============================================================================
# test_mismatch.py  mismatch post step on a written record of known figures
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from farlow import post, tone

ROOT = Path(__file__).parent.parent
LO_HZ = tone.LO_HZ


def write_raw(path, names, columns):
    header = ["Title: mismatch case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.column_stack(columns).astype("<f8").tobytes())


def record(folder, mean_currents, end=110e-9):
    """Offsets of +4 mV on I and -6 mV on Q before RF starts at 40 ns, then I at twice Q's gain and
    2 mV more on each offset, and the given mean bias-path currents."""
    time = np.arange(0, end + 1e-15, 2e-12)
    on = time >= 40e-9
    rf = 0.01 * np.cos(2 * np.pi * tone.RF_HZ * time) * on
    tone_i = (0.03 * np.cos(2 * np.pi * tone.IF_HZ * time) + 0.002) * on + 0.004
    tone_q = (0.015 * np.cos(2 * np.pi * tone.IF_HZ * time + np.pi / 2) + 0.002) * on - 0.006
    names = ["time", "v(rf)", "v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)"]
    columns = [time, rf, 0.55 + tone_i / 2, 0.55 - tone_i / 2, 0.55 + tone_q / 2, 0.55 - tone_q / 2]
    for gate in post.MIXER_GATES:
        for part in post.BIAS_PATH_PARTS:
            names.append(f"i(@m.xdut.xgate_{gate}.{part}.msky130_fd_pr__nfet_01v8[id])")
            level = mean_currents.get(gate, 0.0) if part == "xmr" else 0.0
            columns.append(level + 1e-10 * np.sin(2 * np.pi * LO_HZ * time))
    write_raw(folder / "mismatch.raw", names, columns)
    (folder / "run.log").write_text("".join(f"gate_conductance_{gate}_ns = 19.0\n" for gate in post.MIXER_GATES))
    return folder


def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    done = subprocess.run([sys.executable, "-m", "farlow.post", "mismatch"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name.strip(), []).append(float(value.split()[0]))
    return done, figures


def test_mismatch_figures(tmp_path):
    done, figures = run_post(record(tmp_path, {"ia1": 38e-12, "qb2": -76e-12}))
    assert done.returncode == 0, done.stderr
    assert figures["offset_i_mv"] == pytest.approx([4.0], abs=0.01)
    assert figures["offset_q_mv"] == pytest.approx([-6.0], abs=0.01)
    assert figures["iq_gain_db"] == pytest.approx([20 * np.log10(2.0)], abs=0.01)
    assert figures["iq_phase_deg"] == pytest.approx([0.0], abs=0.1)
    assert figures["gate_start_mv"] == pytest.approx([-4.0], abs=0.01)


def test_gate_start_picks_the_largest_either_order(tmp_path):
    done, figures = run_post(record(tmp_path, {"ia1": -76e-12, "qb2": 38e-12}))
    assert done.returncode == 0, done.stderr
    assert figures["gate_start_mv"] == pytest.approx([-4.0], abs=0.01)
    done, figures = run_post(record(tmp_path, {"ia1": 76e-12, "qb2": -38e-12}))
    assert figures["gate_start_mv"] == pytest.approx([4.0], abs=0.01)


def test_short_record_fails(tmp_path):
    done, figures = run_post(record(tmp_path, {}, end=100e-9))
    assert done.returncode != 0
    assert "offset_i_mv" not in figures


def test_missing_conductance_fails(tmp_path):
    folder = record(tmp_path, {})
    (folder / "run.log").write_text("gate_conductance_ia1_ns = 19.0\n")
    done, figures = run_post(folder)
    assert done.returncode != 0
    assert "gate_conductance_ia2_ns" in done.stderr
    assert "gate_start_mv" not in figures


def test_truncated_raw_fails(tmp_path):
    folder = record(tmp_path, {})
    blob = (folder / "mismatch.raw").read_bytes()
    (folder / "mismatch.raw").write_bytes(blob[: len(blob) * 3 // 4])
    done, figures = run_post(folder)
    assert done.returncode != 0
    assert not figures
