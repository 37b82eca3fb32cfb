# ============================================================================
# test_primitives.py  Primitive PCells, bad parameters and geometry
# ============================================================================
import math
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from odrac import instances, pcells, primitives
from odrac.layout import Builder
from odrac.params import ParameterError

ROOT = Path(__file__).parent.parent

BAD = [
    ("finger_stack", "w", "0.81u", {}),
    ("finger_stack", "w", "1.34u", {"type": "p"}),
    ("finger_stack", "w", "0.29u", {}),
    ("finger_stack", "fingers", "0", {}),
    ("finger_stack", "l", "-0.13u", {}),
    ("finger_stack", "l", "0.125u", {}),
    ("finger_stack", "l", "0.132u", {}),
    ("finger_stack", "type", "x", {}),
    ("finger_stack", "stack", "0", {}),
    ("finger_stack", "l", "10.005u", {}),
    ("finger_stack", "l", "1e9u", {}),
    ("finger_stack", "fingers", "65", {}),
    ("finger_stack", "stack", "9", {}),
    ("contact_column", "layers", "Activ/Metal2", {}),
    ("contact_column", "height", "0.15u", {}),
    ("contact_column", "height", "100.005u", {}),
    ("contact_column", "height", "1e9u", {}),
    ("rail_pair", "width", "0", {}),
    ("rail_pair", "width", "401", {}),
    ("tap_strip", "width", "1", {}),
    ("tap_strip", "width", "401", {}),
]
GOOD = [
    ("finger_stack", "w", "0.80u", {}),
    ("finger_stack", "w", "1.33u", {"type": "p"}),
    ("finger_stack", "w", "0.30u", {}),
    ("finger_stack", "l", "0.13u", {}),
    ("finger_stack", "l", "10u", {}),
    ("finger_stack", "fingers", "64", {}),
    ("finger_stack", "stack", "8", {}),
    ("contact_column", "height", "0.16u", {}),
    ("contact_column", "height", "100u", {}),
    ("rail_pair", "width", "400", {}),
    ("tap_strip", "width", "2", {}),
    ("tap_strip", "width", "400", {}),
]
# cell names of the first review, refused through KLayout and instance()
BAD_NAMES = [("rail_pair", "fs 1"), ("rail_pair", "9tap"), ("rail_pair", "2_rail"),
             ("rail_pair", " \n "), ("tap_strip", "9tap"), ("tap_strip", "1fs")]


def case_id(case):
    return "-".join(case[:3])


def names_the_value(message, name, value):
    # contact_column reports the height it worked out, as 0.150u
    assert f"{name} = " in message and value.rstrip("u") in message, message


def boxes(builder, layer):
    return sorted((polygon.bbox() for polygon in builder.region(layer).each()),
                  key=lambda box: (box.left, box.bottom))


@pytest.fixture(scope="module")
def library():
    return pcells.register()


def variant(pcell, values):
    """Shapes on real layers and error texts of one library variant."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(pcell, pcells.LIBRARY, values)
    drawn = sum(cell.shapes(index).size() for index in layout.layer_indexes()
                if index != layout.error_layer())
    errors = [shape.text.string for shape in cell.shapes(layout.error_layer()).each()]
    return drawn, errors


# ============================================================================
# Bad parameters
# ============================================================================
@pytest.mark.parametrize("case", BAD, ids=case_id)
def test_bad_parameter_fails_in_instance(case):
    pcell, name, value, others = case
    with pytest.raises(ParameterError) as caught:
        pcells.instance(pcell, **{name: value}, **others)
    names_the_value(str(caught.value), name, value)


@pytest.mark.parametrize("case", GOOD, ids=case_id)
def test_good_parameter_draws_in_instance(case):
    pcell, name, value, others = case
    builder = pcells.instance(pcell, **{name: value}, **others)
    assert not builder.cell.bbox().empty()


@pytest.mark.parametrize("case", BAD, ids=case_id)
def test_bad_parameter_in_klayout_draws_only_the_error(library, case):
    # KLayout catches the exception and puts its text on the error layer
    pcell, name, value, others = case
    drawn, errors = variant(pcell, {name: value, **others})
    assert len(errors) == 1 and errors[0].startswith("ParameterError: ")
    names_the_value(errors[0].splitlines()[0], name, value)
    assert drawn == 0


@pytest.mark.parametrize("case", GOOD, ids=case_id)
def test_good_parameter_in_klayout(library, case):
    pcell, name, value, others = case
    drawn, errors = variant(pcell, {name: value, **others})
    assert errors == [] and drawn > 0


def test_instance_refuses_unknown_names():
    with pytest.raises(ParameterError, match="pcell = 'inverter': not one of finger_stack"):
        pcells.instance("inverter")
    with pytest.raises(ParameterError, match="finger_stack: unknown parameters width"):
        pcells.instance("finger_stack", width="0.80u")


# ============================================================================
# Finger stack
# ============================================================================
@pytest.mark.parametrize("fingers, stack", [(1, 1), (3, 1), (2, 3)])
def test_gates_and_columns(fingers, stack):
    builder = pcells.instance("finger_stack", fingers=str(fingers), stack=str(stack))
    assert len(boxes(builder, "GatPoly")) == fingers * stack
    assert len({box.center().x for box in boxes(builder, "Cont")}) == fingers + 1
    assert len(boxes(builder, "Metal1")) == fingers + 1


def test_activ_height_is_w_and_gate_width_is_l():
    builder = pcells.instance("finger_stack", w="0.55u", l="0.15u", fingers="2")
    assert [box.height() for box in boxes(builder, "Activ")] == [550]
    assert [box.width() for box in boxes(builder, "GatPoly")] == [150, 150]


def test_two_contacts_per_column_at_080():
    builder = pcells.instance("finger_stack", w="0.80u", fingers="2")
    columns = {}
    for box in boxes(builder, "Cont"):
        columns[box.center().x] = columns.get(box.center().x, 0) + 1
    assert list(columns.values()) == [2, 2, 2]


def test_p_stack_inside_nwell_and_psd():
    builder = pcells.instance("finger_stack", type="p", w="1.33u", fingers="3", stack="2")
    [activ] = boxes(builder, "Activ")
    [well] = boxes(builder, "NWell")
    [implant] = boxes(builder, "pSD")
    assert activ.enlarged(310, 310).inside(well)
    assert activ.enlarged(300, 300).inside(implant)


class Overridden:
    def __init__(self, table, values):
        self.table, self.values = table, values

    def __getitem__(self, rule):
        return self.values.get(rule, self.table[rule])


@pytest.mark.parametrize("side, inner", [(0.20, 0.40), (0.40, 0.20)])
def test_psd_takes_the_greater_rule(side, inner):
    builder = Builder("overridden")
    builder.rules = Overridden(builder.rules, {"pSD.c": side, "pSD.i": inner})
    primitives.finger_stack(builder, "p", "1.00u", "0.13u", "1", "1", 0.0, implants=True)
    [activ] = boxes(builder, "Activ")
    [implant] = boxes(builder, "pSD")
    assert implant == activ.enlarged(400, 400)


def test_no_contact_between_series_gates():
    builder = pcells.instance("finger_stack", fingers="2", stack="3")
    [activ] = boxes(builder, "Activ")
    gates = boxes(builder, "GatPoly")
    contacts = builder.region("Cont")
    for first in (0, 3):
        between = db.Box(gates[first].left, activ.bottom, gates[first + 2].right, activ.top)
        assert contacts.interacting(db.Region(between)).is_empty()
    assert len({box.center().x for box in boxes(builder, "Cont")}) == 3


# ============================================================================
# Tap strip and rail pair
# ============================================================================
def test_tap_strip_ties():
    builder = pcells.instance("tap_strip", width="2")
    activ, well = builder.region("Activ"), builder.region("NWell")
    assert activ.count() == 2
    assert activ.inside(well).count() == 1
    assert activ.outside(well).count() == 1


def test_rail_pair():
    builder = pcells.instance("rail_pair", width="3")
    rails = boxes(builder, "Metal1")
    assert [(box.height(), box.center().y) for box in rails] == [(280, 0), (280, 3360)]
    assert [box.width() for box in rails] == [1440, 1440]
    assert boxes(builder, "prBoundary") == [db.Box(0, 0, 1440, 3360)]

    texts = builder.cell.shapes(builder.index["Metal1.text"]).each()
    assert sorted((shape.text.string, shape.text.y) for shape in texts) == [("VDD", 3360), ("VSS", 0)]


# ============================================================================
# KLayout application
# ============================================================================
def test_library_loads_in_klayout_application():
    run = subprocess.run(["klayout", "-zz", "-r", "scripts/load_library.py"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "OdracPrimitives: contact_column, finger_stack, rail_pair, tap_strip" in run.stdout


def test_cell_name_names_the_klayout_variant(library):
    layout = db.Layout()
    cell = layout.create_cell("rail_pair", pcells.LIBRARY, {"width": "2", "cell_name": "rails_2"})
    assert cell.name == "rails_2"
    assert not cell.bbox().empty() and cell.shapes(layout.error_layer()).is_empty()


@pytest.mark.parametrize("pcell, name", BAD_NAMES)
def test_bad_cell_name_in_klayout_draws_only_the_error(library, pcell, name):
    drawn, errors = variant(pcell, {"cell_name": name})
    assert len(errors) == 1 and errors[0].startswith(f"ParameterError: cell_name = {name!r}: not a cell name")
    assert drawn == 0


@pytest.mark.parametrize("pcell, name", BAD_NAMES)
def test_bad_cell_name_fails_in_instance(pcell, name):
    with pytest.raises(ParameterError, match="cell_name = .*: not a cell name"):
        pcells.instance(pcell, cell_name=name)


# ----------------------------------------------------------------------------
# Greatest values in the descriptions
# ----------------------------------------------------------------------------


def description(pcell, name):
    return pcells.PCELLS[pcell].defaults[name][0]


@pytest.mark.parametrize("pcell, name, greatest", [
    ("finger_stack", "l", f"to {primitives.GREATEST_LENGTH:g}u"),
    ("finger_stack", "fingers", f"to {primitives.GREATEST_FINGERS}"),
    ("finger_stack", "stack", f"to {primitives.GREATEST_STACK}"),
    ("contact_column", "height", f"to {primitives.GREATEST_HEIGHT:g}u"),
    ("rail_pair", "width", f"to {primitives.GREATEST_SITES}"),
    ("tap_strip", "width", f"to {primitives.GREATEST_SITES}"),
])
def test_description_states_the_greatest_value(pcell, name, greatest):
    assert description(pcell, name).endswith(greatest)


def test_width_description_states_both_bands():
    row = Builder("bands").row
    text = description("finger_stack", "w")
    assert f"{row.nmos_width_max:.2f}u (n)" in text and f"{row.pmos_width_max:.2f}u (p)" in text


# ============================================================================
# Standalone PCell faults
# ============================================================================
@pytest.mark.parametrize("w, l", [("0.30u", "0.13u"), ("0.33u", "0.13u"), ("0.30u", "0.135u")])
def test_lone_gate_meets_gate_area(w, l):
    builder = pcells.instance("finger_stack", w=w, l=l, fingers="2", stack="2")
    least = round(builder.rules["Gat.e"] * 1e6)
    assert min(polygon.area() for polygon in builder.region("GatPoly").each()) >= least


def test_row_gate_ends_stay_at_gat_c():
    # row cells join the gates across the band, so their ends are not lengthened
    builder = Builder("row_path")
    primitives.finger_stack(builder, "n", "0.30u", "0.13u", "1", "1", 0.0)
    [activ] = boxes(builder, "Activ")
    [gate] = boxes(builder, "GatPoly")
    assert activ.bottom - gate.bottom == gate.top - activ.top == round(builder.rules["Gat.c"] * 1000)


@pytest.mark.parametrize("layers, least", [("Activ/Metal1", "Act.d"), ("GatPoly/Metal1", "Gat.e")])
def test_one_cut_column_meets_lower_area(layers, least):
    builder = pcells.instance("contact_column", layers=layers, height="0.16u")
    [lower] = builder.region(layers.split("/")[0]).each()
    assert lower.area() >= round(builder.rules[least] * 1e6)


# ============================================================================
# Abutment boxes
# ============================================================================
def abutted(pcell, flip, **values):
    """One primitive and a copy in the given flip, abutted at its boundary."""
    first = pcells.instance(pcell, **values)
    both = Builder("abutted")
    instances.copy_shapes(both, first, db.Trans())
    instances.copy_shapes(both, first, instances.copy_transform(pcell, instances.boundary(first), flip))
    return first, both


@pytest.mark.parametrize("flip", ["left_right", "top_bottom"])
@pytest.mark.parametrize("values", [{"w": "0.30u"}, {"type": "p", "w": "1.00u", "fingers": "2", "stack": "2"}])
def test_finger_stacks_share_their_end_column(flip, values):
    first, both = abutted("finger_stack", flip, **values)
    [box] = boxes(first, "prBoundary")
    [activ] = boxes(first, "Activ")
    columns = sorted({cut.center().x for cut in boxes(first, "Cont")})
    assert (box.left, box.right, box.bottom, box.top) == (columns[0], columns[-1], activ.bottom, activ.top)

    cuts = len(boxes(first, "Cont"))
    assert len(boxes(both, "Cont")) == 2 * cuts - cuts // len(columns)
    assert all(cut.width() == cut.height() == 160 for cut in boxes(both, "Cont"))
    assert both.region("Metal1").count() == 2 * len(columns) - 1
    for layer in ("Activ", "pSD", "NWell"):
        assert both.region(layer).count() == first.region(layer).count()


@pytest.mark.parametrize("layers, height", [("Activ/Metal1", "0.16u"), ("GatPoly/Metal1", "0.16u"),
                                            ("Metal1/Metal2", "0.19u"), ("Activ/Metal1", "0.80u")])
def test_column_keeps_half_its_spacing_inside_its_box(layers, height):
    builder = pcells.instance("contact_column", layers=layers, height=height)
    [box] = boxes(builder, "prBoundary")
    for layer, rule in pcells.HALF_SPACE.items():
        # half the spacing, up to the 5 nm grid
        half = 5 * math.ceil(builder.rules[rule] * 1000 / 10 - 1e-6)
        for shape in boxes(builder, layer):
            assert shape.enlarged(half, half).inside(box), (layer, rule)


@pytest.mark.parametrize("flip", ["left_right", "top_bottom"])
def test_abutted_columns_stay_apart(flip):
    first, both = abutted("contact_column", flip, layers="Metal1/Metal2", height="0.19u")
    for layer in ("Via1", "Metal1", "Metal2"):
        assert both.region(layer).count() == 2 * first.region(layer).count()


# ============================================================================
# Manufacturing grid
# ============================================================================
@pytest.mark.parametrize("edge", [2.1875, 2.1925, 0.0025])
def test_box_off_the_grid_is_refused(edge):
    # a long gate's centre lies on half the 5 nm grid, and its edges do not
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        Builder("grid").box("GatPoly", 1.355, 1.26, edge, 1.56)


@pytest.mark.parametrize("edge", [2.185, 2.19, 0.1 + 0.145])
def test_box_on_the_grid_is_drawn(edge):
    builder = Builder("grid")
    builder.box("GatPoly", 0.0, 1.26, edge, 1.56)
    [shape] = builder.cell.shapes(builder.index["GatPoly"]).each()
    assert shape.box.right == round(edge * 1000)
