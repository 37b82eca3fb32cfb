# ============================================================================
# test_lef.py  LEF writer refusals and pin directions
# ============================================================================
import pytest

from odrac import primitives
from odrac.layout import Builder
from odrac.views import lef
from odrac.views.lef import LefError

SPOTS = {"A": (0.30, 1.00, 0.50, 1.40), "Y": (1.40, 1.00, 1.60, 1.40), "B": (0.90, 0.60, 1.10, 0.80)}
PININFO = "*.PININFO A:I Y:O VDD:B VSS:B"


def subcircuit(name, pininfo=PININFO):
    return f".SUBCKT {name} A Y VDD VSS\n{pininfo}\n.ENDS\n"


def draw(labels=("A", "Y"), name="cell"):
    builder = Builder(name)
    primitives.rail_pair(builder, 4)
    builder.box("Metal1", 0.30, 1.00, 0.50, 2.00)
    builder.box("Metal1", 0.30, 1.80, 0.90, 2.00)
    builder.box("Metal1", 1.40, 1.00, 1.60, 2.00)
    builder.box("Metal1", 0.90, 0.60, 1.10, 0.80)
    for label in labels:
        builder.pin(label, SPOTS[label])
    return builder


def drop(builder, layer, text=None):
    shapes = builder.cell.shapes(builder.index[layer])
    for shape in list(shapes.each()):
        if text is None or shape.text_string == text:
            shapes.erase(shape)


def run(tmp_path, builder, cdl=None, name="cell"):
    gds, schematic, target = tmp_path / "cell.gds", tmp_path / "cell.cdl", tmp_path / "cell.lef"
    builder.write(gds)
    schematic.write_text(subcircuit("cell") if cdl is None else cdl)
    lef.write_cell(gds, name, target, schematic)
    return target.read_text()


def block(text, start, end):
    return text.split(start, 1)[1].split(end, 1)[0]


@pytest.mark.parametrize("kind, direction", [("I", "INPUT"), ("O", "OUTPUT"), ("B", "INOUT")])
def test_direction_comes_from_pininfo(tmp_path, kind, direction):
    text = run(tmp_path, draw(), subcircuit("cell", f"*.PININFO A:{kind} Y:I VDD:B VSS:B"))
    assert f"DIRECTION {direction} ;" in block(text, "PIN A\n", "END A\n")
    assert "DIRECTION INPUT ;" in block(text, "PIN Y\n", "END Y\n")


def test_rails_and_size(tmp_path):
    text = run(tmp_path, draw())
    assert "SIZE 1.92 BY 3.36 ;" in text
    for rail, use, rect in (("VDD", "POWER", "0 3.22 1.92 3.5"), ("VSS", "GROUND", "0 -0.14 1.92 0.14")):
        pin = block(text, f"PIN {rail}\n", f"END {rail}\n")
        assert f"USE {use} ;" in pin and "SHAPE ABUTMENT ;" in pin and "DIRECTION INOUT ;" in pin
        assert f"RECT {rect} ;" in pin
    assert "SHAPE" not in block(text, "PIN A\n", "END A\n")


def test_port_is_the_whole_net(tmp_path):
    text = run(tmp_path, draw())
    port = block(text, "PIN A\n", "END A\n")
    assert "RECT 0.3 1 0.5 1.8 ;" in port and "RECT 0.3 1.8 0.9 2 ;" in port
    obstruction = block(text, "  OBS\n", "  END\n")
    assert obstruction.count("RECT") == 1 and "RECT 0.9 0.6 1.1 0.8 ;" in obstruction


@pytest.mark.parametrize("x, accepted", [(1.60, True), (1.602, False)])
def test_label_at_the_metal_edge(tmp_path, x, accepted):
    builder = draw(("A",))
    builder.label("Y", x, 1.5)
    if accepted:
        assert "PIN Y\n" in run(tmp_path, builder)
    else:
        with pytest.raises(LefError, match="label Y lies on no Metal1"):
            run(tmp_path, builder)


def test_label_on_pin_shape_only(tmp_path):
    builder = draw()
    builder.pin("Z", (1.70, 2.40, 1.80, 2.50))
    with pytest.raises(LefError, match="label Z lies on no Metal1"):
        run(tmp_path, builder)


@pytest.mark.parametrize("labels, cdl", [
    (("A",), None),
    (("A", "Y", "B"), None),
    (("A", "Y"), subcircuit("cell", "*.PININFO A:I VDD:B VSS:B")),
])
def test_pins_differ_from_schematic(tmp_path, labels, cdl):
    with pytest.raises(LefError, match=r"cell: layout pins .* differ from schematic pins"):
        run(tmp_path, draw(labels), cdl)


@pytest.mark.parametrize("cdl, message", [
    (subcircuit("other"), "no \\*.PININFO line for cell"),
    (subcircuit("cell", "* no pin information"), "no \\*.PININFO line for cell"),
    (subcircuit("cell", "*.PININFO A:X Y:O VDD:B VSS:B"), "pin 'A:X' has no direction I, O or B"),
    (subcircuit("cell", "*.PININFO A Y:O VDD:B VSS:B"), "pin 'A' has no direction I, O or B"),
    ("", "no \\*.PININFO line for cell"),
])
def test_schematic_refused(tmp_path, cdl, message):
    with pytest.raises(LefError, match=message):
        run(tmp_path, draw(), cdl)


def test_schematic_missing(tmp_path):
    with pytest.raises(LefError, match="none.cdl: cannot read the schematic"):
        lef.read_directions(tmp_path / "none.cdl", "cell")


def test_schematic_not_text(tmp_path):
    (tmp_path / "binary.cdl").write_bytes(b"\xff\xfe\x00\x81.SUBCKT cell\n")
    with pytest.raises(LefError, match="binary.cdl"):
        lef.read_directions(tmp_path / "binary.cdl", "cell")


@pytest.mark.parametrize("first", ["cell", "other"])
def test_right_subcircuit_of_two(tmp_path, first):
    cdl = {"cell": subcircuit("cell"), "other": subcircuit("other", "*.PININFO A:O Y:I VDD:B VSS:B")}
    second = "other" if first == "cell" else "cell"
    (tmp_path / "two.cdl").write_text(cdl[first] + cdl[second])
    assert lef.read_directions(tmp_path / "two.cdl", "cell")["A"] == "INPUT"
    assert lef.read_directions(tmp_path / "two.cdl", "other")["A"] == "OUTPUT"


def test_layout_refused(tmp_path):
    with pytest.raises(LefError, match="cell.gds: no cell absent"):
        run(tmp_path, draw(), name="absent")

    builder = draw()
    drop(builder, "prBoundary")
    with pytest.raises(LefError, match="prBoundary"):
        run(tmp_path, builder)

    builder = draw()
    drop(builder, "prBoundary")
    primitives.rail_pair(Builder("other", layout=builder.layout), 1)
    with pytest.raises(LefError, match="cell.gds: no prBoundary"):
        run(tmp_path, builder)

    builder = draw()
    drop(builder, "Metal1.text", "VDD")
    with pytest.raises(LefError, match="cell.gds: rail VDD has no label"):
        run(tmp_path, builder)


@pytest.mark.parametrize("content", [None, b"not a stream"])
def test_layout_unreadable(tmp_path, content):
    gds = tmp_path / "bad.gds"
    if content is not None:
        gds.write_bytes(content)
    # klayout's own error names the file
    with pytest.raises((LefError, RuntimeError), match="bad.gds"):
        lef.write_cell(gds, "cell", tmp_path / "cell.lef", tmp_path / "cell.cdl")
