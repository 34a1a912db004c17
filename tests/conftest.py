import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def ladder_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("ladder")
    shutil.copy(CASES / "rc_ladder.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc_ladder.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode:
        pytest.fail(f"ngspice failed on rc_ladder.sp: {done.stdout[-400:]}")
    return folder
