# ============================================================================
# conftest.py -- test path set-up and generated waveform cases
# ============================================================================

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
DECKS = ("rc_step.sp", "trim_limit_cycle.sp")


# ---------------------------------------------------------------- waveform cases
@pytest.fixture(scope="session")
def raw_cases(tmp_path_factory):
    """Folder holding the raw files that the case decks write, and two broken ones."""
    folder = tmp_path_factory.mktemp("raw_cases")
    for deck in DECKS:
        shutil.copy(os.path.join(CASES, deck), folder)
        # A missing ngspice raises here, so the tests that need it fail, never skip.
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    with open(folder / "rc_step.raw", "rb") as stream:
        head = stream.read(1200)
    (folder / "truncated.raw").write_bytes(head)
    (folder / "garbled.raw").write_text("not a raw file\n")
    return folder
