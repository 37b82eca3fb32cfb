# ============================================================================
# test_instances.py  Ports of the primitive instances with no device
# ============================================================================
import tomllib
from pathlib import Path

import pytest

from odrac import instances
from odrac.instances import PortError

ROOT = Path(__file__).parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
JOINED = {cell["name"]: cell.get("joined", []) for cell in CONFIG.get("cell", [])}
DEVICE_LESS = [name for name in instances.names() if not name.startswith("finger_stack")]


def ports_of(name):
    return instances.schematic_ports(ROOT / "cells" / "primitives" / f"{name}.cdl", name)


# ----------------------------------------------------------------------------
# Stand-in for lvs of the instances with no device
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", DEVICE_LESS)
def test_labels_match_the_schematic_ports(name):
    builder = instances.build(name)
    assert instances.check_ports(builder, ports_of(name), JOINED.get(name, ())) == []


# ----------------------------------------------------------------------------
# Faults the stand-in must report
# ----------------------------------------------------------------------------


def test_shorted_ports_are_reported():
    builder = instances.build("contact_column_typical_left_right")
    box = builder.region("Metal1").bbox().to_dtype(builder.layout.dbu)
    builder.box("Metal1", box.left, box.bottom, box.right, box.bottom + 0.2)
    faults = instances.check_ports(builder, ports_of("contact_column_typical_left_right"))
    assert faults == ["ports A, B are one net"]


def test_missing_label_is_reported():
    name = "contact_column_typical_left_right"
    builder = instances.build(name)
    texts = builder.cell.shapes(builder.index["Metal1.text"])
    texts.erase([shape for shape in texts.each() if shape.text_string == "B"][0])
    assert instances.check_ports(builder, ports_of(name)) == ["port B has no label"]


def test_port_in_pieces_needs_joined():
    name = "rail_pair_least_top_bottom"
    builder = instances.build(name)
    assert instances.check_ports(builder, ports_of(name)) == ["port VSS is in 2 pieces"]
    assert instances.check_ports(builder, ports_of(name), ["VSS"]) == []


def test_label_that_is_no_port_is_reported():
    builder = instances.build("rail_pair_least")
    assert instances.check_ports(builder, ["VDD"]) == ["label VSS is no port of the schematic"]


def test_label_off_metal_fails():
    builder = instances.build("rail_pair_least")
    builder.label("VDD", -5.0, -5.0)
    with pytest.raises(PortError, match="lies on no Metal1"):
        instances.check_ports(builder, ["VDD", "VSS"])


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no .SUBCKT line"),
    (".SUBCKT other A B\n.ENDS\n", "is not rail_pair_least"),
    (".SUBCKT\n.ENDS\n", "is not rail_pair_least"),
])
def test_garbled_schematic_fails(tmp_path, text, message):
    path = tmp_path / "rail_pair_least.cdl"
    path.write_text(text)
    with pytest.raises(PortError, match=message):
        instances.schematic_ports(path, "rail_pair_least")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(PortError, match="cannot be read"):
        instances.schematic_ports(tmp_path / "none.cdl", "none")


# ----------------------------------------------------------------------------
# Generated schematics of the finger stacks
# ----------------------------------------------------------------------------

STACKS = [name for name in instances.names() if name.startswith("finger_stack")]


@pytest.mark.parametrize("name", STACKS)
def test_committed_stack_schematic_is_generated(name):
    committed = (ROOT / "cells" / "primitives" / f"{name}.cdl").read_text()
    assert committed == instances.stack_schematic(name)


@pytest.mark.parametrize("name, devices, series", [
    ("finger_stack_least", 1, 0), ("finger_stack_least_left_right", 2, 0),
    ("finger_stack_n_stack", 15, 10), ("finger_stack_gate_area_top_bottom", 28, 14),
])
def test_stack_schematic_devices(name, devices, series):
    lines = instances.stack_schematic(name).splitlines()
    rows = [line.split() for line in lines if line.startswith("M")]
    assert len(rows) == devices
    assert len({word for row in rows for word in row[1:4:2] if word.startswith("X")}) == series
    assert {row[4] for row in rows} == {"VSS" if "_n_" in name or "least" in name else "VDD"}


def test_stack_schematic_of_another_primitive_fails():
    with pytest.raises(KeyError, match="only finger stack schematics"):
        instances.stack_schematic("rail_pair_least")
