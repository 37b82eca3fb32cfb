# ============================================================================
# layout.py  Drawing helpers on klayout.db for the Odrac generators
# ============================================================================

import klayout.db as db

from odrac import rules as rule_table
from odrac import row as row_template

DBU = 0.001
DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Metal2",
         "Via1", "pSD", "NWell", "prBoundary")

# share of a grid step that float sums may leave on a coordinate on the grid
GRID_SLACK = 1e-4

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
        """A box in um; an edge off the kit's manufacturing grid is refused."""
        grid = self.rules["grid"]
        for value in (x0, y0, x1, y1):
            if abs(value / grid - round(value / grid)) > GRID_SLACK:
                raise ValueError(f"{self.name}: {layer} edge at {value:.6g} um is off the "
                                 f"{grid:g} um grid")
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def label(self, text, x, y, layer="Metal1.text"):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(x, y)))

    def pin(self, text, box):
        self.box("Metal1.pin", *box)
        self.label(text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def pin_box(self, name, x, y, halves):
        """Pin on the first box centred on (x, y) that lies wholly on Metal1.

        Magic reliably makes a port of a label only on a rectangle of the pin
        layer, so the pin is one box on the net, never the merged net itself.
        """
        metal = self.region("Metal1")
        for half_x, half_y in halves:
            box = (x - half_x, y - half_y, x + half_x, y + half_y)
            probe = db.Region(db.DBox(*box).to_itype(self.layout.dbu))
            if (probe - metal).is_empty():
                self.pin(name, box)
                return box
        raise ValueError(f"{self.name}: pin {name} at ({x}, {y}) has no box on Metal1")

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
