import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Binary and ascii raw files of the RC case, made by ngspice here."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_first_order.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_first_order.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_ac.raw", folder / "rc_ac_ascii.raw"
