# ============================================================================
# test_row.py  Row template values and limits
# ============================================================================
import re

import pytest

from odrac import row, rules
from odrac.row import RowError
from odrac.rules import RuleError


@pytest.fixture(scope="module")
def table():
    return rules.load()


def changed(table, values):
    base = {rule: table[rule] for rule in rules.RuleTable.USED}
    base.update(values)
    return rules.RuleTable(base, "test table", (), {}, None)


class Recording:
    def __init__(self, table):
        self.table = table
        self.source = table.source
        self.read = []

    def __getitem__(self, rule):
        self.read.append(rule)
        return self.table[rule]


# ============================================================================
# Kit table
# ============================================================================
def test_kit_values(table):
    template = row.derive(table)
    expected = {
        "height": 3.36, "site_width": 0.48, "rail_width": 0.28,
        "nmos_bottom": 0.30, "nmos_top": 1.10, "pmos_bottom": 1.72, "pmos_top": 3.05,
        "nwell_bottom": 1.41, "psd_bottom": 1.40, "gate_center": 1.41,
        "side_inset": 0.18, "nwell_overhang": 0.13,
        "ptie": (0.30, 0.64), "ntie": (2.68, 3.02),
        "tap_psd_bottom": 0.155, "tap_psd_top": 3.05,
        "tap_width": 0.96, "tap_pitch": 40.32, "farthest_activ": 19.86,
        "tie_distance": 20.16,
    }
    for name, value in expected.items():
        assert getattr(template, name) == pytest.approx(value), name
    assert template.source == table.source


# ============================================================================
# One step either side of each limit
# ============================================================================
LIMITS = [
    ("M1.e_w", 0.28, 0.275, "M1.e"),
    ("M1.b", 0.20, 0.205, "M1.b"),
    ("NW.c", 1.015, 1.02, "NW.f"),
    ("NW.d", 1.97, 1.975, "NW.e"),
    ("pSD.i", 1.73, 1.735, "NW.f"),
    # off the 5 nm grid, so psd_bottom rounds up into the pSD.i space
    ("pSD.j", 0.32, 0.321, "pSD.i"),
    ("NW.f", 0.77, 0.775, "NW.f"),
    ("NW.e", 1.27, 1.275, "NW.e"),
    ("pSD.c1", 0.145, 0.15, "pSD.c1"),
    # a wider pSD strip above the N+ tie pushes the tie out of the NWell
    ("pSD.a", 1.34, 1.345, "NW.e"),
]


@pytest.mark.parametrize("rule, passing, failing, named", LIMITS,
                         ids=[limit[0] for limit in LIMITS])
def test_limit(table, rule, passing, failing, named):
    # at the limit
    row.derive(changed(table, {rule: passing}))

    # one step past
    with pytest.raises(RowError, match=re.escape(named)):
        row.derive(changed(table, {rule: failing}))


def test_nwell_edge_check_unreachable(table):
    # band_gap already holds NW.c + NW.d, so only a tie check can fire
    for step in range(40, 400):
        for rule in ("NW.c", "NW.d"):
            values = changed(table, {rule: round(step * 0.005, 3)})
            try:
                template = row.derive(values)
            except RowError as error:
                assert "NW.c needs" not in str(error)
                continue
            assert template.pmos_bottom - template.nwell_bottom >= values["NW.c"] - 1e-9


# ============================================================================
# Tie distance
# ============================================================================
@pytest.mark.parametrize("reach, pitch", [
    ({"LU.b": 19.0}, 38.40),
    ({"LU.a": 19.0, "LU.b": 20.0}, 38.40),
    ({"LU.a": 20.0, "LU.b": 19.0}, 38.40),
    ({"LU.b": 19.86}, 40.32),
    ({"LU.b": 19.85}, 39.84),
    ({"LU.b": 0.66}, 1.92),
])
def test_tap_pitch(table, reach, pitch):
    template = row.derive(changed(table, reach))
    assert template.tap_pitch == pytest.approx(pitch)
    assert template.tie_distance == pytest.approx(pitch / 2)
    assert template.farthest_activ == pytest.approx((pitch - 0.60) / 2)
    assert template.farthest_activ <= min(reach.get("LU.a", 20.0), reach.get("LU.b", 20.0))


def test_one_site_more_passes_the_reach(table):
    template = row.derive(table)
    wider = (template.tap_pitch + template.site_width - 0.60) / 2
    assert wider > 20.0


@pytest.mark.parametrize("reach", [0.65, 0.2])
def test_tap_pitch_under_two_taps_fails(table, reach):
    with pytest.raises(RowError, match=r"LU\.b"):
        row.derive(changed(table, {"LU.b": reach}))


def test_tcl_values(table, tmp_path):
    path = tmp_path / "row.tcl"
    row.write_tcl(row.derive(table), path)
    values = dict(line.split()[1:3] for line in path.read_text().splitlines() if line.startswith("set "))
    assert values == {"odrac_site_width": "0.48", "odrac_row_height": "3.36",
                      "odrac_rail_width": "0.28", "odrac_tap_pitch": "40.32",
                      "odrac_tie_distance": "20.16"}


# ============================================================================
# Missing and garbled rules
# ============================================================================
def test_missing_rule_fails(table):
    recording = Recording(table)
    row.derive(recording)
    assert recording.read

    # each rule derive reads
    for rule in sorted(set(recording.read)):
        values = {name: table[name] for name in rules.RuleTable.USED if name != rule}
        short = rules.RuleTable(values, "test table", (), {}, None)
        with pytest.raises(RuleError, match=f"rule '{rule}' not found"):
            row.derive(short)


@pytest.mark.parametrize("rule, value", [("grid", 0.0), ("M1.b", "0.18")])
def test_garbled_rule_fails(table, rule, value):
    with pytest.raises((RowError, RuleError), match=re.escape(rule)):
        row.derive(changed(table, {rule: value}))
