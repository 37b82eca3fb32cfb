# ============================================================================
# tierow.py  Hand-placed rows between two taps for latch-up
# ============================================================================

import argparse
import concurrent.futures
import functools
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

from odrac import cells, rules
from odrac.layout import DBU, context

TAP       = "tap_1"
FILLER    = "fill_1"

# dlyp4_1 right after the left tap puts its PMOS and NMOS Activ at x 19.53 to
# 21.75, across the middle of the span at the derived pitch and one site more.
FILLING   = ("dlyp4_1", "cms_rx_1")

# One deck process of one thread for each row, the two rows side by side.
# --mp 2 starts one KLayout run per table and took 104 s for one row.
DRC_DIR   = pathlib.PurePath("libs.tech/klayout/tech/drc")
WORKERS   = 1
THREADS   = 1


class TieRowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------

def sites(name):
    return cells.generator(name).SITES


@functools.cache
def drawn(name):
    """Generated cell, drawn once a process since dlyp4_1 takes seconds."""
    return cells.generator(name).build()


def placement(pitch_sites, filling=FILLING):
    """(cell, site) from the left tap to the right tap, pitch_sites apart."""
    spare = pitch_sites - sites(TAP) - sum(sites(name) for name in filling)
    if spare < 0:
        raise TieRowError(f"{' '.join(filling)} does not fit between taps {pitch_sites} sites apart")
    names = [TAP, *filling, *[FILLER] * spare, TAP]
    placed, site = [], 0
    for name in names:
        placed.append((name, site))
        site += sites(name)
    return placed


def build(pitch_sites, filling=FILLING, name=None):
    """Layout and top cell of one row, taps pitch_sites apart."""
    _, row = context()
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name or f"tierow_{pitch_sites}")
    masters = {}
    for cell, site in placement(pitch_sites, filling):
        if cell not in masters:
            masters[cell] = layout.create_cell(cell)
            masters[cell].copy_tree(drawn(cell).cell)
        place = db.DTrans(round(site * row.site_width, 4), 0.0)
        top.insert(db.DCellInstArray(masters[cell].cell_index(), place))
    return layout, top


def write(pitch_sites, path, filling=FILLING):
    layout, top = build(pitch_sites, filling)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return top.name


def region(layout, top, layer):
    rules, _ = context()
    index = layout.layer(*rules.layer(layer))
    return db.Region(top.begin_shapes_rec(index)).merged()


def ntie_boxes(layout, top):
    """Drawn N+ ties in um: Activ in NWell and out of pSD, left to right."""
    ties = region(layout, top, "Activ") & region(layout, top, "NWell")
    ties -= region(layout, top, "pSD")
    return sorted(polygon.bbox().to_dtype(layout.dbu) for polygon in ties.each())


def pmos_activ(layout, top):
    """P+ Activ in NWell, merged, in um."""
    activ = region(layout, top, "Activ") & region(layout, top, "NWell") & region(layout, top, "pSD")
    return [polygon.to_dtype(layout.dbu) for polygon in activ.each()]


def lu_window(layout, top):
    """Span in x that the two ties of the row leave uncovered by LU.a."""
    rules, _ = context()
    ties = ntie_boxes(layout, top)
    if len(ties) != 2:
        raise TieRowError(f"{top.name}: {len(ties)} N+ ties, the row needs exactly 2")
    reach = rules["LU.a"]
    return round(ties[0].right + reach, 4), round(ties[1].left - reach, 4)


# ----------------------------------------------------------------------------
# Kit DRC
# ----------------------------------------------------------------------------

# With --mp 1 run_drc.py runs the main deck as table "main" and the extra
# rules as sg13g2_maximal, each with a KLayout log that ends on this line.
PARTS = {
    "main":           "KLayout DRC run for tables 'main' completed",
    "sg13g2_maximal": "KLayout DRC run for maximum ruleSet completed",
}
LATCHUP = ("LU.a", "LU.b")


def runner():
    try:
        script = rules.kit_file(DRC_DIR / "run_drc.py")
    except rules.RuleError as error:
        raise TieRowError(str(error)) from None
    if not script.is_file():
        raise TieRowError(f"kit DRC runner {script} is missing")
    return script


def run_drc(gds, top, run_dir, python=None):
    """Markers of the kit deck with its extra rules, density left out."""
    gds, run_dir = pathlib.Path(gds).resolve(), pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    command = [python or sys.executable, str(runner()), f"--path={gds}", f"--topcell={top}",
               f"--run_dir={run_dir}", f"--mp={WORKERS}", f"--density_thr={THREADS}",
               "--no_density"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "runner.out").write_text(result.stdout + result.stderr)
    return judge(run_dir, f"{gds.stem}_{top}", top, result.returncode)


def judge(run_dir, stem, top, returncode):
    """Markers of one finished run, or a TieRowError if any part failed."""
    run_dir = pathlib.Path(run_dir)
    for part, last_line in PARTS.items():
        log = run_dir / f"{stem}_{part}.log"
        if not log.is_file():
            raise TieRowError(f"{top}: deck part {part} wrote no log in {run_dir}")
        if last_line not in log.read_text(errors="replace"):
            raise TieRowError(f"{top}: deck part {part} did not complete, see {log}")
    markers = read_report(run_dir / f"{stem}_full.lyrdb", top, required=LATCHUP)

    # run_drc.py exits 1 on markers and on a crash alike
    expected = 1 if markers else 0
    if returncode != expected:
        raise TieRowError(f"{top}: runner exit {returncode} with {len(markers)} markers, "
                          f"see {run_dir / 'runner.out'}")
    return markers


def run_rows(out, python=None):
    """Rows at the derived tap pitch and one site wider, both checked at once."""
    _, row = context()
    pitch = round(row.tap_pitch / row.site_width)
    if abs(pitch * row.site_width - row.tap_pitch) > 1e-6:
        raise TieRowError(f"tap pitch {row.tap_pitch} is not whole sites of {row.site_width}")
    out = pathlib.Path(out)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for pitch_sites in (pitch, pitch + 1):
            gds = out / f"tierow_{pitch_sites}.gds"
            top = write(pitch_sites, gds)
            jobs[pitch_sites] = pool.submit(run_drc, gds, top, out / f"drc_{pitch_sites}", python)
    return {pitch_sites: job.result() for pitch_sites, job in jobs.items()}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

_POINT = re.compile(r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?),(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)", re.I)
SHAPES = ("polygon", "box", "path", "edge", "edge-pair")


def _text(element, tag, path):
    found = element.find(tag)
    if found is None or found.text is None or not found.text.strip():
        raise TieRowError(f"report {path}: <{element.tag}> has no <{tag}>")
    return found.text.strip()


def _placements(cells_element, top, path):
    """Every transformation from each cell of the report into the top cell."""
    parents = {}
    for cell in cells_element.findall("cell"):
        name = _text(cell, "name", path)
        variant = (cell.findtext("variant") or "").strip()
        refs = []
        for ref in cell.iterfind("references/ref"):
            text = _text(ref, "trans", path)
            try:
                trans = db.DCplxTrans.from_s(text)
            except RuntimeError as error:
                raise TieRowError(f"report {path}: cell {name} placed by {text!r}") from error
            refs.append((_text(ref, "parent", path), trans))
        parents[f"{name}:{variant}" if variant else name] = refs

    def resolve(key, depth):
        if key == top:
            return [db.DCplxTrans()]
        if depth > len(parents) or not parents.get(key):
            raise TieRowError(f"report {path}: cell {key} does not lead to top cell {top}")
        return [outer * inner for parent, inner in parents[key] for outer in resolve(parent, depth + 1)]

    return {key: resolve(key, 0) for key in parents}


def _shape(text, path):
    kind, _, body = text.partition(":")
    points = [db.DPoint(float(x), float(y)) for x, y in _POINT.findall(body)]
    if kind.strip() not in SHAPES or not points:
        raise TieRowError(f"report {path}: marker value {text!r} is not a shape")
    box = db.DBox()
    for point in points:
        box += point
    return box


def read_report(path, top, required=()):
    """Markers of a .lyrdb as (rule, box in top-cell um), one per placement."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TieRowError(f"report {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TieRowError(f"report {path} is not XML: {error}") from error
    if root.tag != "report-database":
        raise TieRowError(f"report {path}: root <{root.tag}> is no report database")
    if _text(root, "top-cell", path) != top:
        raise TieRowError(f"report {path} is of top cell {root.findtext('top-cell')}, not {top}")
    sections = {tag: root.find(tag) for tag in ("categories", "cells", "items")}
    for tag, element in sections.items():
        if element is None:
            raise TieRowError(f"report {path} has no <{tag}>")

    rules = {_text(category, "name", path).strip("'") for category in sections["categories"].iter("category")}
    missing = [rule for rule in required if rule not in rules]
    if missing:
        raise TieRowError(f"report {path} has no category {', '.join(missing)}, so that rule never ran")

    placements = _placements(sections["cells"], top, path)
    markers = []
    for item in sections["items"].findall("item"):
        rule = _text(item, "category", path).strip("'")
        cell = _text(item, "cell", path)
        if rule not in rules:
            raise TieRowError(f"report {path}: marker of {rule}, which is no category")
        if cell not in placements:
            raise TieRowError(f"report {path}: marker of {rule} in cell {cell}, which is not listed")
        values = [_shape(value.text or "", path) for value in item.iterfind("values/value")]
        if not values:
            raise TieRowError(f"report {path}: marker of {rule} has no shape")
        markers += [(rule, trans * box) for box in values for trans in placements[cell]]
    return markers


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.tierow")
    parser.add_argument("--out", default="build/tierow", help="folder of the row GDS and DRC runs")
    args = parser.parse_args(argv)

    for pitch_sites, markers in run_rows(args.out).items():
        print(f"tierow_{pitch_sites}: {len(markers)} markers")
        for rule, box in markers:
            print(f"  {rule:12s} {box}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
