# ============================================================================
# __main__.py  Characterisation decks, runs and Liberty files
# ============================================================================

import argparse
import json
import pathlib
import sys

from odrac.char import cells, config, decks, figures, library
from odrac.char.run import RunError, run
from odrac.views import access

CHAR = pathlib.Path("build/char")


def _netlists(name, setup, extracted):
    names = [name] + [other for other in config.fixture_cells(setup.fixture) if other != name]
    paths = [pathlib.Path(extracted) / f"{other}.spice" for other in names]
    for path in paths:
        if not path.is_file():
            raise config.ConfigError(f"{path} is missing; run signoff extract first")
    return paths


def _folders(corner, name, extracted):
    """(folder, deck, expected) of every run of a cell at a corner."""
    cell = cells.cell(name)
    setup = config.cell_setup(name)
    bench = decks.Bench(cell, corner, _netlists(name, setup, extracted), setup)
    slews, loads = library.kit_index(corner.name)
    base = CHAR / corner.name / name
    found = [(base / "static", *decks.static_deck(bench))]
    for arc in cell.arcs:
        found.append((base / f"arc_{arc.label}", *decks.arc_deck(bench, arc, slews, loads)))
    for pin in cell.inputs:
        if pin not in cells.arc_inputs(cell):
            found.append((base / f"pin_{pin}", *decks.pin_deck(bench, pin, slews)))
    for pin in cell.terminated:
        found.append((base / f"termination_{pin}", *decks.termination_deck(bench, pin)))
    return found


def write_decks(names, corner_names, extracted):
    targets = []
    for corner in corner_names:
        for name in names:
            for folder, deck, expected in _folders(config.corner(corner), name, extracted):
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "deck.cir").write_text(deck)
                (folder / "expected.txt").write_text("\n".join(expected) + "\n")
                (folder / ".spiceinit").write_text(decks.spiceinit())
                stale = folder / "results.json"
                if stale.exists():
                    stale.unlink()
                targets.append(folder)
    # arcs first and the slow corner first, so the last runs to start are short
    targets.sort(key=lambda folder: (not folder.name.startswith("arc_"), "typ" in folder.parts[-3]))
    rules = ["# runs of the characterisation, one ngspice each", "",
             f"all: {' '.join(str(folder / 'results.json') for folder in targets)}", ""]
    for folder in targets:
        rules += [f"{folder}/results.json: {folder}/deck.cir",
                  f"\t@$(PYTHON) -m odrac.char run {folder}", ""]
    (CHAR / "runs.mk").write_text("\n".join(rules))
    print(f"{len(targets)} runs in {CHAR / 'runs.mk'}")


def _results(folder):
    path = folder / "results.json"
    if not path.is_file():
        raise RunError(f"{folder}: no results; the run did not finish")
    return json.loads(path.read_text())


TERMINATION_HEADER = """\
# ============================================================================
# odrac_termination.txt  Termination of the receiver inputs at each corner
# ============================================================================
# Written by odrac/char (python -m odrac.char lib) from ngspice operating
# points on the netlists of signoff extract, with {current:g} A into the pin.
#
# corner            cell        pin  point_V  resistance_kohm
"""


def write_termination(names, corner_names, out_dir):
    lines = [TERMINATION_HEADER.format(current=decks.TEST_CURRENT)]
    for corner_name in corner_names:
        for cell_name in names:
            for pin in cells.cell(cell_name).terminated:
                results = _results(CHAR / corner_name / cell_name / f"termination_{pin}")
                point, resistance = figures.termination(results, pin, decks.TEST_CURRENT)
                lines.append(f"{corner_name:<19} {cell_name:<11} {pin:<4} {point:<8.4f} {resistance / 1e3:.3f}\n")
    path = pathlib.Path(out_dir) / "odrac_termination.txt"
    path.write_text("".join(lines))
    print(f"termination: {path}")


def write_library(names, corner_name, out_dir, lef_dir):
    corner = config.corner(corner_name)
    slews, loads = library.kit_index(corner_name)
    # library order, whatever the order asked for
    for cell_name in names:
        cells.cell(cell_name)
    names = [cell_name for cell_name in cells.CELLS if cell_name in names]
    name = f"odrac_{corner_name}"
    top = library.header(name, corner, slews, loads)
    for cell_name in names:
        cell = cells.cell(cell_name)
        setup = config.cell_setup(cell_name)
        base = CHAR / corner_name / cell_name
        static = _results(base / "static")
        states = decks.states(cell)
        leakage = list(zip(states, figures.leakage(static, len(states))))
        arcs, capacitance = [], {}
        for arc in cell.arcs:
            low, high = config.pin_levels(setup, arc.related, corner.vdd)
            try:
                found = figures.arc(_results(base / f"arc_{arc.label}"), slews, loads, corner.vdd,
                                    high - low, arc.sense)
            except figures.FigureError as error:
                raise figures.FigureError(f"{cell_name} {arc.label} at {corner_name}: {error}") from None
            arcs.append((arc, found))
            capacitance.setdefault(arc.related, []).append((found.rise_capacitance, found.fall_capacitance))
        inputs = {}
        for pin in cell.inputs:
            if pin in capacitance:
                rise, _ = figures.worst([pair[0] for pair in capacitance[pin]])
                fall, _ = figures.worst([pair[1] for pair in capacitance[pin]])
                inputs[pin] = (rise, fall, None)
            else:
                low, high = config.pin_levels(setup, pin, corner.vdd)
                rise_energy, fall_energy, rise, fall = figures.pin(_results(base / f"pin_{pin}"), slews, high - low)
                inputs[pin] = (rise, fall, (rise_energy, fall_energy))
        area = library.cell_area(pathlib.Path(lef_dir) / f"{cell_name}.lef", cell_name)
        library.add_cell(top, cell, area, leakage, inputs, arcs, slews, loads)
    path = pathlib.Path(out_dir) / f"{name}.lib"
    library.write(top, path, corner)
    print(f"liberty: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.char")
    commands = parser.add_subparsers(dest="command", required=True)
    deck_command = commands.add_parser("decks")
    run_command = commands.add_parser("run")
    lib_command = commands.add_parser("lib")
    for command in (deck_command, lib_command):
        command.add_argument("--cells", nargs="+", default=list(cells.CELLS))
        command.add_argument("--corners", nargs="+", default=[corner.name for corner in config.corners()])
    deck_command.add_argument("--extracted", default="build/extracted")
    lib_command.add_argument("--out", default="build/lib")
    lib_command.add_argument("--lef", default="lef")
    run_command.add_argument("folder")
    args = parser.parse_args(argv)

    try:
        if args.command == "decks":
            write_decks(args.cells, args.corners, args.extracted)
        elif args.command == "run":
            run(args.folder)
        else:
            for corner in args.corners:
                write_library(args.cells, corner, args.out, args.lef)
            write_termination(args.cells, args.corners, args.out)
    except (RunError, config.ConfigError, figures.FigureError, access.AccessError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
