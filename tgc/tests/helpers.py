import functools
import shutil
from pathlib import Path

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
NGSPICE_REASON = "ngspice not found on PATH, so the real-simulator checks cannot run"


def needs_ngspice(test):
    """A real-simulator check, which fails when ngspice is missing."""

    @functools.wraps(test)
    def checked(*args, **kwargs):
        assert shutil.which("ngspice") is not None, NGSPICE_REASON
        return test(*args, **kwargs)

    return checked
