import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
NGSPICE_REASON = "ngspice not found on PATH, so the real-simulator checks cannot run"

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason=NGSPICE_REASON)
