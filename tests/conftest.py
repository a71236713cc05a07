import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def stand_in_ngspice(monkeypatch):
    """The stand-in ngspice of tests/cases first on PATH; a deck's title picks what it writes."""
    monkeypatch.setenv("PATH", f"{CASES / 'stand_in_ngspice'}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture(scope="session")
def extracted_comparator(tmp_path_factory) -> str:
    """The comparator's netlist as signoff extracts it from build/gds (make layouts first)."""
    gds = ROOT / "build" / "gds" / "trimmed_comparator.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make layouts netlists before pytest")
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(["signoff", "extract", "signoff/comparator.toml", "trimmed_comparator",
                           "--out", str(folder / "work"), "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    netlist = folder / "trimmed_comparator.spice"
    if done.returncode != 0 or not netlist.is_file():
        pytest.fail(f"signoff extract failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    return netlist.read_text()
