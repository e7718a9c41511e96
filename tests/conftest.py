"""Raw files for the measurement tests, made by ngspice from the decks in tests/cases."""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def raw_folder(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed, so the raw-file cases cannot be made")
    folder = tmp_path_factory.mktemp("raw")
    for deck in sorted(CASES.glob("*.cir")):
        print(f"making {deck.name}", flush=True)
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck.name}:\n{result.stdout}\n{result.stderr}")
    return folder
