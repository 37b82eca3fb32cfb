# ============================================================================
# balance.py  Edge balance of delay cells at the middle index point
# ============================================================================

from typing import NamedTuple

from odrac.char.liberty import LibertyError

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class Edges(NamedTuple):
    cell: str
    when: str
    rise: float
    fall: float
    rise_slew: float
    fall_slew: float


def middle(group, kind):
    """A table's value at its middle slew and middle load, in ns."""
    table = group.one(kind)
    slews, loads, values = table.index(1), table.index(2), table.table()
    if len(slews) % 2 == 0 or len(loads) % 2 == 0:
        raise LibertyError(f"{kind}: {len(slews)} by {len(loads)} table has no middle point")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{kind}: values do not match the {len(slews)} by {len(loads)} index")
    return values[len(slews) // 2][len(loads) // 2]


def edges(top, name):
    """Middle-point delays and slews of every timing arc of a cell."""
    cell = top.one("cell", name)
    found = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            figures = [middle(timing, kind) for kind in KINDS]
            found.append(Edges(name, timing.attributes.get("when", ""), *figures))
    if not found:
        raise LibertyError(f"cell {name}: no timing arc")
    return found


def spread(first, second):
    """How much the longer of two times exceeds the shorter."""
    if first <= 0 or second <= 0:
        raise ValueError(f"times {first} and {second} must be positive")
    return max(first, second) / min(first, second) - 1


def faults(arcs, greatest_spread, slowest_fall_slew):
    """Arcs whose edges differ too much or whose fall is too slow."""
    found = []
    for arc in arcs:
        label = f"{arc.cell} {arc.when}".strip()
        difference = spread(arc.rise, arc.fall)
        if difference > greatest_spread:
            found.append(f"{label}: rise {arc.rise * 1e3:.1f} ps and fall {arc.fall * 1e3:.1f} ps "
                         f"differ by {difference:.1%}, more than {greatest_spread:.0%}")
        if arc.fall_slew > slowest_fall_slew:
            found.append(f"{label}: fall slew {arc.fall_slew * 1e3:.1f} ps is slower than "
                         f"{slowest_fall_slew * 1e3:.1f} ps")
    return found


def select_count(when):
    """S1 S0 of a condition such as "S1&!S0" as the count 0 to 3."""
    levels = {}
    for term in when.replace(" ", "").split("&"):
        name = term.lstrip("!")
        if name not in ("S0", "S1") or name in levels or term.count("!") > 1:
            raise LibertyError(f"when {when!r}: {term!r} is not one select level")
        levels[name] = not term.startswith("!")
    if set(levels) != {"S0", "S1"}:
        raise LibertyError(f"when {when!r}: S0 and S1 are not both given")
    return 2 * levels["S1"] + levels["S0"]


def step_faults(arcs):
    """Select states whose delay is not longer than the state one count below."""
    ordered = sorted(arcs, key=lambda arc: select_count(arc.when))
    counts = [select_count(arc.when) for arc in ordered]
    if counts != [0, 1, 2, 3]:
        raise LibertyError(f"select counts {counts}, not one arc for each of 0 to 3")
    found = []
    for lower, upper in zip(ordered, ordered[1:]):
        for edge in ("rise", "fall"):
            if getattr(upper, edge) <= getattr(lower, edge):
                found.append(f"{upper.cell} {upper.when}: {edge} {getattr(upper, edge) * 1e3:.1f} ps "
                             f"is not longer than {getattr(lower, edge) * 1e3:.1f} ps of {lower.when}")
    return found


# ----------------------------------------------------------------------------
# Kit cell figures from study/kitcells/run.sh
# ----------------------------------------------------------------------------

COLUMNS = ("cell", "corner", "source", "rise_ps", "fall_ps", "srise_ps", "sfall_ps", "cin_fF")


def kit_figures(text):
    """Rows of the study's table by cell, corner and source, in ns and pF."""
    rows, header = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("#"):
            continue
        if tuple(words) == COLUMNS:
            header = True
            continue
        if not header or len(words) != len(COLUMNS):
            raise LibertyError(f"line {number}: not a row of {' '.join(COLUMNS)}")
        try:
            numbers = [float(word) * 1e-3 for word in words[3:]]
        except ValueError:
            raise LibertyError(f"line {number}: not a number in {line.strip()!r}") from None
        rows[tuple(words[:3])] = Edges(words[0], "", *numbers[:4])
    if not rows:
        raise LibertyError("no row of figures")
    return rows
