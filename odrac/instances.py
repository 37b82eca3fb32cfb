# ============================================================================
# instances.py  Generates the primitive instance layouts for signoff
# ============================================================================

import argparse
import math
import pathlib
import sys

import klayout.db as db

from odrac import params, pcells
from odrac.layout import DRAWN, Builder, context

# ----------------------------------------------------------------------------
# Fixed set
# ----------------------------------------------------------------------------

SETS = {
    "finger_stack": {
        "least":     {"type": "n", "w": "0.30u", "l": "0.13u", "fingers": "1", "stack": "1"},
        "typical":   {"type": "p", "w": "1.00u", "l": "0.13u", "fingers": "2", "stack": "2"},
        "gate_area": {"type": "p", "w": "0.30u", "l": "0.13u", "fingers": "7", "stack": "2"},
        "n_stack":   {"type": "n", "w": "0.49u", "l": "130n",  "fingers": "5", "stack": "3"},
        "n_long":    {"type": "n", "w": "0.3u",  "l": "5u",    "fingers": "6", "stack": "1"},
        "p_odd":     {"type": "p", "w": "0.87u", "l": "130n",  "fingers": "3", "stack": "1"},
        "p_stack":   {"type": "p", "w": "1.29u", "l": "0.13u", "fingers": "4", "stack": "3"},
    },
    "contact_column": {
        "least":     {"layers": "Activ/Metal1",   "height": "0.16u"},
        "typical":   {"layers": "Metal1/Metal2",  "height": "0.80u"},
        "activ":     {"layers": "Activ/Metal1",   "height": "2.975u"},
        "poly":      {"layers": "GatPoly/Metal1", "height": "1.2u"},
        "via":       {"layers": "Metal1/Metal2",  "height": "1.2u"},
    },
    "rail_pair": {
        "least":     {"width": "1"},
        "typical":   {"width": "4"},
    },
    "tap_strip": {
        "least":     {"width": "2"},
        "typical":   {"width": "4"},
    },
}

# Finger stacks abut beside each other on a shared end column in both flips.
# Flipped rows stack, so columns, rails and taps flipped top to bottom go above.
FLIPS = ("alone", "left_right", "top_bottom")
FLIPPED_ABOVE = ("contact_column", "rail_pair", "tap_strip")

TIE_SITES = "2"

# corners of the polygon that stands in for the circle of LU.b's reach
REACH_CORNERS = 256


def names():
    """Every layout of the set, in a fixed order."""
    return [f"{pcell}_{level}" + ("" if flip == "alone" else f"_{flip}")
            for pcell, levels in SETS.items() for level in levels for flip in FLIPS]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------


def boundary(builder):
    return builder.region("prBoundary").bbox()


def copy_shapes(target, source, trans):
    """Shapes of a flat source cell into the target cell, transformed."""
    for layer in DRAWN:
        shapes = target.cell.shapes(target.index[layer])
        for shape in source.cell.shapes(source.index[layer]).each():
            shapes.insert(shape, trans)


def copy_transform(pcell, box, flip):
    """The copy's flip, moved so that its boundary abuts the first one's."""
    if flip == "left_right":
        return db.Trans(db.Trans.M90, db.Vector(2 * box.right, 0))
    if pcell in FLIPPED_ABOVE:
        return db.Trans(db.Trans.M0, db.Vector(0, 2 * box.top))
    return db.Trans(db.Trans.M0, db.Vector(box.width(), box.bottom + box.top))


def needs_tie(pcell, values):
    # LU.a and LU.b want a tie within reach of every Activ, as in a row
    return pcell == "finger_stack" or (pcell == "contact_column"
                                       and values["layers"].startswith("Activ"))


# ----------------------------------------------------------------------------
# Latch-up reach
# ----------------------------------------------------------------------------


# The kit's deck flags an N+ Activ under LU.b only when no part of it lies
# within reach of a tie, so the reach of each part is measured here.
def out_of_reach(builder):
    """Parts of N+ Activ outside NWell beyond LU.b from every P+ tie, in um."""
    reach = builder.rules["LU.b"]
    if isinstance(reach, bool) or not isinstance(reach, (int, float)) or not reach > 0:
        raise ValueError(f"{builder.name}: LU.b is {reach!r}, not a positive length in um")
    dbu = builder.layout.dbu
    outside = builder.region("Activ") - builder.region("NWell")
    implant = builder.region("pSD")
    ties = (outside & implant).not_interacting(builder.region("GatPoly"))
    nplus = outside - implant

    # a polygon inside the circle, its corners one grid step in and cut
    # toward the centre, so a part less than 4 nm inside the reach may
    # still be reported
    radius = reach / dbu - 1
    disc = db.Polygon([db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle)))
                       for angle in (2 * math.pi * index / REACH_CORNERS for index in range(REACH_CORNERS))])
    covered = ties.minkowski_sum(disc) if not ties.is_empty() else db.Region()
    return [polygon.bbox().to_dtype(dbu) for polygon in (nplus - covered).each()]


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------


def label_pieces(builder, metal, names):
    """Pin and label on each Metal1 piece, left to right and then upwards."""
    dbu = builder.layout.dbu
    pieces = sorted(metal.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    for polygon, name in zip(pieces, names):
        box = polygon.bbox().to_dtype(dbu)
        builder.pin(name, (box.left, box.bottom, box.right, box.top))


# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------


def build(name):
    pcell, level, flip = split(name)
    values = SETS[pcell][level]
    rules, row = context()
    top = Builder(name)
    unit = Builder(f"{name}_unit", layout=top.layout)

    # primitive and its copy
    first = pcells.instance(pcell, **values)
    box = boundary(first)
    copy_shapes(unit, first, db.Trans())
    if flip != "alone":
        copy_shapes(unit, first, copy_transform(pcell, box, flip))

    # columns stand on the NMOS band, away from the tap strip's NWell
    shift = db.Vector(0, 0)
    if pcell == "contact_column":
        shift = db.DVector(0, row.nmos_bottom + rules["Cnt.c"]).to_itype(top.layout.dbu)

    # tap strip on the left, whose NWell a PMOS well meets and N+ Activ keeps NW.d from
    if needs_tie(pcell, values):
        tie = pcells.instance("tap_strip", width=TIE_SITES)
        copy_shapes(top, tie, db.Trans())
        dbu = top.layout.dbu
        clear = rules["NW.d"] if unit.region("NWell").is_empty() else rules["NW.c"]
        left = tie.region("NWell").bbox().right + round(clear / dbu)

        # a PMOS stack's pSD meets the strip above the tap's N+ tie edge to
        # edge, and reaches the cell top as that strip does
        activ = unit.region("Activ").bbox().left
        implant = unit.region("pSD")
        if not implant.is_empty():
            left = tie.region("pSD").bbox().right + activ - implant.bbox().left
        shift = db.Vector(left - activ, shift.y)
        if not implant.is_empty():
            cover = implant.bbox().moved(shift).to_dtype(dbu)
            top.box("pSD", cover.left, row.tap_psd_top, cover.right, row.height)
    copy_shapes(top, unit, db.Trans(shift))

    # N+ Activ past LU.b from the strip gets a tap strip across the whole
    # instance, flipped above it and sharing its VDD rail as a flipped row does
    if needs_tie(pcell, values) and out_of_reach(top):
        dbu = top.layout.dbu
        right = top.region("prBoundary").bbox().to_dtype(dbu).right
        strip = pcells.instance("tap_strip", width=str(math.ceil(right / row.site_width - 1e-9)))
        copy_shapes(top, strip, db.Trans(db.Trans.M0, db.DVector(0, 2 * row.height).to_itype(dbu)))

    # ports on Metal1
    metal = unit.region("Metal1").moved(shift)
    if pcell == "finger_stack":
        label_pieces(top, metal, [("S", "D")[index % 2] for index in range(metal.count())])
    elif pcell == "contact_column":
        label_pieces(top, metal, ("A", "B"))
    unit.cell.delete()
    return top


# ----------------------------------------------------------------------------
# Ports of the layouts with no device
# ----------------------------------------------------------------------------

# signoff's analog lvs refuses a schematic with no device, so these layouts
# are held to their schematic's ports by connectivity alone
CONDUCTORS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
JOINS = (("Cont", "Activ"), ("Cont", "GatPoly"), ("Cont", "Metal1"),
         ("Metal1", "Via1"), ("Via1", "Metal2"))


class PortError(ValueError):
    pass


def schematic_ports(path, name):
    """Port names on the .SUBCKT line of a CDL file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PortError(f"{path}: cannot be read: {error}") from None
    for line in lines:
        words = line.split()
        if words[:1] and words[0].upper() == ".SUBCKT":
            if len(words) < 2 or words[1] != name:
                raise PortError(f"{path}: .SUBCKT {' '.join(words[1:2])} is not {name}")
            return words[2:]
    raise PortError(f"{path}: no .SUBCKT line")


def port_nets(builder):
    """Each label of the top cell with the net of drawn conductors under it."""
    layout, rules = builder.layout, builder.rules
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, builder.cell, []))
    layers = {name: extractor.make_layer(layout.layer(*rules.layer(name)), name)
              for name in CONDUCTORS}
    for name in CONDUCTORS:
        extractor.connect(layers[name])
    for lower, upper in JOINS:
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    nets = []
    texts = builder.cell.shapes(builder.index["Metal1.text"])
    for text in texts.each():
        if not text.is_text():
            continue
        point = text.dtext.trans.disp
        net = extractor.probe_net(layers["Metal1"], db.DPoint(point.x, point.y))
        if net is None:
            raise PortError(f"{builder.name}: label {text.text_string} lies on no Metal1")
        nets.append((text.text_string, net.cluster_id))
    return nets


def check_ports(builder, ports, joined=()):
    """Faults of the layout's labels against the schematic's ports."""
    faults = []
    nets = port_nets(builder)
    by_net = {}
    for label, net in nets:
        by_net.setdefault(net, set()).add(label)
    for labels in by_net.values():
        if len(labels) > 1:
            faults.append(f"ports {', '.join(sorted(labels))} are one net")
    for port in ports:
        pieces = {net for label, net in nets if label == port}
        if not pieces:
            faults.append(f"port {port} has no label")
        elif len(pieces) > 1 and port not in joined:
            faults.append(f"port {port} is in {len(pieces)} pieces")
    for label in sorted({label for label, _ in nets} - set(ports)):
        faults.append(f"label {label} is no port of the schematic")
    return faults


# ----------------------------------------------------------------------------
# Schematics of the finger stacks
# ----------------------------------------------------------------------------

def _size(name, value):
    number = params.length(name, value)
    return f"{number:.2f}u" if round(number * 100, 6).is_integer() else f"{number:.3f}u"


# Written from the parameter set alone: contact columns alternate S and D from
# the left, each finger is a chain of its gates in series, and a copy beside
# the first continues the columns from the shared one.
def stack_schematic(name):
    pcell, level, flip = split(name)
    if pcell != "finger_stack":
        raise KeyError(f"{name}: only finger stack schematics are generated")
    values = SETS[pcell][level]
    kind, fingers, stack = values["type"], int(values["fingers"]), int(values["stack"])
    device, bulk = ("MN", "VSS") if kind == "n" else ("MP", "VDD")
    model = f"sg13_lv_{kind}mos"
    size = f"w={_size('w', values['w'])} l={_size('l', values['l'])} ng=1 m=1"
    copies = 1 if flip == "alone" else 2
    title = {"alone": "", "left_right": " and its mirror", "top_bottom": " and its upturned copy"}[flip]
    lines = ["* " + "=" * 76,
             f"* {name}.cdl  {kind.upper()}MOS finger stack, set {level}{title}",
             "* " + "=" * 76,
             "* Generated by python -m odrac.instances --cdl from the parameter set",
             f"* {', '.join(f'{key} {value}' for key, value in values.items())}",
             "",
             f".SUBCKT {name} S D VDD VSS",
             "*.PININFO S:B D:B VDD:B VSS:B",
             "* gates not contacted"]
    index = 0
    for finger in range(copies * fingers):
        left, right = ("S", "D") if finger % 2 == 0 else ("D", "S")
        nodes = [left] + [f"X{index + gate}" for gate in range(stack - 1)] + [right]
        for gate in range(stack):
            lines.append(f"{device}{index} {nodes[gate + 1]} G{index} {nodes[gate]} {bulk} {model} {size}")
            index += 1
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def split(name):
    for pcell, levels in SETS.items():
        for level in levels:
            stem = f"{pcell}_{level}"
            for flip in FLIPS:
                if name == stem + ("" if flip == "alone" else f"_{flip}"):
                    return pcell, level, flip
    raise KeyError(f"no primitive instance {name!r}; instances are {', '.join(names())}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.instances")
    parser.add_argument("instances", nargs="*", default=names())
    parser.add_argument("--dir", default="build/primitives")
    parser.add_argument("--cdl", metavar="DIR", help="write the finger stack schematics to DIR instead")
    args = parser.parse_args(argv)

    if args.cdl:
        folder = pathlib.Path(args.cdl)
        folder.mkdir(parents=True, exist_ok=True)
        for name in args.instances:
            if name.startswith("finger_stack_"):
                (folder / f"{name}.cdl").write_text(stack_schematic(name))
                print(f"cdl: {folder / name}.cdl")
        return 0

    rules, _ = context()
    print(f"rules: {rules.source}")
    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    for name in args.instances:
        path = folder / f"{name}.gds"
        build(name).write(path)
        print(f"gds: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
