# ============================================================================
# rules.py  SG13G2 rule table from PDKMaster or the kit deck
# ============================================================================
import json
import math
import os
from importlib import metadata
from pathlib import Path
from typing import NamedTuple

import klayout.lay

KIT              = "ihp-sg13g2"
DECK             = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
PACKAGE          = "c4m-pdk-ihpsg13g2"
TOLERANCE        = 1e-6


class RuleError(ValueError):
    pass


# ============================================================================
# Rule kinds
# ============================================================================
# The larger value is the stricter one except for these maximum distances
MAXIMUM   = ("LU.a", "LU.b")
# M1.e applies to lines wider than M1.e_w running parallel for more than
# M1.e_cr, so a smaller threshold catches more shapes.
THRESHOLD = ("M1.e_w", "M1.e_cr")
# Cont and Via1 have one legal width and the deck checks both bounds, so on
# a mismatch the deck value is drawn.
EXACT     = ("Cnt.a", "V1.a")

# Metal2 to Metal5 share one set of Mn entries in the deck
DECK_ALIAS = {"M2.a": "Mn_a", "M2.b": "Mn_b"}


# ============================================================================
# Layers drawn by the generators
# ============================================================================
# prBoundary is the boundary purpose, as in the kit's standard cells
LAYERS = {
    "Activ":       "Activ.drawing",       "GatPoly":     "GatPoly.drawing",
    "Cont":        "Cont.drawing",        "nSD":         "nSD.drawing",
    "Metal1":      "Metal1.drawing",      "Metal2":      "Metal2.drawing",
    "Metal1.pin":  "Metal1.pin",          "Metal2.pin":  "Metal2.pin",
    "Metal1.text": "Metal1.text",         "Metal2.text": "Metal2.text",
    "pSD":         "pSD.drawing",         "Via1":        "Via1.drawing",
    "NWell":       "NWell.drawing",       "prBoundary":  "prBoundary.boundary",
}


# ============================================================================
# PDKMaster readers
# ============================================================================
def _spacing(tech, first, second):
    from pdkmaster.technology.primitive import Spacing

    for spacing in tech.primitives.__iter_type__(Spacing):
        names = ([p.name for p in spacing.primitives1], [p.name for p in spacing.primitives2])
        if names == ([first], [second]):
            return spacing.min_space
    raise LookupError(f"no Spacing({first},{second})")


def _bottom_enclosure(tech, via, bottom):
    primitive = tech.primitives[via]
    index = [p.name for p in primitive.bottom].index(bottom)
    return primitive.min_bottom_enclosure[index]


PDKMASTER = {
    "grid":    lambda t: t.grid,
    "Act.a":   lambda t: t.primitives["Activ"].min_width,
    "Act.b":   lambda t: t.primitives["Activ"].min_space,
    "Gat.a":   lambda t: t.primitives["GatPoly"].min_width,
    "Gat.b":   lambda t: t.primitives["GatPoly"].min_space,
    "Gat.c":   lambda t: t.primitives["lvmosgate"].min_polyactive_extension,
    "Gat.d":   lambda t: _spacing(t, "Activ", "GatPoly"),
    "Cnt.a":   lambda t: t.primitives["Cont"].width,
    "Cnt.b":   lambda t: t.primitives["Cont"].min_space,
    "Cnt.c":   lambda t: _bottom_enclosure(t, "Cont", "Activ").min(),
    "Cnt.d":   lambda t: _bottom_enclosure(t, "Cont", "GatPoly").min(),
    "Cnt.e":   lambda t: _spacing(t, "Cont", "Activ"),
    "Cnt.f":   lambda t: _spacing(t, "Cont", "GatPoly"),
    "M1.a":    lambda t: t.primitives["Metal1"].min_width,
    "M1.b":    lambda t: t.primitives["Metal1"].min_space,
    "M1.c1":   lambda t: t.primitives["Cont"].min_top_enclosure[0].max(),
    "M1.d":    lambda t: t.primitives["Metal1"].min_area,
    "M1.e":    lambda t: min(t.primitives["Metal1"].space_table)[1],
    "M1.e_w":  lambda t: min(t.primitives["Metal1"].space_table)[0][0],
    "M1.e_cr": lambda t: min(t.primitives["Metal1"].space_table)[0][1],
    "NW.a":    lambda t: t.primitives["NWell"].min_width,
    "NW.b":    lambda t: t.primitives["NWell"].min_space,
    "NW.c":    lambda t: t.primitives["Activ"].min_well_enclosure[0].min(),
    "NW.d":    lambda t: t.primitives["Activ"].min_substrate_enclosure.min(),
    "NW.f":    lambda t: _spacing(t, "NWell", "Activ"),
    "pSD.a":   lambda t: t.primitives["pSD"].min_width,
    "pSD.b":   lambda t: t.primitives["pSD"].min_space,
    "pSD.c":   lambda t: t.primitives["Activ"].min_implant_enclosure[0].min(),
    "pSD.c1":  lambda t: t.primitives["Activ"].min_implant_enclosure_same_type[0].min(),
    "pSD.d":   lambda t: _spacing(t, "Activ", "pSD"),
    # the c4m source labels the same-type well enclosure as pSD.d1
    "pSD.d1":  lambda t: t.primitives["Activ"].min_well_enclosure_same_type[0].min(),
    "pSD.i":   lambda t: t.primitives["sg13g2_lv_pmos"].min_gateimplant_enclosure[0].min(),
    "pSD.j":   lambda t: _spacing(t, "gate:mosfet:sg13g2_lv_nmos", "pSD"),
    "V1.a":    lambda t: t.primitives["Via1"].width,
    "V1.b":    lambda t: t.primitives["Via1"].min_space,
    "V1.c":    lambda t: _bottom_enclosure(t, "Via1", "Metal1").min(),
    "V1.c1":   lambda t: _bottom_enclosure(t, "Via1", "Metal1").max(),
    "M2.a":    lambda t: t.primitives["Metal2"].min_width,
    "M2.b":    lambda t: t.primitives["Metal2"].min_space,
}


# ============================================================================
# Rule table
# ============================================================================
class Comparison(NamedTuple):
    rule:      str
    pdkmaster: float
    deck:      float
    used:      float
    chosen:    str


class RuleTable:
    USED = (
        "grid", "Act.a", "Act.b", "Gat.a", "Gat.b", "Gat.c", "Gat.d",
        "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
        "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "M1.e_w", "M1.e_cr",
        "NW.a", "NW.b", "NW.c", "NW.d", "NW.e", "NW.f",
        "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j",
        "V1.a", "V1.b", "V1.c", "V1.c1", "M2.a", "M2.b", "LU.a", "LU.b",
    )

    def __init__(self, values, source, comparisons, layers, layer_source):
        self._values = dict(values)
        self._layers = dict(layers)
        self.source = source
        self.comparisons = tuple(comparisons)
        self.layer_source = layer_source

    def __getitem__(self, rule):
        try:
            return self._values[rule]
        except KeyError:
            raise RuleError(f"rule {rule!r} not found in {self.source}") from None

    def layer(self, name):
        try:
            return self._layers[name]
        except KeyError:
            raise RuleError(f"layer {name!r} is not one the generators draw") from None

    @property
    def differences(self):
        return tuple(c for c in self.comparisons if c.chosen != "equal")

    def report(self):
        lines = [f"source  {self.source}", f"layers  {self.layer_source}"]
        if self.comparisons:
            lines.append(f"{'rule':<9} {'pdkmaster':>10} {'deck':>10} {'used':>10}  from")
        for c in self.comparisons:
            lines.append(f"{c.rule:<9} {c.pdkmaster:>10g} {c.deck:>10g} {c.used:>10g}  {c.chosen}")
        return lines


def stricter(rule, pdkmaster, deck):
    if math.isclose(pdkmaster, deck, rel_tol=0.0, abs_tol=TOLERANCE):
        return deck, "equal"
    if rule in EXACT:
        return deck, "deck"
    if rule in MAXIMUM or rule in THRESHOLD:
        return (pdkmaster, "pdkmaster") if pdkmaster < deck else (deck, "deck")
    return (pdkmaster, "pdkmaster") if pdkmaster > deck else (deck, "deck")


# ============================================================================
# Sources
# ============================================================================
def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError(f"PDK_ROOT is not set, so $PDK_ROOT/{KIT}/{relative} cannot be found")
    return Path(root) / KIT / relative


def read_deck(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise RuleError(f"rule deck {path} cannot be read: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"rule deck {path} is not JSON: {error}") from None

    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise RuleError(f"rule deck {path} has no drc_rules table")

    values = {key.replace("_", ".", 1): float(value)
              for key, value in rules.items() if _is_number(value)}
    for rule in RuleTable.USED:
        key = DECK_ALIAS.get(rule, rule.replace(".", "_", 1))
        if key not in rules:
            raise RuleError(f"rule deck {path} lacks rule {rule} (key {key})")
        if not _is_number(rules[key]):
            raise RuleError(f"rule deck {path} gives rule {rule} (key {key}) "
                            f"the non-numeric value {rules[key]!r}")
        values[rule] = float(rules[key])
    return values


def read_layers(path, names=LAYERS):
    """(layer, datatype) of each name, from the kit's names in the properties."""
    view = klayout.lay.LayoutView()
    try:
        view.load_layer_props(str(path))
    except RuntimeError as error:
        raise RuleError(f"layer properties {path} cannot be read: {error}") from None

    found = {}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.source_layer >= 0:
            found.setdefault(node.name, (node.source_layer, max(node.source_datatype, 0)))
        iterator.next()

    missing = [kit_name for kit_name in names.values() if kit_name not in found]
    if missing:
        raise RuleError(f"layer properties {path} lack {', '.join(missing)}")
    return {name: found[kit_name] for name, kit_name in names.items()}


def _merge_pdkmaster(tech, label, deck):
    values = dict(deck)
    comparisons = []
    for rule, reader in PDKMASTER.items():
        try:
            value = reader(tech)
        except (AttributeError, LookupError, TypeError, ValueError) as error:
            raise RuleError(f"{label} does not give rule {rule}: {error!r}") from None
        if not _is_number(value):
            raise RuleError(f"{label} gives rule {rule} the non-numeric value {value!r}")
        used, chosen = stricter(rule, float(value), deck[rule])
        values[rule] = used
        comparisons.append(Comparison(rule, float(value), deck[rule], used, chosen))
    return values, comparisons


# ============================================================================
# Entry point
# ============================================================================
def load(kit=KIT, source="auto", deck=None, layer_properties=None):
    if kit != KIT:
        raise RuleError(f"kit {kit!r} is not supported, only {KIT!r}")
    if source not in ("auto", "pdkmaster", "deck"):
        raise RuleError(f"rule source {source!r} is not one of auto, pdkmaster, deck")

    deck_path = Path(deck) if deck is not None else kit_file(DECK)
    if layer_properties is None:
        layer_properties = kit_file(LAYER_PROPERTIES)
    layer_path = Path(layer_properties)
    deck_values = read_deck(deck_path)
    layers = read_layers(layer_path)

    if source == "deck":
        return RuleTable(deck_values, f"deck {deck_path}", (), layers, layer_path)
    try:
        from c4m.pdk.ihpsg13g2 import tech

        versions = metadata.version(PACKAGE), metadata.version("PDKMaster")
    except (ImportError, metadata.PackageNotFoundError) as error:
        failure = f"{PACKAGE} cannot be imported: {error}"
        if source == "pdkmaster":
            raise RuleError(f"rule source pdkmaster: {failure}") from None
        return RuleTable(deck_values, f"deck {deck_path} ({failure})", (), layers, layer_path)

    label = f"PDKMaster {PACKAGE} {versions[0]} (PDKMaster {versions[1]})"
    values, comparisons = _merge_pdkmaster(tech, label, deck_values)
    text = f"{label}, with the rules it lacks from deck {deck_path}"
    return RuleTable(values, text, comparisons, layers, layer_path)
