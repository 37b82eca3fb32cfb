# ============================================================================
# test_access.py  Via1 landings on Metal2 tracks, limits and failures
# ============================================================================
import re
from pathlib import Path

import pytest

from odrac import rules
from odrac.views import access
from odrac.views.access import AccessError

CASES = Path(__file__).parent / "cases" / "access"
LEF   = Path(__file__).parent.parent / "lef"


@pytest.fixture(scope="module")
def table():
    return rules.load()


def tracks_by_cell(path, table):
    return {cell: found for cell, pin, found in access.check(path, table)}


# ============================================================================
# Library LEF
# ============================================================================
@pytest.mark.parametrize("cell", ["dly2_1", "cms_rx_1"])
def test_every_signal_pin_reached(cell, table):
    result = access.check(LEF / f"{cell}.lef", table)
    assert result
    for name, pin, found in result:
        assert name == cell
        assert found, f"{cell} pin {pin} has no track"


@pytest.mark.parametrize("cell", ["tap_1", "fill_1", "odrac_site"])
def test_no_signal_pins(cell, table):
    assert access.check(LEF / f"{cell}.lef", table) == []


def test_library_passes(capsys):
    assert access.main([str(path) for path in sorted(LEF.glob("*.lef"))]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["dly2_1", "A", "0.96"] in rows


# ============================================================================
# Landing limits
# ============================================================================
@pytest.mark.parametrize("cell, expected", [
    ("vertical_limit",    (0.48,)),
    ("vertical_narrow",   ()),
    ("vertical_short",    ()),
    ("horizontal_limit",  (0.48,)),
    ("horizontal_narrow", ()),
    ("horizontal_short",  ()),
    ("split_limit",       (0.48,)),
    ("off_track",         ()),
])
def test_landing_limits(cell, expected, table):
    assert tracks_by_cell(CASES / "limits.lef", table)[cell] == expected


@pytest.mark.parametrize("cell", ["left_edge", "right_edge", "bottom_edge", "top_edge"])
def test_landing_outside_cell(cell, table):
    assert tracks_by_cell(CASES / "edges.lef", table)[cell] == ()


def test_length_at_reach(table):
    assert access.check(CASES / "reach_limit.lef", table) == [("reach_limit", "A", (0.48,))]


def test_limits_come_from_table(table):
    wider_cap = {"V1.a": table["V1.a"], "V1.c": table["V1.c"], "V1.c1": table["V1.c1"] + 0.005}
    found = tracks_by_cell(CASES / "limits.lef", wider_cap)
    assert found["vertical_limit"] == ()
    assert found["horizontal_limit"] == ()


# ============================================================================
# Reports
# ============================================================================
def test_unreachable_pin_reported_in_either_order(table, capsys):
    result = access.check(CASES / "two_pins.lef", table)
    assert result == [("reachable_first", "A", (0.48,)), ("reachable_first", "B", ()),
                      ("reachable_last", "A", ()), ("reachable_last", "B", (0.48,))]

    assert access.main([str(CASES / "two_pins.lef")]) == 1
    err = capsys.readouterr().err
    assert "reachable_first pin B: no Metal2 track" in err
    assert "reachable_last pin A: no Metal2 track" in err
    assert "reachable_first pin A" not in err
    assert "reachable_last pin B" not in err


def test_width_off_pitch(table):
    with pytest.raises(AccessError, match="odd_width is not a whole number of 0.48 um wide"):
        access.check(CASES / "width.lef", table)


def test_no_arguments(capsys):
    assert access.main([]) == 1
    assert "usage" in capsys.readouterr().err


# ============================================================================
# Inputs that cannot be checked
# ============================================================================
@pytest.mark.parametrize("case, message", [
    ("garbled_rect",      "garbled_rect.lef:17: cannot parse 'RECT 0.375 1 0.585 ;'"),
    ("garbled_number",    "'1.2905' is not a length in whole nanometres"),
    ("overflow_number",   "'1e999999999' is not a length in whole nanometres"),
    ("huge_number",       "'1000.001' lies beyond 1000000 nm"),
    ("no_port",           "PIN A of no_port has no Metal1 PORT"),
    ("metal2_port",       "PIN A of metal2_port has no Metal1 PORT"),
    ("no_size",           "MACRO no_size has no SIZE"),
    ("unknown_statement", "cannot parse 'ANTENNAGATEAREA 0.1 ;' in PIN A"),
    ("truncated",         "ends before the END of PORT A"),
    ("empty",             "ends before END LIBRARY"),
])
def test_unreadable_input(case, message, table, capsys):
    with pytest.raises(AccessError, match=re.escape(message)):
        access.check(CASES / f"{case}.lef", table)

    assert access.main([str(CASES / f"{case}.lef")]) == 1
    assert capsys.readouterr().err.startswith("access: ")


def test_missing_file(tmp_path, table, capsys):
    missing = tmp_path / "missing.lef"
    with pytest.raises(AccessError, match="missing.lef: cannot be read: No such file"):
        access.check(missing, table)

    assert access.main([str(LEF / "dly2_1.lef"), str(missing)]) == 1
    captured = capsys.readouterr()
    assert ["dly2_1", "X", "2.88"] in [line.split() for line in captured.out.splitlines()]
    assert "cannot be read" in captured.err
