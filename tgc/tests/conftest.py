import shutil

import pytest

from .helpers import CASES


@pytest.fixture
def case_folder(tmp_path):
    def copy(name):
        shutil.copy(CASES / name, tmp_path / name)
        return tmp_path

    return copy


def pytest_terminal_summary(terminalreporter):
    for report in terminalreporter.stats.get("skipped", []):
        reason = report.longrepr[2] if isinstance(report.longrepr, tuple) else str(report.longrepr)
        terminalreporter.write_line(f"skipped {report.nodeid}: {reason}")
