# ============================================================================
# pcells.py  OdracPrimitives library of KLayout PCells
# ============================================================================

import math

import klayout.db as db

from odrac import params, primitives
from odrac.layout import Builder

LIBRARY = "OdracPrimitives"


class _Primitive(db.PCellDeclarationHelper):
    """String parameters, as the kit's SG13_dev PCells take them."""

    defaults = {}

    def __init__(self):
        super().__init__()
        for name, (text, default) in self.defaults.items():
            self.param(name, self.TypeString, text, default=default)

    def display_text_impl(self):
        return f"{self.cell_name}"

    def produce_impl(self):
        builder = Builder(self.cell_name, layout=self.layout, cell=self.cell)
        self.draw(builder)


# ----------------------------------------------------------------------------
# Abutment box
# ----------------------------------------------------------------------------

# Abutted copies of a column form an array, so cuts take the array spacing
HALF_SPACE = {
    "Activ":   "Act.b",
    "GatPoly": "Gat.b",
    "Cont":    "Cnt.b1",
    "Metal1":  "M1.b",
    "Via1":    "V1.b1",
    "Metal2":  "M2.b",
}


def spaced_box(builder):
    """Every drawn shape grown by half its own spacing, on the grid."""
    r, box = builder.rules, db.DBox()
    for layer, rule in HALF_SPACE.items():
        shapes = builder.region(layer)
        if not shapes.is_empty():
            grow = math.ceil(r[rule] / 2 / r["grid"] - 1e-9) * r["grid"]
            box += shapes.bbox().to_dtype(builder.layout.dbu).enlarged(grow, grow)
    return tuple(round(value, 4) for value in (box.left, box.bottom, box.right, box.top))


# ----------------------------------------------------------------------------
# PCells
# ----------------------------------------------------------------------------


class FingerStack(_Primitive):
    defaults = {
        "type":      ("Device type (n or p)", "n"),
        "w":         ("Finger width", "0.80u"),
        "l":         ("Gate length", "0.13u"),
        "fingers":   ("Fingers", "1"),
        "stack":     ("Gates in series", "1"),
        "cell_name": ("Cell name", "finger_stack"),
    }

    def draw(self, builder):
        stack = primitives.finger_stack(builder, self.type, self.w, self.l, self.fingers,
                                        self.stack, 0.0, implants=True, gate_area=True)

        # copies abut on their end columns, sharing diffusion
        columns, activ = stack["columns"], stack["activ"]
        builder.box("prBoundary", columns[0], activ[1], columns[-1], activ[3])


class ContactColumn(_Primitive):
    defaults = {
        "layers":    ("Layer pair", "Activ/Metal1"),
        "height":    ("Column height", "0.50u"),
        "cell_name": ("Cell name", "contact_column"),
    }

    def draw(self, builder):
        height = params.length("height", self.height)
        primitives.contact_column(builder, 0.0, 0.0, height, self.layers, lower=True)
        builder.box("prBoundary", *spaced_box(builder))


class RailPair(_Primitive):
    defaults = {
        "width":     ("Width in sites", "1"),
        "cell_name": ("Cell name", "rail_pair"),
    }

    def draw(self, builder):
        primitives.rail_pair(builder, self.width)


class TapStrip(_Primitive):
    defaults = {
        "width":     ("Width in sites", "2"),
        "cell_name": ("Cell name", "tap_strip"),
    }

    def draw(self, builder):
        sites = params.count("width", self.width, least=2, most=400)
        primitives.rail_pair(builder, sites, implant="tap")
        primitives.tap_strip(builder, sites)


PCELLS = {"finger_stack": FingerStack, "contact_column": ContactColumn,
          "rail_pair": RailPair, "tap_strip": TapStrip}


class OdracPrimitives(db.Library):

    def __init__(self):
        self.description = "Odrac primitive PCells for SG13G2"
        for name, declaration in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)


def register():
    """The library, registered once per KLayout process."""
    library = db.Library.library_by_name(LIBRARY)
    return library if library is not None else OdracPrimitives()


def instance(name, **values):
    """One PCell drawn as a plain cell of a new layout, for scripts and tests."""
    if name not in PCELLS:
        raise params.ParameterError(f"pcell = {name!r}: not one of {', '.join(PCELLS)}")
    declaration = PCELLS[name]
    unknown = set(values) - set(declaration.defaults)
    if unknown:
        raise params.ParameterError(f"{name}: unknown parameters {', '.join(sorted(unknown))}")
    settings = {key: default for key, (_, default) in declaration.defaults.items()}
    settings.update(values)
    builder = Builder(params.cell_name("cell_name", settings["cell_name"]))
    helper = declaration()
    for key, value in settings.items():
        setattr(helper, key, value)
    helper.draw(builder)
    return builder
