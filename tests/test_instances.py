# ============================================================================
# test_instances.py  Ports and latch-up reach of the primitive instances
# ============================================================================
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from odrac import instances
from odrac import rules as rules_module
from odrac.instances import PortError
from odrac.layout import Builder
from odrac.rules import RuleError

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


# ----------------------------------------------------------------------------
# Reach of each part of N+ Activ to a P+ tie, LU.b
# ----------------------------------------------------------------------------

LOW, HIGH = 0.30, 0.60


def reach_case(ties, nplus, rules=None):
    """Builder with P+ ties and N+ Activ as (left, right) spans on one band."""
    builder = Builder("reach_case")
    for left, right in ties:
        builder.box("Activ", left, LOW, right, HIGH)
        builder.box("pSD", left - 0.18, LOW - 0.18, right + 0.18, HIGH + 0.18)
    for left, right in nplus:
        builder.box("Activ", left, LOW, right, HIGH)
    if rules is not None:
        builder.rules = rules
    return builder


def spans(boxes):
    return [value for box in boxes for value in (round(box.left, 3), round(box.right, 3))]


@pytest.mark.parametrize("name", instances.names())
def test_every_n_activ_within_reach_of_a_tie(name):
    assert instances.out_of_reach(instances.build(name)) == []


@pytest.mark.parametrize("far, parts", [
    (19.95, []),
    (20.05, [20.6, 20.65]),
])
def test_n_activ_just_inside_and_past_the_reach(far, parts):
    # tie 0 to 0.6, N+ Activ from 1.0 to 0.6 + far; the part past 0.6 + 20 is out
    builder = reach_case([(0.0, 0.6)], [(1.0, round(0.6 + far, 3))])
    assert spans(instances.out_of_reach(builder)) == pytest.approx(parts, abs=0.004)


@pytest.mark.parametrize("offset, out", [(14.1, False), (14.2, True)])
def test_reach_is_a_distance_not_a_square(offset, out):
    # the far corner 14.1 um across and up is 19.94 um away, 14.2 um is 20.08 um
    builder = Builder("reach_case")
    builder.box("Activ", 0.0, 0.0, 0.6, 0.6)
    builder.box("pSD", -0.18, -0.18, 0.78, 0.78)
    corner = round(0.6 + offset, 3)
    builder.box("Activ", corner - 0.3, corner - 0.3, corner, corner)
    assert bool(instances.out_of_reach(builder)) is out


# N+ Activ 30.0 to 30.6: its farthest point is 19.4 um from the nearer tie and
# 30.0 or 30.6 um from the other
@pytest.mark.parametrize("near, far", [
    ((49.4, 50.0), (0.0, 0.6)),
    ((10.6, 11.2), (60.6, 61.2)),
], ids=["near_tie_right", "near_tie_left"])
def test_nearer_tie_counts_in_either_order(near, far):
    assert instances.out_of_reach(reach_case([near, far], [(30.0, 30.6)])) == []
    assert instances.out_of_reach(reach_case([far, near], [(30.0, 30.6)])) == []
    assert spans(instances.out_of_reach(reach_case([far], [(30.0, 30.6)]))) == [30.0, 30.6]


def test_n_activ_with_no_tie_is_out_whole():
    assert spans(instances.out_of_reach(reach_case([], [(0.0, 2.0)]))) == [0.0, 2.0]


def test_activ_under_a_gate_is_no_tie():
    builder = reach_case([(0.0, 0.6)], [(1.0, 2.0)])
    builder.box("GatPoly", 0.2, 0.1, 0.4, 0.8)
    assert spans(instances.out_of_reach(builder)) == [1.0, 2.0]


@pytest.mark.parametrize("rules, error", [
    ({}, KeyError),
    ({"LU.b": "20u"}, ValueError),
    ({"LU.b": 0.0}, ValueError),
    ({"LU.b": float("nan")}, ValueError),
])
def test_missing_or_garbled_reach_fails(rules, error):
    with pytest.raises(error):
        instances.out_of_reach(reach_case([(0.0, 0.6)], [(1.0, 2.0)], rules))


def test_rules_without_lu_b_fail():
    table = rules_module.load()
    builder = reach_case([(0.0, 0.6)], [(1.0, 2.0)])
    builder.rules = type("NoLUb", (), {"__getitem__": lambda self, rule: table[rule + "_none"]})()
    with pytest.raises(RuleError, match="not found"):
        instances.out_of_reach(builder)


# the left strip's P+ tie ends at side_inset + 0.60 = 0.78 um and the stack's
# Activ at its last column + Cnt.a/2 + Cnt.c = 33.98 um, so 20.78 to 33.98 is out
def test_stack_without_the_tie_row_is_out_of_reach(tmp_path):
    shutil.copytree(ROOT / "odrac", tmp_path / "odrac", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "cases" / "instances" / "no_tie_row.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    script = ("from odrac import instances\n"
              "for box in instances.out_of_reach(instances.build('finger_stack_n_long')):\n"
              "    print(box.left, box.right)\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, check=True,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(tmp_path)})
    parts = [float(word) for word in result.stdout.split()]
    assert parts == pytest.approx([20.78, 33.98], abs=0.004)
