import pathlib
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Raw files of a 1 kOhm, 2 pF step (time constant 2 ns), written by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the raw reader cannot be tested on its own files")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    print("running ngspice on tests/cases/rc_step.sp")
    done = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder
