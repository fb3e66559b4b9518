# ============================================================================
# origin_plugin.py : names the omvote package a test run imported
# ============================================================================

import pathlib
import sys


def pytest_terminal_summary(terminalreporter):
    module = sys.modules.get("omvote")
    where = pathlib.Path(module.__file__).resolve().parent if module else "nowhere, it was not imported"
    terminalreporter.write_line(f"omvote imported from {where}")
