# ==============================================================================
# conftest.py  shared fixtures of the measurement tests
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def tones_folder(tmp_path_factory):
    """A run folder holding the raw files that ngspice writes from the tones case."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the raw-file cases cannot be made")
    folder = tmp_path_factory.mktemp("tones")
    shutil.copy(CASES / "tones.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "tones.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (folder / "tones.raw").is_file()
    return folder
