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
        # param() put a value accessor named cell_name over the helper's
        # method of that name, through which KLayout names each variant
        type(self).cell_name = db.PCellDeclarationHelper.cell_name

    def values(self):
        return dict(zip(self.defaults, self._param_values))

    def cell_name_impl(self):
        # a refused name leaves the PCell's own, and produce_impl reports it
        try:
            return params.cell_name("cell_name", self.values()["cell_name"])
        except params.ParameterError:
            return self.defaults["cell_name"][1]

    def display_text_impl(self):
        return self.cell_name_impl()

    def produce_impl(self):
        values = self.values()
        name = params.cell_name("cell_name", values["cell_name"])
        self.draw(Builder(name, layout=self.layout, cell=self.cell), values)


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
        "type":      ("Device type, n or p", "n"),
        "w":         ("Finger width, 0.30u to 0.80u (n) or 1.33u (p)", "0.80u"),
        "l":         ("Gate length, 0.13u to 10u", "0.13u"),
        "fingers":   ("Fingers, 1 to 64", "1"),
        "stack":     ("Gates in series, 1 to 8", "1"),
        "cell_name": ("Cell name, a letter then letters, digits or _", "finger_stack"),
    }

    @staticmethod
    def draw(builder, values):
        stack = primitives.finger_stack(builder, values["type"], values["w"], values["l"],
                                        values["fingers"], values["stack"], 0.0,
                                        implants=True, gate_area=True)

        # copies abut on their end columns, sharing diffusion
        columns, activ = stack["columns"], stack["activ"]
        builder.box("prBoundary", columns[0], activ[1], columns[-1], activ[3])


class ContactColumn(_Primitive):
    defaults = {
        "layers":    ("Layer pair, Activ/Metal1, GatPoly/Metal1 or Metal1/Metal2", "Activ/Metal1"),
        "height":    ("Column height, one cut to 100u", "0.50u"),
        "cell_name": ("Cell name, a letter then letters, digits or _", "contact_column"),
    }

    @staticmethod
    def draw(builder, values):
        height = params.length("height", values["height"], most=primitives.GREATEST_HEIGHT)
        primitives.contact_column(builder, 0.0, 0.0, height, values["layers"], lower=True)
        builder.box("prBoundary", *spaced_box(builder))


class RailPair(_Primitive):
    defaults = {
        "width":     ("Width in sites, 1 to 400", "1"),
        "cell_name": ("Cell name, a letter then letters, digits or _", "rail_pair"),
    }

    @staticmethod
    def draw(builder, values):
        primitives.rail_pair(builder, values["width"])


class TapStrip(_Primitive):
    defaults = {
        "width":     ("Width in sites, 2 to 400", "2"),
        "cell_name": ("Cell name, a letter then letters, digits or _", "tap_strip"),
    }

    @staticmethod
    def draw(builder, values):
        sites = params.count("width", values["width"], least=2, most=primitives.GREATEST_SITES)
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
    declaration.draw(builder, settings)
    return builder
