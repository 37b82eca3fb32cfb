# ============================================================================
# instances.py  Generates the primitive instance layouts for signoff
# ============================================================================

import argparse
import pathlib
import sys

import klayout.db as db

from odrac import pcells
from odrac.layout import DRAWN, Builder, context

# ----------------------------------------------------------------------------
# Fixed set
# ----------------------------------------------------------------------------

SETS = {
    "finger_stack": {
        "least":   {"type": "n", "w": "0.30u", "l": "0.13u", "fingers": "1", "stack": "1"},
        "typical": {"type": "p", "w": "1.00u", "l": "0.13u", "fingers": "2", "stack": "2"},
    },
    "contact_column": {
        "least":   {"layers": "Activ/Metal1", "height": "0.16u"},
        "typical": {"layers": "Metal1/Metal2", "height": "0.80u"},
    },
    "rail_pair": {
        "least":   {"width": "1"},
        "typical": {"width": "4"},
    },
    "tap_strip": {
        "least":   {"width": "2"},
        "typical": {"width": "4"},
    },
}

# Finger stacks abut beside each other on a shared end column in both flips.
# Flipped rows stack, so columns, rails and taps flipped top to bottom go above.
FLIPS = ("alone", "left_right", "top_bottom")
FLIPPED_ABOVE = ("contact_column", "rail_pair", "tap_strip")

TIE_SITES = "2"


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


def split(name):
    for pcell in SETS:
        if name.startswith(pcell + "_"):
            rest = name[len(pcell) + 1:]
            level, _, flip = rest.partition("_")
            if level in SETS[pcell] and (flip or "alone") in FLIPS:
                return pcell, level, flip or "alone"
    raise KeyError(f"no primitive instance {name!r}; instances are {', '.join(names())}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.instances")
    parser.add_argument("instances", nargs="*", default=names())
    parser.add_argument("--dir", default="build/primitives")
    args = parser.parse_args(argv)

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
