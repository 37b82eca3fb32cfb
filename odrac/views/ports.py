# ============================================================================
# ports.py  Pin boxes and Magic ports of the built cells
# ============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from odrac import cells
from odrac.instances import PortError, schematic_ports
from odrac.layout import context

ROOT    = Path(__file__).resolve().parent.parent.parent
SCRIPT  = Path(__file__).with_name("ports.tcl")
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MINUTES = 2

# Magic's start-up chatter ends where it loads the script. After that, a good
# read of one GDS prints only these lines, so any other line is a fault.
SCRIPT_START = re.compile(r'Loading ".*" from command line\.')
READ_LINES = (
    re.compile(r"Warning: Calma reading is not undoable!  I hope that's OK\."),
    re.compile(r"Library written using GDS-II Release \S+"),
    re.compile(r"Library name: \S+"),
    re.compile(r'Reading "[^"]+"\.'),
)
PORT_LINE = re.compile(r"port (\d+) (\S+)")


class PortsError(ValueError):
    pass


def default_magicrc():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC


def schematic_pins(path, name):
    """Pin names on the cell's .SUBCKT line, the rails among them."""
    try:
        return schematic_ports(path, name)
    except PortError as error:
        raise PortsError(str(error)) from None


# ----------------------------------------------------------------------------
# Pin boxes, read with KLayout
# ----------------------------------------------------------------------------

def _layout(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PortsError(f"{path}: cannot be read ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise PortsError(f"{path}: no cell {name}")
    return layout, cell


def pin_faults(path, name, pins):
    """Faults of each label against the one Metal1.pin box it must sit on."""
    layout, cell = _layout(path, name)
    rules = context()[0]
    metal, pin, text = (layout.find_layer(*rules.layer(layer))
                        for layer in ("Metal1", "Metal1.pin", "Metal1.text"))
    if metal is None or pin is None or text is None:
        raise PortsError(f"{path}: Metal1, Metal1.pin or Metal1.text missing")
    conductor = db.Region(cell.begin_shapes_rec(metal)).merged()
    shapes = [found.shape().polygon.transformed(found.trans())
              for found in cell.begin_shapes_rec(pin) if not found.shape().is_text()]
    labels = [(found.shape().text_string, found.trans() * found.shape().text.trans.disp.to_p())
              for found in cell.begin_shapes_rec(text) if found.shape().is_text()]

    faults = []
    names = [label for label, _ in labels]
    for label in sorted(set(names)):
        if names.count(label) > 1:
            faults.append(f"label {label} appears {names.count(label)} times")
        if label not in pins:
            faults.append(f"label {label} is no pin of the schematic")
    faults += [f"pin {wanted} has no label" for wanted in pins if wanted not in names]

    held = set()
    for label, point in labels:
        place = f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
        under = [index for index, shape in enumerate(shapes) if shape.inside(point)]
        held.update(under)
        if not under:
            faults.append(f"label {label} at {place} is on no Metal1.pin shape")
        elif len(under) > 1:
            faults.append(f"label {label} at {place} is on {len(under)} Metal1.pin shapes")
        elif not shapes[under[0]].is_box():
            faults.append(f"label {label} at {place} is on a Metal1.pin polygon, not a box")
        elif not (db.Region(shapes[under[0]]) - conductor).is_empty():
            faults.append(f"the Metal1.pin box of {label} leaves Metal1")
    for index in sorted(set(range(len(shapes))) - held):
        box = shapes[index].bbox().to_dtype(layout.dbu)
        faults.append(f"Metal1.pin shape at ({box.left:g}, {box.bottom:g}) has no label")
    return faults


# ----------------------------------------------------------------------------
# Ports, read with Magic
# ----------------------------------------------------------------------------

def read_result(text, name):
    """Port names from the result file of ports.tcl, in Magic's index order."""
    lines = text.splitlines()
    if not lines:
        raise PortsError(f"{name}: Magic wrote no result")
    *body, last = lines
    if last.startswith("failed "):
        raise PortsError(f"{name}: Magic failed: {last[len('failed '):]}")
    if last != "done":
        raise PortsError(f"{name}: Magic's result ends in {last!r}, not done")
    found = []
    for number, line in enumerate(body, 1):
        match = PORT_LINE.fullmatch(line)
        if match is None:
            raise PortsError(f"{name}: line {number} of Magic's result is not understood: {line!r}")
        found.append(match.group(2))
    return found


def read_log(text, name):
    """Lines that Magic printed after the script started and that a good read never prints."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if SCRIPT_START.fullmatch(line)), None)
    if start is None:
        raise PortsError(f"{name}: Magic never loaded the script")
    return [f"Magic printed {line.strip()!r}" for line in lines[start + 1:]
            if line.strip() and not any(known.fullmatch(line) for known in READ_LINES)]


def magic_ports(gds, name, magicrc, folder):
    """Port names of the cell as Magic reads it, and the faults of its log."""
    magic = shutil.which("magic")
    if magic is None:
        raise PortsError("magic is not on PATH")
    for need, what in ((gds, "GDS"), (magicrc, "magicrc")):
        if not Path(need).is_file():
            raise PortsError(f"{name}: no {what} at {need}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result, log = folder / "ports.txt", folder / "magic.log"
    result.unlink(missing_ok=True)
    environment = os.environ | {"PORTS_CELL": name, "PORTS_GDS": str(Path(gds).resolve()),
                                "PORTS_OUT": str(result.resolve())}
    try:
        with open(log, "w") as stream:
            run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)],
                                 stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                 cwd=folder, env=environment, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise PortsError(f"{name}: Magic ran over {MINUTES} min") from None
    if run.returncode != 0:
        raise PortsError(f"{name}: Magic exited with {run.returncode}, see {log}")
    if not result.is_file():
        raise PortsError(f"{name}: Magic wrote no result, see {log}")
    return read_result(result.read_text(), name), read_log(log.read_text(errors="replace"), name)


def compare(found, wanted):
    """Faults of Magic's port names against the schematic's pins."""
    faults = [f"port {port} appears {found.count(port)} times"
              for port in sorted(set(found)) if found.count(port) > 1]
    faults += [f"pin {pin} is no port in Magic" for pin in wanted if pin not in found]
    faults += [f"port {port} is no pin of the schematic" for port in sorted(set(found) - set(wanted))]
    return faults


def check(name, gds, schematic, magicrc, folder):
    """Magic's ports of one cell, with every fault against its schematic."""
    wanted = schematic_pins(schematic, name)
    found, printed = magic_ports(gds, name, magicrc, folder)
    return found, printed + compare(found, wanted)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.views.ports")
    parser.add_argument("--cells", nargs="+", default=list(cells.CELLS))
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--schematic-dir", default=str(ROOT / "cells"))
    parser.add_argument("--magicrc", default=str(default_magicrc()))
    parser.add_argument("--out", default="build/ports")
    args = parser.parse_args(argv)

    rows, failures = [], []
    for name in args.cells:
        try:
            found, faults = check(name, Path(args.gds_dir) / f"{name}.gds",
                                  Path(args.schematic_dir) / f"{name}.cdl", args.magicrc,
                                  Path(args.out) / name)
        except PortsError as error:
            failures.append(str(error))
            rows.append((name, "not read"))
            continue
        rows.append((name, " ".join(found) or "none"))
        failures += [f"{name}: {fault}" for fault in faults]

    width = max(len("cell"), *(len(name) for name, _ in rows))
    print(f"{'cell':<{width}}  ports in Magic")
    for name, found in rows:
        print(f"{name:<{width}}  {found}")
    for failure in failures:
        print(f"ports: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
