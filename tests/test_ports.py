# ============================================================================
# test_ports.py  Pin boxes under the labels and Magic's ports
# ============================================================================
import os

import pytest

from odrac import build, cells, primitives
from odrac.layout import Builder
from odrac.views import ports
from odrac.views.ports import PortsError

SCHEMATICS = ports.ROOT / "cells"
VIA_LANDING = ((0.10, 0.145),)
SUBCIRCUIT = ".SUBCKT cell {}\n*.PININFO A:I Y:O VDD:B VSS:B\n.ENDS\n"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert build.main(["gds", "--cells", *cells.CELLS, "--gds-dir", str(folder)]) == 0
    return folder


def draw():
    """Rails, an L-shaped net for A and a bar for Y, with no pins yet."""
    builder = Builder("cell")
    primitives.rail_pair(builder, 4)
    builder.box("Metal1", 0.30, 1.00, 0.50, 2.00)
    builder.box("Metal1", 0.30, 1.80, 0.90, 2.00)
    builder.box("Metal1", 1.40, 1.00, 1.60, 2.00)
    return builder


def pinned():
    builder = draw()
    builder.pin_box("A", 0.40, 1.40, VIA_LANDING)
    builder.pin_box("Y", 1.50, 1.40, VIA_LANDING)
    return builder


def merged_pin(builder, name, x, y):
    """A pin drawn as the whole merged net, as the cells were drawn before."""
    builder.cell.shapes(builder.index["Metal1.pin"]).insert(builder.net_at(x, y))
    builder.label(name, x, y)


def drop_label(builder, text):
    shapes = builder.cell.shapes(builder.index["Metal1.text"])
    shapes.erase([shape for shape in shapes.each() if shape.text_string == text][0])


def write(tmp_path, builder, pins="A Y VDD VSS"):
    gds, schematic = tmp_path / "cell.gds", tmp_path / "cell.cdl"
    builder.write(gds)
    schematic.write_text(SUBCIRCUIT.format(pins))
    return gds, schematic


def faults(tmp_path, builder):
    gds, _ = write(tmp_path, builder)
    return ports.pin_faults(gds, "cell", ["A", "Y", "VDD", "VSS"])


# ----------------------------------------------------------------------------
# Pin boxes of the built cells
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", cells.CELLS)
def test_every_label_sits_on_one_pin_box(built, name):
    pins = ports.schematic_pins(SCHEMATICS / f"{name}.cdl", name)
    assert ports.pin_faults(built / f"{name}.gds", name, pins) == []


# ----------------------------------------------------------------------------
# Pin box faults
# ----------------------------------------------------------------------------


def test_boxes_on_their_nets_pass(tmp_path):
    assert faults(tmp_path, pinned()) == []


def test_label_off_its_pin_box(tmp_path):
    builder = pinned()
    drop_label(builder, "A")
    builder.label("A", 0.70, 1.90)
    assert faults(tmp_path, builder) == ["label A at (0.7, 1.9) is on no Metal1.pin shape",
                                         "Metal1.pin shape at (0.3, 1.255) has no label"]


def test_merged_net_is_no_pin_box(tmp_path):
    builder = draw()
    merged_pin(builder, "A", 0.40, 1.40)
    builder.pin_box("Y", 1.50, 1.40, VIA_LANDING)
    assert faults(tmp_path, builder) == ["label A at (0.4, 1.4) is on a Metal1.pin polygon, not a box"]


@pytest.mark.parametrize("right, fault", [(0.50, None), (0.505, "the Metal1.pin box of A leaves Metal1")])
def test_pin_box_at_the_metal_edge(tmp_path, right, fault):
    builder = draw()
    builder.pin("A", (0.30, 1.20, right, 1.60))
    builder.pin_box("Y", 1.50, 1.40, VIA_LANDING)
    assert faults(tmp_path, builder) == ([fault] if fault else [])


def test_label_on_two_pin_boxes(tmp_path):
    builder = pinned()
    builder.box("Metal1.pin", 0.30, 1.30, 0.50, 1.50)
    assert faults(tmp_path, builder) == ["label A at (0.4, 1.4) is on 2 Metal1.pin shapes"]


def test_two_labels_of_one_pin(tmp_path):
    builder = pinned()
    builder.label("A", 0.40, 1.35)
    assert faults(tmp_path, builder) == ["label A appears 2 times"]


def test_missing_label(tmp_path):
    builder = pinned()
    drop_label(builder, "Y")
    assert faults(tmp_path, builder) == ["pin Y has no label",
                                         "Metal1.pin shape at (1.4, 1.255) has no label"]


def test_label_of_no_pin(tmp_path):
    builder = pinned()
    builder.pin("B", (1.40, 1.80, 1.60, 2.00))
    gds, _ = write(tmp_path, builder)
    assert ports.pin_faults(gds, "cell", ["A", "Y", "VDD", "VSS"]) == ["label B is no pin of the schematic"]


def test_unreadable_layout(tmp_path):
    (tmp_path / "cell.gds").write_bytes(b"not a stream\n")
    with pytest.raises(PortsError, match="cell.gds: cannot be read"):
        ports.pin_faults(tmp_path / "cell.gds", "cell", [])
    with pytest.raises(PortsError, match="none.gds: cannot be read"):
        ports.pin_faults(tmp_path / "none.gds", "cell", [])


def test_missing_cell(tmp_path):
    gds, _ = write(tmp_path, pinned())
    with pytest.raises(PortsError, match="no cell other"):
        ports.pin_faults(gds, "other", [])


# ----------------------------------------------------------------------------
# Pin boxes as the builder draws them
# ----------------------------------------------------------------------------


def test_pin_box_takes_the_first_fit():
    builder = draw()
    box = builder.pin_box("A", 0.60, 1.90, ((0.105, 0.145), (0.145, 0.095)))
    assert box == pytest.approx((0.455, 1.805, 0.745, 1.995))


def test_pin_box_off_the_metal_fails():
    with pytest.raises(ValueError, match="cell: pin A at \\(0.6, 1.9\\) has no box on Metal1"):
        draw().pin_box("A", 0.60, 1.90, ((0.105, 0.145), (0.145, 0.105)))


# ----------------------------------------------------------------------------
# Magic's ports
# ----------------------------------------------------------------------------


def magic_check(tmp_path, builder, pins="A Y VDD VSS"):
    gds, schematic = write(tmp_path, builder, pins)
    return ports.check("cell", gds, schematic, ports.default_magicrc(), tmp_path / "magic")


@pytest.mark.parametrize("name", cells.CELLS)
def test_built_cells_have_their_schematic_ports(built, tmp_path, name):
    found, faults = ports.check(name, built / f"{name}.gds", SCHEMATICS / f"{name}.cdl",
                                ports.default_magicrc(), tmp_path)
    assert faults == []
    assert sorted(found) == sorted(ports.schematic_pins(SCHEMATICS / f"{name}.cdl", name))


def test_matching_ports(tmp_path):
    found, faults = magic_check(tmp_path, pinned())
    assert faults == [] and sorted(found) == ["A", "VDD", "VSS", "Y"]


def test_merged_pin_is_no_port(tmp_path):
    builder = draw()
    merged_pin(builder, "A", 0.40, 1.40)
    builder.pin_box("Y", 1.50, 1.40, VIA_LANDING)
    found, faults = magic_check(tmp_path, builder)
    assert faults == ["pin A is no port in Magic"]


def test_pin_missing_from_the_layout(tmp_path):
    _, faults = magic_check(tmp_path, pinned(), "A B Y VDD VSS")
    assert faults == ["pin B is no port in Magic"]


def test_port_missing_from_the_schematic(tmp_path):
    _, faults = magic_check(tmp_path, pinned(), "A VDD VSS")
    assert faults == ["port Y is no pin of the schematic"]


def test_missing_schematic(tmp_path):
    gds, _ = write(tmp_path, pinned())
    with pytest.raises(PortsError, match="none.cdl: cannot be read"):
        ports.check("cell", gds, tmp_path / "none.cdl", ports.default_magicrc(), tmp_path)


@pytest.mark.parametrize("content, message", [
    (None, "no GDS at"),
    (b"not a stream\n", "Magic failed: no cell cell in"),
])
def test_missing_or_unreadable_layout(tmp_path, content, message):
    _, schematic = write(tmp_path, pinned())
    gds = tmp_path / "other.gds"
    if content is not None:
        gds.write_bytes(content)
    with pytest.raises(PortsError, match=message):
        ports.check("cell", gds, schematic, ports.default_magicrc(), tmp_path / "magic")


def test_duplicate_port():
    assert ports.compare(["VSS", "A", "VDD", "A"], ["A", "VDD", "VSS"]) == ["port A appears 2 times"]


# ----------------------------------------------------------------------------
# Magic's output
# ----------------------------------------------------------------------------


def test_result_is_read_in_order():
    assert ports.read_result("port 2 VSS\nport 3 VDD\nport 5 A\ndone\n", "cell") == ["VSS", "VDD", "A"]
    assert ports.read_result("done\n", "cell") == []


@pytest.mark.parametrize("text, message", [
    ("", "Magic wrote no result"),
    ("port 2 VSS\nport 3 VDD\n", "ends in 'port 3 VDD', not done"),
    ("port 2 VSS\nport three VDD\ndone\n", "line 2 of Magic's result is not understood"),
    ("port 2 VSS VDD\ndone\n", "line 1 of Magic's result is not understood"),
    ("done\nport 2 VSS\n", "ends in 'port 2 VSS', not done"),
    ("port 2 VSS\nfailed no cell cell in x.gds\n", "Magic failed: no cell cell in x.gds"),
])
def test_garbled_result_fails(text, message):
    with pytest.raises(PortsError, match=message):
        ports.read_result(text, "cell")


def test_log_after_the_script_is_held_to_a_good_read():
    start = 'Using NULL graphics device.\nLoading "ports.tcl" from command line.\n'
    good = 'Library name: LIB\nReading "cell".\n'
    assert ports.read_log(start + good, "cell") == []
    assert ports.read_log(start + good + "Error while reading cell \"cell\": Unexpected EOF.\n", "cell") == [
        "Magic printed 'Error while reading cell \"cell\": Unexpected EOF.'"]
    with pytest.raises(PortsError, match="Magic never loaded the script"):
        ports.read_log(good, "cell")


def fake_magic(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    magic = folder / "magic"
    magic.write_text("#!/bin/sh\necho 'Loading \"ports.tcl\" from command line.'\n" + body)
    magic.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def run_main(tmp_path):
    write(tmp_path, pinned())
    return ports.main(["--cells", "cell", "--gds-dir", str(tmp_path), "--schematic-dir", str(tmp_path),
                       "--out", str(tmp_path / "out")])


def test_main_passes_a_good_cell(tmp_path, capsys):
    assert run_main(tmp_path) == 0
    assert "cell  VSS VDD A Y" in capsys.readouterr().out


@pytest.mark.parametrize("body, message", [
    ("printf 'port 2 VSS\\nport 3\\ndone\\n' > \"$PORTS_OUT\"\n", "line 2 of Magic's result is not understood"),
    ("printf 'done\\n' > \"$PORTS_OUT\"\necho 'Segmentation fault'\n", "Magic printed 'Segmentation fault'"),
    ("printf 'done\\n' > \"$PORTS_OUT\"\nexit 3\n", "Magic exited with 3"),
    ("true\n", "Magic wrote no result"),
])
def test_main_fails_on_garbled_magic(tmp_path, monkeypatch, capsys, body, message):
    fake_magic(tmp_path, monkeypatch, body)
    assert run_main(tmp_path) == 1
    assert message in capsys.readouterr().err


def test_main_fails_without_magic(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert run_main(tmp_path) == 1
    assert "magic is not on PATH" in capsys.readouterr().err
