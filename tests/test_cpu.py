# ==============================================================================
# test_cpu.py  bench times of a sign-off run
# ==============================================================================

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

loader = importlib.util.spec_from_file_location("cpu", ROOT / "doc" / "cpu.py")
cpu = importlib.util.module_from_spec(loader)
loader.loader.exec_module(cpu)


def run(folder, start, end, command="run.log.cmd"):
    folder.mkdir(parents=True)
    for name, moment in ((command, start), ("run.sp", start - 5), ("post.log", end), ("run.log", end - 1)):
        (folder / name).write_text("x")
        os.utime(folder / name, (moment, moment))


@pytest.fixture
def folder(tmp_path):
    run(tmp_path / "farlow" / "spec" / "mismatch" / "tt_sample_1", 1000, 1120)
    run(tmp_path / "farlow" / "spec" / "mismatch" / "tt_sample_2", 1000, 1360)
    run(tmp_path / "farlow" / "spec" / "conversion" / "tt", 2000, 2060)
    run(tmp_path / "farlow" / "spec" / "model" / "tt", 3000, 3600, command="command.log.cmd")
    run(tmp_path / "core" / "spec" / "conversion" / "ff_hot", 0, 30)
    return tmp_path


def test_minutes_of_each_bench(folder):
    found = cpu.timings(folder)
    assert found["farlow mismatch"] == pytest.approx((2, 8.0, 6.0))
    assert found["farlow conversion"] == pytest.approx((1, 1.0, 1.0))
    assert found["farlow model"] == pytest.approx((1, 10.0, 10.0))
    assert found["core conversion"] == pytest.approx((1, 0.5, 0.5))


def test_table_puts_the_longest_bench_first(folder):
    lines = cpu.table(cpu.timings(folder)).splitlines()
    assert lines[2].startswith("| farlow model | 1 | 10.0 |")
    assert lines[3].startswith("| farlow mismatch | 2 | 8.0 | 6.0 |")
    assert lines[-1] == "| all | 5 | 19.5 | |"


def test_missing_configuration_fails(folder):
    for path in sorted((folder / "core").rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    (folder / "core").rmdir()
    with pytest.raises(cpu.TimingError):
        cpu.timings(folder)


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "farlow" / "spec").mkdir(parents=True)
    (tmp_path / "core").mkdir()
    with pytest.raises(cpu.TimingError):
        cpu.timings(tmp_path)


def test_readme_without_markers_fails(folder, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    assert cpu.main([str(folder), "--readme", str(readme)]) == 1
