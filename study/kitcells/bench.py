# ============================================================================
# bench.py  Characteriser decks and figures at the middle index point
# ============================================================================

import argparse
import pathlib
import sys

from odrac.char import balance, cells, config, decks, figures, library, liberty
from odrac.char.run import RunError, parse

KIT_LIBERTY = decks.PDK_ROOT / config.KIT / library.KIT_LIBERTY

# middle slew and load of the kit's 7 by 7 tables
MIDDLE = 3


class BenchError(ValueError):
    pass


def grid(corner_name):
    """Slews up to the middle one and loads of the first and middle columns.

    The characteriser reads input capacitance at slew index MIDDLE and the
    least load, so both columns are run to keep its definition.
    """
    slews, loads = library.kit_index(corner_name)
    return slews[:MIDDLE + 1], [loads[0], loads[MIDDLE]]


def kit_cell(name, corner_name):
    """A one-input kit cell with its arc as the kit's Liberty gives it."""
    top = liberty.read(str(KIT_LIBERTY).format(corner=corner_name))
    group = top.one("cell", name)
    inputs, outputs, arcs = [], [], []
    for pin in group.find("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.args[0])
        elif direction == "output":
            outputs.append((pin.args[0], pin.attributes.get("function", "").strip('"')))
            for timing in pin.find("timing"):
                arcs.append(cells.Arc(timing.attributes["related_pin"], pin.args[0],
                                      timing.attributes["timing_sense"]))
    if len(inputs) != 1 or len(outputs) != 1 or len(arcs) != 1:
        raise BenchError(f"{name}: only cells with one input, one output and one arc are handled")
    return cells.Cell(name, tuple(inputs), tuple(outputs), tuple(arcs))


def cell_of(name, corner_name):
    return cells.CELLS[name] if name in cells.CELLS else kit_cell(name, corner_name)


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def write_deck(name, corner_name, netlist, folder):
    cell = cell_of(name, corner_name)
    bench = decks.Bench(cell, config.corner(corner_name), [netlist], config.cell_setup(name))
    slews, loads = grid(corner_name)
    deck, expected = decks.arc_deck(bench, cell.arcs[0], slews, loads)
    folder = pathlib.Path(folder)
    (folder / "deck.cir").write_text(deck)
    (folder / "expected.txt").write_text("\n".join(expected) + "\n")


def measured(name, corner_name, folder):
    """Figures of a finished run folder, as the characteriser computes them."""
    cell = cell_of(name, corner_name)
    corner = config.corner(corner_name)
    arc = cell.arcs[0]
    folder = pathlib.Path(folder)
    values = parse((folder / "ngspice.log").read_text(), (folder / "expected.txt").read_text().split())
    low, high = config.pin_levels(config.cell_setup(name), arc.related, corner.vdd)
    slews, loads = grid(corner_name)
    found = figures.arc(values, slews, loads, corner.vdd, high - low, arc.sense)
    return (found.cell_rise[MIDDLE][1], found.cell_fall[MIDDLE][1],
            found.rise_transition[MIDDLE][1], found.fall_transition[MIDDLE][1],
            (found.rise_capacitance + found.fall_capacitance) / 2)


def tabulated(name, corner_name, path):
    """Figures of a Liberty file at the middle index point."""
    top = liberty.read(path)
    arcs = balance.edges(top, name)
    inputs = [pin for pin in top.one("cell", name).find("pin") if pin.attributes.get("direction") == "input"]
    if len(inputs) != 1 or len(arcs) != 1:
        raise BenchError(f"{path}: {name} has more than one input or arc")
    rise, fall, rise_slew, fall_slew = arcs[0][2:]
    return rise, fall, rise_slew, fall_slew, float(inputs[0].attributes["capacitance"])


def print_row(name, corner_name, source, row):
    rise, fall, rise_slew, fall_slew, capacitance = row
    print(f"{name:<22} {corner_name:<16} {source:<10} {rise * 1e3:8.0f} {fall * 1e3:8.0f} "
          f"{rise_slew * 1e3:8.0f} {fall_slew * 1e3:8.0f} {capacitance * 1e3:8.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench.py")
    commands = parser.add_subparsers(dest="command", required=True)
    deck_command = commands.add_parser("deck")
    deck_command.add_argument("cell")
    deck_command.add_argument("corner")
    deck_command.add_argument("netlist")
    deck_command.add_argument("folder")
    figure_command = commands.add_parser("figures")
    figure_command.add_argument("cell")
    figure_command.add_argument("corner")
    figure_command.add_argument("source")
    figure_command.add_argument("folder")
    liberty_command = commands.add_parser("liberty")
    liberty_command.add_argument("cell")
    liberty_command.add_argument("corner")
    liberty_command.add_argument("source")
    liberty_command.add_argument("path")
    commands.add_parser("header")
    args = parser.parse_args(argv)

    try:
        if args.command == "deck":
            write_deck(args.cell, args.corner, args.netlist, args.folder)
        elif args.command == "figures":
            row = measured(args.cell, args.corner, args.folder)
            print_row(args.cell, args.corner, args.source, row)
        elif args.command == "liberty":
            print_row(args.cell, args.corner, args.source, tabulated(args.cell, args.corner, args.path))
        else:
            print(f"{'cell':<22} {'corner':<16} {'source':<10} {'rise_ps':>8} {'fall_ps':>8} "
                  f"{'srise_ps':>8} {'sfall_ps':>8} {'cin_fF':>8}")
    except (BenchError, RunError, config.ConfigError, figures.FigureError, liberty.LibertyError,
            OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
