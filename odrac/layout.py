# ============================================================================
# layout.py  Drawing helpers on klayout.db for the Odrac generators
# ============================================================================

import klayout.db as db

from odrac import rules as rule_table
from odrac import row as row_template

DBU = 0.001
DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Metal2",
         "Via1", "pSD", "NWell", "prBoundary")

_context = {}


def context():
    """Rule table and row template, read once per process."""
    if not _context:
        table = rule_table.load()
        _context["rules"] = table
        _context["row"] = row_template.derive(table)
    return _context["rules"], _context["row"]


def um(value):
    return int(round(value / DBU))


def net_at(metal, point):
    """Polygons of a merged Metal1 region that touch an integer point."""
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return metal.interacting(probe)


class Builder:
    """One cell of a layout, drawn in um."""

    def __init__(self, name, layout=None, cell=None):
        self.rules, self.row = context()
        if layout is None:
            layout = db.Layout()
            layout.dbu = DBU
        self.layout = layout
        self.cell = cell if cell is not None else self.layout.create_cell(name)
        self.name = name
        self.index = {}
        for layer in DRAWN:
            number, datatype = self.rules.layer(layer)
            self.index[layer] = self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def label(self, text, x, y, layer="Metal1.text"):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(x, y)))

    def pin(self, text, box):
        self.box("Metal1.pin", *box)
        self.label(text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def pin_net(self, name, x, y):
        """Copy the Metal1 net under (x, y) onto Metal1.pin and label it."""
        net = self.net_at(x, y)
        if net.is_empty():
            raise ValueError(f"{self.name}: pin {name} at ({x}, {y}) is on no Metal1")
        self.cell.shapes(self.index["Metal1.pin"]).insert(net)
        self.label(name, x, y)

    def net_at(self, x, y):
        """The merged Metal1 polygons under the point (x, y) in um."""
        point = db.DPoint(x, y).to_itype(self.layout.dbu)
        return net_at(self.region("Metal1"), point)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer])).merged()

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
