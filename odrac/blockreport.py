# ============================================================================
# blockreport.py  Size, cells and line lengths of the routed block
# ============================================================================

import json
import re
import sys
from collections import Counter

RECEIVER   = "cms_rx_1"
LINE_PIN   = "A"
WEAK       = "cms_wtx_1"
STRONG     = "cms_otx_1"
DRIVER_PIN = "Z"
FILLER     = "fill_1"
ROUTING    = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class ReportError(ValueError):
    pass


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# ----------------------------------------------------------------------------
# Reading the database
# ----------------------------------------------------------------------------

def _wire_lengths(odb, wire):
    """Centre-line length of a routed wire on each layer, and its via count."""
    lengths = Counter()
    vias = 0
    decoder = odb.dbWireDecoder()
    decoder.begin(wire)
    previous = None
    while True:
        opcode = decoder.next()
        if opcode == odb.dbWireDecoder.END_DECODE:
            break
        if opcode in (odb.dbWireDecoder.PATH, odb.dbWireDecoder.JUNCTION,
                      odb.dbWireDecoder.SHORT, odb.dbWireDecoder.VWIRE):
            previous = None
        elif opcode in (odb.dbWireDecoder.POINT, odb.dbWireDecoder.POINT_EXT):
            point = decoder.getPoint()
            x, y = point[0], point[1]
            if previous is not None:
                lengths[decoder.getLayer().getName()] += abs(x - previous[0]) + abs(y - previous[1])
            previous = (x, y)
        elif opcode in (odb.dbWireDecoder.VIA, odb.dbWireDecoder.TECH_VIA):
            vias += 1
    return dict(lengths), vias


def read_odb(path):
    """The figures' raw data from a routed OpenROAD database."""
    import odb

    database = odb.dbDatabase.create()
    if odb.read_db(database, str(path)) is None:
        raise ReportError(f"{path}: OpenROAD could not read the database")
    chip = database.getChip()
    if chip is None or chip.getBlock() is None:
        raise ReportError(f"{path}: no block in the database")
    block = chip.getBlock()
    die = block.getDieArea()
    core = block.getCoreArea()

    masters = {}
    for instance in block.getInsts():
        master = instance.getMaster()
        entry = masters.setdefault(master.getName(), {
            "count": 0, "width": master.getWidth(), "height": master.getHeight()})
        entry["count"] += 1

    lines = []
    for net in block.getNets():
        terms = [(term.getInst().getMaster().getName(), term.getMTerm().getName(), term)
                 for term in net.getITerms()]
        if not any(master == RECEIVER and pin == LINE_PIN for master, pin, _ in terms):
            continue
        pins = []
        for master, pin, term in terms:
            box = term.getBBox()
            pins.append({"instance": term.getInst().getName(), "master": master, "pin": pin,
                         "box": [box.xMin(), box.yMin(), box.xMax(), box.yMax()]})
        wire = net.getWire()
        lengths, vias = _wire_lengths(odb, wire) if wire is not None else ({}, 0)
        lines.append({"net": net.getName(), "pins": pins, "lengths": lengths, "vias": vias})

    return {
        "design": block.getName(),
        "dbu": block.getDbUnitsPerMicron(),
        "die": [die.xMin(), die.yMin(), die.xMax(), die.yMax()],
        "core": [core.xMin(), core.yMin(), core.xMax(), core.yMax()],
        "masters": masters,
        "lines": sorted(lines, key=lambda line: _natural(line["net"])),
    }


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _field(record, key, kind, where):
    if not isinstance(record, dict) or key not in record:
        raise ReportError(f"{where}: no '{key}'")
    value = record[key]
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise ReportError(f"{where}: '{key}' = {value!r} is not a whole number")
    if kind is not int and not isinstance(value, kind):
        raise ReportError(f"{where}: '{key}' = {value!r} is not a {kind.__name__}")
    return value


def _box(record, key, where):
    box = _field(record, key, list, where)
    if len(box) != 4 or any(isinstance(v, bool) or not isinstance(v, int) for v in box):
        raise ReportError(f"{where}: '{key}' = {box!r} is not four whole numbers")
    if box[2] <= box[0] or box[3] <= box[1]:
        raise ReportError(f"{where}: '{key}' = {box!r} is empty")
    return box


def _gap(first, second):
    """Least Manhattan distance between two boxes, zero where they touch."""
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx + dy


def summary(data):
    dbu = _field(data, "dbu", int, "database")
    if dbu <= 0:
        raise ReportError(f"database: dbu {dbu} must be above zero")
    die = _box(data, "die", "database")
    core = _box(data, "core", "database")
    masters = _field(data, "masters", dict, "database")
    if not masters:
        raise ReportError("database: no cell is placed")

    cells = {}
    for name, entry in masters.items():
        where = f"cell {name}"
        count = _field(entry, "count", int, where)
        width = _field(entry, "width", int, where)
        height = _field(entry, "height", int, where)
        if count <= 0 or width <= 0 or height <= 0:
            raise ReportError(f"{where}: count, width and height must be above zero")
        cells[name] = {"count": count, "area": count * width * height / dbu ** 2}

    core_area = (core[2] - core[0]) * (core[3] - core[1]) / dbu ** 2
    placed = sum(cell["area"] for name, cell in cells.items() if name != FILLER)
    filled = sum(cell["area"] for cell in cells.values())
    if filled > core_area * (1 + 1e-9):
        raise ReportError(f"database: cells cover {filled:.2f} um2, more than the core's {core_area:.2f}")
    return {
        "die": ((die[2] - die[0]) / dbu, (die[3] - die[1]) / dbu),
        "core": ((core[2] - core[0]) / dbu, (core[3] - core[1]) / dbu),
        "core_area": core_area,
        "utilisation": placed / core_area,
        "filled": filled / core_area,
        "cells": dict(sorted(cells.items())),
    }


def lines(data):
    """Routed length, layers and pin gap of each line, the nearer driver's gap checked."""
    dbu = _field(data, "dbu", int, "database")
    records = _field(data, "lines", list, "database")
    if not records:
        raise ReportError("database: no net reaches a receiver's line pin")

    result = []
    for record in records:
        net = _field(record, "net", str, "line")
        where = f"line {net}"
        pins = _field(record, "pins", list, where)
        ends = {}
        for pin in pins:
            master = _field(pin, "master", str, where)
            name = _field(pin, "pin", str, where)
            box = _box(pin, "box", where)
            if (master, name) in ((WEAK, DRIVER_PIN), (STRONG, DRIVER_PIN), (RECEIVER, LINE_PIN)):
                if (master, name) in ends:
                    raise ReportError(f"{where}: more than one {master}/{name}")
                ends[(master, name)] = box
        for end in ((WEAK, DRIVER_PIN), (RECEIVER, LINE_PIN)):
            if end not in ends:
                raise ReportError(f"{where}: no {end[0]}/{end[1]} on the net")

        lengths = _field(record, "lengths", dict, where)
        for layer, length in lengths.items():
            if layer not in ROUTING:
                raise ReportError(f"{where}: unknown layer {layer!r}")
            if isinstance(length, bool) or not isinstance(length, int) or length < 0:
                raise ReportError(f"{where}: length {length!r} on {layer} is not a whole number")
        total = sum(lengths.values())
        if total == 0:
            raise ReportError(f"{where}: not routed")
        # The wire may run through the pin of the nearer driver, whose own
        # metal then carries part of the way, so the nearer driver sets the gap.
        receiver = ends[(RECEIVER, LINE_PIN)]
        gap = min(_gap(box, receiver) for (master, name), box in ends.items()
                  if name == DRIVER_PIN)
        if total < gap:
            raise ReportError(f"{where}: routed length {total / dbu:.3f} um is shorter than the "
                              f"{gap / dbu:.3f} um between its nearer driver and receiver pins")
        layers = [layer for layer in ROUTING if lengths.get(layer, 0) > 0]
        result.append({"net": net, "length": total / dbu, "gap": gap / dbu, "layers": layers,
                       "by_layer": {layer: lengths[layer] / dbu for layer in layers},
                       "vias": _field(record, "vias", int, where)})
    return sorted(result, key=lambda line: _natural(line["net"]))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def tables(data):
    block = summary(data)
    routed = lines(data)
    out = []
    out.append(f"design        {data.get('design', '')}")
    out.append(f"die           {block['die'][0]:.2f} x {block['die'][1]:.2f} um")
    out.append(f"core          {block['core'][0]:.2f} x {block['core'][1]:.2f} um, "
               f"{block['core_area']:.1f} um2")
    out.append(f"utilisation   {100 * block['utilisation']:.1f} % without {FILLER}, "
               f"{100 * block['filled']:.1f} % with it")
    out.append("")
    out.append(f"{'cell':12s} {'count':>6s} {'area um2':>10s}")
    for name, cell in block["cells"].items():
        out.append(f"{name:12s} {cell['count']:6d} {cell['area']:10.2f}")
    out.append("")
    out.append(f"{'line':16s} {'length um':>10s} {'pin gap um':>11s} {'vias':>5s}  layers")
    for line in routed:
        layers = ", ".join(f"{layer} {length:.1f}" for layer, length in line["by_layer"].items())
        out.append(f"{line['net']:16s} {line['length']:10.2f} {line['gap']:11.2f} "
                   f"{line['vias']:5d}  {layers}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) == 2 and argv[1].endswith(".json"):
        with open(argv[1]) as handle:
            try:
                data = json.load(handle)
            except json.JSONDecodeError as error:
                raise ReportError(f"{argv[1]}: {error}") from None
    elif len(argv) == 3 and argv[2].endswith(".json"):
        data = read_odb(argv[1])
        text = tables(data)
        with open(argv[2], "w") as handle:
            json.dump(data, handle, indent=1, sort_keys=True)
        with open(argv[2][:-len(".json")] + ".txt", "w") as handle:
            handle.write(text)
    else:
        raise SystemExit("usage: openroad -python odrac/blockreport.py BLOCK.odb REPORT.json\n"
                         "       python -m odrac.blockreport REPORT.json")
    sys.stdout.write(tables(data))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ReportError) as error:
        sys.stderr.write(f"blockreport: {error}\n")
        sys.exit(1)
