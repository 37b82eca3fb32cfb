# ============================================================================
# conftest.py  Shared pytest set-up and the list of known misses
# ============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

MISSES = ROOT / "tests" / "known_misses.txt"


def pytest_terminal_summary(terminalreporter):
    terminalreporter.section("known misses (tests/known_misses.txt)")
    if MISSES.exists() and MISSES.read_text().strip():
        for line in MISSES.read_text().splitlines():
            terminalreporter.write_line(line)
    else:
        terminalreporter.write_line("none")
