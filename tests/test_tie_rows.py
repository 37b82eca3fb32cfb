# ============================================================================
# test_tie_rows.py  Derived tap pitch in the kit's latch-up rules
# ============================================================================
import shutil
from pathlib import Path

import pytest

from odrac import instances, row, rules, tierow
from odrac.layout import Builder
from odrac.tierow import TieRowError

CASES     = Path(__file__).parent / "cases" / "tierow"
TOLERANCE = 0.001


@pytest.fixture(scope="module")
def pitch():
    template = row.derive(rules.load())
    sites = round(template.tap_pitch / template.site_width)
    assert sites * template.site_width == pytest.approx(template.tap_pitch, abs=1e-6)
    return sites


def listed(markers):
    return "\n".join(f"{rule} {box}" for rule, box in markers) or "none"


# ============================================================================
# Rows
# ============================================================================
def test_cells_abut_between_taps(pitch):
    for sites in (pitch, pitch + 1):
        placed = tierow.placement(sites)
        assert placed[0] == (tierow.TAP, 0)
        assert placed[-1] == (tierow.TAP, sites)
        assert [name for name, _ in placed].count(tierow.TAP) == 2
        for (name, site), (_, following) in zip(placed, placed[1:]):
            assert following == site + tierow.sites(name)


def test_rows_differ_by_one_filler(pitch):
    narrow = [name for name, _ in tierow.placement(pitch)]
    wide = [name for name, _ in tierow.placement(pitch + 1)]
    assert sorted(wide) == sorted(narrow + [tierow.FILLER])


def test_filling_wider_than_span_fails():
    with pytest.raises(TieRowError, match="does not fit"):
        tierow.placement(tierow.sites(tierow.TAP) + tierow.sites("dlyp4_1") - 1, ("dlyp4_1",))


def test_instances_on_whole_sites(pitch):
    layout, top = tierow.build(pitch + 1)
    site = row.derive(rules.load()).site_width
    placed = sorted((instance.dcplx_trans.disp.x, instance.cell.name) for instance in top.each_inst())
    expected = [(at * site, name) for name, at in tierow.placement(pitch + 1)]
    assert [name for _, name in placed] == [name for _, name in sorted(expected)]
    assert [x for x, _ in placed] == pytest.approx([x for x, _ in sorted(expected)], abs=TOLERANCE)


def test_activ_across_middle(pitch):
    # Both bands must cross the point farthest from the ties, or a clean row
    # proves nothing.
    for sites in (pitch, pitch + 1):
        layout, top = tierow.build(sites)
        left, right = tierow.ntie_boxes(layout, top)
        middle = (left.right + right.left) / 2
        pmos = [polygon.bbox() for polygon in tierow.pmos_activ(layout, top)]
        assert any(box.left < middle < box.right for box in pmos), f"{sites} sites: no P+ Activ at x {middle}"
        nwell = tierow.region(layout, top, "NWell")
        nmos = tierow.region(layout, top, "Activ") - nwell - tierow.region(layout, top, "pSD")
        boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in nmos.each()]
        assert any(box.left < middle < box.right for box in boxes), f"{sites} sites: no N+ Activ at x {middle}"


def test_pitch_row_leaves_no_window(pitch):
    layout, top = tierow.build(pitch)
    left, right = tierow.lu_window(layout, top)
    assert left >= right


def test_wider_row_window_holds_pmos(pitch):
    layout, top = tierow.build(pitch + 1)
    left, right = tierow.lu_window(layout, top)
    assert right > left
    pmos = [polygon.bbox() for polygon in tierow.pmos_activ(layout, top)]
    assert any(box.left <= left and box.right >= right for box in pmos)


# The kit's deck flags an N+ Activ under LU.b only when no part of it lies
# within reach, so it shows nothing of LU.b in the wider row. The P+ ties end
# at 0.18 + 0.60 = 0.78 um and, 85 sites on, begin at 40.80 + 0.18 = 40.98 um,
# so 20.78 to 20.98 um is beyond 20 um from both.
def test_n_activ_reach_in_rows(pitch):
    for sites, parts in ((pitch, []), (pitch + 1, [(20.78, 20.98)])):
        layout, top = tierow.build(sites)
        out = instances.out_of_reach(Builder(top.name, layout=layout, cell=top))
        found = [(round(box.left, 2), round(box.right, 2)) for box in out]
        assert found == parts, f"{sites} sites"


# ============================================================================
# Kit deck
# ============================================================================
@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    return tierow.run_rows(tmp_path_factory.mktemp("tierow"))


def test_pitch_row_has_no_latchup_marker(checked, pitch):
    latchup = [marker for marker in checked[pitch] if marker[0] in tierow.LATCHUP]
    assert not latchup, listed(latchup)


def test_pitch_row_is_clean(checked, pitch):
    assert not checked[pitch], listed(checked[pitch])


def test_wider_row_shows_lu_a_in_window(checked, pitch):
    layout, top = tierow.build(pitch + 1)
    left, right = tierow.lu_window(layout, top)
    lu_a = [box for rule, box in checked[pitch + 1] if rule == "LU.a"]
    assert lu_a, listed(checked[pitch + 1])
    for box in lu_a:
        assert box.left >= left - TOLERANCE and box.right <= right + TOLERANCE, f"LU.a {box} out of x {left}..{right}"
    assert any(abs(box.left - left) < TOLERANCE and abs(box.right - right) < TOLERANCE for box in lu_a)


def test_wider_row_shows_nothing_else(checked, pitch):
    others = [marker for marker in checked[pitch + 1] if marker[0] != "LU.a"]
    assert not others, listed(others)


# ============================================================================
# Report reading
# ============================================================================
def test_markers_placed_in_top_cell():
    markers = tierow.read_report(CASES / "marker.lyrdb", "tierow_85", tierow.LATCHUP)
    found = sorted((rule, round(box.left, 4), round(box.right, 4)) for rule, box in markers)
    assert found == [("LU.a", 20.78, 20.98), ("M1.b", 39.94, 40.04), ("M1.b", 40.42, 40.52)]


def test_clean_report_has_no_marker():
    assert tierow.read_report(CASES / "clean.lyrdb", "tierow_84", tierow.LATCHUP) == []


@pytest.mark.parametrize("case, top, message", [
    ("missing.lyrdb",       "tierow_85", "is missing"),
    ("truncated.lyrdb",     "tierow_85", "is not XML"),
    ("not_report.lyrdb",    "tierow_85", "no report database"),
    ("clean.lyrdb",         "tierow_85", "not tierow_85"),
    ("no_lu_a.lyrdb",       "tierow_84", "no category LU.a"),
    ("bad_value.lyrdb",     "tierow_85", "is not a shape"),
    ("bad_trans.lyrdb",     "tierow_85", "placed by"),
    ("unlisted_cell.lyrdb", "tierow_85", "not listed"),
    ("unknown_rule.lyrdb",  "tierow_85", "which is no category"),
])
def test_bad_report_fails(case, top, message):
    with pytest.raises(TieRowError, match=message):
        tierow.read_report(CASES / case, top, tierow.LATCHUP)


def run_folder(tmp_path, report, logs=("main_log.txt", "maximal_log.txt"), top="tierow_85"):
    stem = f"{top}_{top}"
    for part, log in zip(tierow.PARTS, logs):
        shutil.copy(CASES / log, tmp_path / f"{stem}_{part}.log")
    if report:
        shutil.copy(CASES / report, tmp_path / f"{stem}_full.lyrdb")
    return stem


def test_judge_takes_markers_with_exit_one(tmp_path):
    stem = run_folder(tmp_path, "marker.lyrdb")
    assert len(tierow.judge(tmp_path, stem, "tierow_85", 1)) == 3


def test_judge_takes_clean_run_with_exit_zero(tmp_path):
    stem = run_folder(tmp_path, "clean.lyrdb", top="tierow_84")
    assert tierow.judge(tmp_path, stem, "tierow_84", 0) == []


@pytest.mark.parametrize("report, logs, returncode, message", [
    ("marker.lyrdb", ("main_log.txt", "maximal_log.txt"),     0, "exit 0 with 3 markers"),
    ("marker.lyrdb", ("main_log.txt", "maximal_log.txt"),     2, "exit 2"),
    ("marker.lyrdb", ("main_log.txt", "maximal_cut_log.txt"), 1, "sg13g2_maximal did not complete"),
    ("marker.lyrdb", ("main_log.txt",),                       1, "sg13g2_maximal wrote no log"),
    (None,           ("main_log.txt", "maximal_log.txt"),     1, "is missing"),
])
def test_judge_fails_broken_run(tmp_path, report, logs, returncode, message):
    stem = run_folder(tmp_path, report, logs)
    with pytest.raises(TieRowError, match=message):
        tierow.judge(tmp_path, stem, "tierow_85", returncode)


def test_judge_fails_exit_one_without_marker(tmp_path):
    # run_drc.py exits 1 on a crash after the decks, with a clean report
    stem = run_folder(tmp_path, "clean.lyrdb", top="tierow_84")
    with pytest.raises(TieRowError, match="exit 1 with 0 markers"):
        tierow.judge(tmp_path, stem, "tierow_84", 1)


def test_runner_that_never_starts_fails(tmp_path, pitch):
    gds = tmp_path / "row.gds"
    top = tierow.write(pitch, gds)
    with pytest.raises(TieRowError, match="wrote no log"):
        tierow.run_drc(gds, top, tmp_path / "drc", python="/bin/false")
