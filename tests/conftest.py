import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_case(tmp_path_factory, deck):
    """Folder where ngspice ran a case deck, with its output as run.log."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    folder = tmp_path_factory.mktemp(Path(deck).stem)
    shutil.copy(CASES / deck, folder)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return folder


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Binary and ascii raw files of the RC case, made by ngspice here."""
    folder = run_case(tmp_path_factory, "rc_first_order.sp")
    return folder / "rc_ac.raw", folder / "rc_ac_ascii.raw"


@pytest.fixture(scope="session")
def rc_noise(tmp_path_factory):
    """Folder of the RC noise case as the ber noise deck leaves its own: run.log and ber_noise.raw."""
    return run_case(tmp_path_factory, "rc_noise.sp")
