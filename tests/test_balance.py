# ============================================================================
# test_balance.py  Edge balance of dly2_1 and dlyp4_1
# ============================================================================
from pathlib import Path

import pytest

from odrac.char import balance, config, liberty
from odrac.char.liberty import LibertyError

ROOT = Path(__file__).parent.parent
KIT_FIGURES = ROOT / "tests" / "cases" / "balance" / "kitcells.txt"
KIT_GATE = "sg13g2_dlygate4sd1_1"
# every corner of the sign-off configuration, the fast one among them
CORNERS = tuple(corner.name for corner in config.corners())
GREATEST_SPREAD = 0.10


def table(kind, value, size=3):
    """A size by size table holding value at its middle and 9 elsewhere."""
    rows = []
    for row in range(size):
        items = [value if (row, column) == (size // 2, size // 2) else 9.0 for column in range(size)]
        rows.append('"' + ", ".join(f"{item:g}" for item in items) + '"')
    index = '"' + ", ".join(str(0.1 * (item + 1)) for item in range(size)) + '"'
    return (f"{kind} (delay_template) {{ index_1 ({index}); index_2 ({index}); "
            f"values ({', '.join(rows)}); }}")


def library(rise, fall, rise_slew=0.2, fall_slew=0.2, size=3):
    timing = " ".join(table(kind, value, size) for kind, value in
                      zip(balance.KINDS, (rise, fall, rise_slew, fall_slew)))
    text = (f"library (test) {{ cell (dly) {{ pin (X) {{ direction : output; "
            f"timing () {{ related_pin : \"A\"; {timing} }} }} }} }}")
    return liberty.parse(text)


# ----------------------------------------------------------------------------
# Synthetic tables
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("rise, fall", [(0.400, 0.440), (0.440, 0.400)])
def test_spread_at_the_limit_passes_in_both_orders(rise, fall):
    arcs = balance.edges(library(rise, fall), "dly")
    assert balance.faults(arcs, 0.10, 0.2) == []


@pytest.mark.parametrize("rise, fall", [(0.400, 0.4404), (0.4404, 0.400)])
def test_spread_just_past_the_limit_fails_in_both_orders(rise, fall):
    arcs = balance.edges(library(rise, fall), "dly")
    [fault] = balance.faults(arcs, 0.10, 0.2)
    assert "differ by 10.1%, more than 10%" in fault


def test_middle_point_is_read():
    [arc] = balance.edges(library(0.3, 0.31, 0.25, 0.19, size=7), "dly")
    assert (arc.rise, arc.fall, arc.rise_slew, arc.fall_slew) == (0.3, 0.31, 0.25, 0.19)


def test_fall_slew_just_past_the_kit_gate_fails():
    arcs = balance.edges(library(0.4, 0.4, 0.30, 0.2011), "dly")
    [fault] = balance.faults(arcs, 0.10, 0.201)
    assert "fall slew 201.1 ps is slower than 201.0 ps" in fault
    assert balance.faults(balance.edges(library(0.4, 0.4, 0.30, 0.201), "dly"), 0.10, 0.201) == []


def test_rise_slew_is_not_held_to_the_fall_limit():
    arcs = balance.edges(library(0.4, 0.4, 0.30, 0.15), "dly")
    assert balance.faults(arcs, 0.10, 0.2) == []


def test_even_table_has_no_middle():
    with pytest.raises(LibertyError, match="no middle point"):
        balance.edges(library(0.4, 0.4, size=4), "dly")


def test_missing_cell_or_table_fails():
    top = library(0.4, 0.4)
    with pytest.raises(LibertyError, match="0 groups cell"):
        balance.edges(top, "nokit_cell")
    timing = top.one("cell", "dly").one("pin", "X").one("timing")
    timing.groups = [group for group in timing.groups if group.kind != "cell_fall"]
    with pytest.raises(LibertyError, match="0 groups cell_fall"):
        balance.edges(top, "dly")


def test_short_row_fails():
    top = library(0.4, 0.4)
    rise = top.one("cell", "dly").one("pin", "X").one("timing").one("cell_rise")
    rise.attributes["values"] = rise.attributes["values"][:2]
    with pytest.raises(LibertyError, match="do not match"):
        balance.edges(top, "dly")


def test_zero_time_fails():
    with pytest.raises(ValueError, match="must be positive"):
        balance.faults(balance.edges(library(0.0, 0.4), "dly"), 0.10, 0.2)


# ----------------------------------------------------------------------------
# Kit figures table
# ----------------------------------------------------------------------------

HEADER = "cell corner source rise_ps fall_ps srise_ps sfall_ps cin_fF\n"


def test_kit_figures_are_read_in_ns():
    rows = balance.kit_figures("# made by a test\n" + HEADER +
                               "kitgate typ_1p20V_25C extracted 386 391 270 202 2.18\n")
    arc = rows[("kitgate", "typ_1p20V_25C", "extracted")]
    assert (arc.rise, arc.fall, arc.fall_slew) == pytest.approx((0.386, 0.391, 0.202))


@pytest.mark.parametrize("text, message", [
    ("", "no row of figures"),
    (HEADER, "no row of figures"),
    ("kitgate typ_1p20V_25C extracted 386 391 270 202 2.18\n", "not a row"),
    (HEADER + "kitgate typ_1p20V_25C extracted 386 391 270 202\n", "not a row"),
    (HEADER + "kitgate typ_1p20V_25C extracted 386 391 270 fast 2.18\n", "not a number"),
])
def test_garbled_kit_figures_fail(text, message):
    with pytest.raises(LibertyError, match=message):
        balance.kit_figures(text)


# ----------------------------------------------------------------------------
# Select steps
# ----------------------------------------------------------------------------

def states(rises, falls=None):
    falls = falls or rises
    whens = ("!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0")
    return [balance.Edges("dlyp4_1", when, rise, fall, 0.1, 0.1)
            for when, rise, fall in zip(whens, rises, falls)]


def test_select_count_reads_both_levels():
    assert [balance.select_count(w) for w in ("!S1&!S0", "!S1&S0", "S1&!S0", "S1 & S0")] == [0, 1, 2, 3]


@pytest.mark.parametrize("when", ["S1", "S1&!S0&S0", "S2&S0", "!!S1&S0", ""])
def test_garbled_condition_fails(when):
    with pytest.raises(LibertyError):
        balance.select_count(when)


def test_rising_steps_pass_in_any_arc_order():
    arcs = states((0.67, 0.78, 0.90, 0.99))
    assert balance.step_faults(arcs) == []
    assert balance.step_faults(arcs[::-1]) == []


@pytest.mark.parametrize("rises, falls", [
    ((0.67, 0.78, 0.78, 0.99), None),
    ((0.67, 0.78, 0.90, 0.99), (0.67, 0.90, 0.78, 0.99)),
])
def test_equal_or_swapped_steps_fail(rises, falls):
    # equal rise and fall both fail in the first case, the swapped fall alone in the second
    assert len(balance.step_faults(states(rises, falls))) == (2 if falls is None else 1)


def test_missing_select_state_fails():
    with pytest.raises(LibertyError, match="not one arc"):
        balance.step_faults(states((0.67, 0.78, 0.90, 0.99))[:3])


# ----------------------------------------------------------------------------
# Committed Liberty
# ----------------------------------------------------------------------------


def test_balance_covers_three_corners():
    assert {"typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"} <= set(CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell, arcs", [("dly2_1", 1), ("dlyp4_1", 4)])
def test_delay_cells_are_balanced(corner, cell, arcs):
    # the kit gate's fall slew on its own extracted netlist is the limit
    kit = balance.kit_figures(KIT_FIGURES.read_text())[(KIT_GATE, corner, "extracted")]
    found = balance.edges(liberty.read(ROOT / "lib" / f"odrac_{corner}.lib"), cell)
    assert len(found) == arcs
    assert balance.faults(found, GREATEST_SPREAD, kit.fall_slew) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_dlyp4_delay_rises_with_the_select_count(corner):
    found = balance.edges(liberty.read(ROOT / "lib" / f"odrac_{corner}.lib"), "dlyp4_1")
    assert balance.step_faults(found) == []
