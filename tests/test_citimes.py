# ============================================================================
# test_citimes.py  Check times read from a sign-off report
# ============================================================================

import pathlib

import pytest

from odrac import citimes

CASES = pathlib.Path(__file__).parent / "cases" / "citimes"


def test_times_in_report_order():
    times = citimes.check_times(CASES / "good.json", ["spec", "faults"])
    assert times == [("drc", 11.1, "pass"), ("spec", 39.4, "fail"), ("faults", 43.3, "pass")]


def test_printed_lines(capsys):
    assert citimes.main([str(CASES / "good.json"), "--require", "spec,faults"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[2].split() == ["citimes", "faults", "43", "s", "pass"]


@pytest.mark.parametrize("case, message", [
    ("truncated.json", "not JSON"),
    ("no_checks.json", "no checks"),
    ("no_seconds.json", "drc has no time"),
    ("word_seconds.json", "drc has no time"),
    ("negative_seconds.json", "drc has no time"),
    ("no_status.json", "drc has no status"),
    ("absent.json", "No such file"),
])
def test_garbled_report_fails(case, message):
    with pytest.raises(citimes.ReportError, match=message):
        citimes.check_times(CASES / case)


def test_required_check_missing_fails(capsys):
    with pytest.raises(citimes.ReportError, match="no check routed"):
        citimes.check_times(CASES / "good.json", ["spec", "routed"])
    assert citimes.main([str(CASES / "good.json"), "--require", "routed"]) == 1
