# ============================================================================
# test_rules.py  Rule table sources, stricter pick and failures
# ============================================================================
import json
import re
import os
import sys
import xml.etree.ElementTree as ElementTree
from importlib import metadata
from pathlib import Path

import pytest

from odrac import rules
from odrac.rules import RuleError

CASES = Path(__file__).parent / "cases" / "rules"


@pytest.fixture(scope="module")
def kit_deck():
    return Path(os.environ["PDK_ROOT"]) / rules.KIT / rules.DECK


@pytest.fixture(scope="module")
def kit_layers():
    return Path(os.environ["PDK_ROOT"]) / rules.KIT / rules.LAYER_PROPERTIES


@pytest.fixture(scope="module")
def pdkmaster_table():
    return rules.load(source="pdkmaster")


@pytest.fixture
def no_c4m(monkeypatch):
    monkeypatch.setitem(sys.modules, "c4m.pdk.ihpsg13g2", None)


def deck_key(rule):
    return rules.DECK_ALIAS.get(rule, rule.replace(".", "_", 1))


def deck_copy(kit_deck, tmp_path, change):
    data = json.loads(kit_deck.read_text())
    change(data["drc_rules"])
    path = tmp_path / "deck.json"
    path.write_text(json.dumps(data))
    return path


# ============================================================================
# PDKMaster against the deck
# ============================================================================
def test_every_pdkmaster_rule_compared(pdkmaster_table, kit_deck):
    deck = json.loads(kit_deck.read_text())["drc_rules"]
    assert [c.rule for c in pdkmaster_table.comparisons] == list(rules.PDKMASTER)

    for c in pdkmaster_table.comparisons:
        assert c.deck == deck[deck_key(c.rule)]
        if c.rule in rules.EXACT:
            expected = c.deck
        elif c.rule in rules.MAXIMUM + rules.THRESHOLD:
            expected = min(c.pdkmaster, c.deck)
        else:
            expected = max(c.pdkmaster, c.deck)
        assert c.used == pytest.approx(expected, abs=rules.TOLERANCE)
        assert pdkmaster_table[c.rule] == c.used

    print(f"{len(pdkmaster_table.differences)} differences PDKMaster against deck")
    for c in pdkmaster_table.differences:
        print(f"{c.rule:<9} pdkmaster {c.pdkmaster:g}  deck {c.deck:g}  used {c.used:g}")


def test_rules_pdkmaster_lacks_come_from_deck(pdkmaster_table, kit_deck):
    deck = json.loads(kit_deck.read_text())["drc_rules"]
    lacking = [rule for rule in rules.RuleTable.USED if rule not in rules.PDKMASTER]
    assert lacking == ["Cnt.g1", "Cnt.g2", "NW.e", "LU.a", "LU.b"]
    for rule in lacking:
        assert pdkmaster_table[rule] == deck[deck_key(rule)]


def test_pdkmaster_source_names_package_and_deck(pdkmaster_table, kit_deck):
    source = pdkmaster_table.source
    assert f"c4m-pdk-ihpsg13g2 {metadata.version('c4m-pdk-ihpsg13g2')}" in source
    assert f"PDKMaster {metadata.version('PDKMaster')}" in source
    assert str(kit_deck) in source
    assert "\n" not in source
    for rule in rules.RuleTable.USED:
        assert isinstance(pdkmaster_table[rule], float)


def test_differences_both_orders(monkeypatch):
    monkeypatch.setitem(rules.PDKMASTER, "M1.b", lambda tech: 0.19)
    monkeypatch.setitem(rules.PDKMASTER, "Act.a", lambda tech: 0.14)
    monkeypatch.setitem(rules.PDKMASTER, "LU.a", lambda tech: 15.0)
    monkeypatch.setitem(rules.PDKMASTER, "LU.b", lambda tech: 25.0)
    table = rules.load(source="pdkmaster")

    assert {c.rule: (c.used, c.chosen) for c in table.differences} == {
        "M1.b":  (0.19, "pdkmaster"),
        "Act.a": (0.15, "deck"),
        "LU.a":  (15.0, "pdkmaster"),
        "LU.b":  (20.0, "deck"),
    }
    assert [table[rule] for rule in ("M1.b", "Act.a", "LU.a", "LU.b")] == [0.19, 0.15, 15.0, 20.0]
    assert ["M1.b", "0.19", "0.18", "0.19", "pdkmaster"] in [line.split() for line in table.report()]


def test_report(pdkmaster_table):
    lines = pdkmaster_table.report()
    assert lines[0] == f"source  {pdkmaster_table.source}"
    rows = {line.split()[0]: line.split()[1:] for line in lines[3:]}
    assert list(rows) == list(rules.PDKMASTER)
    assert rows["M1.b"] == ["0.18", "0.18", "0.18", "equal"]


@pytest.mark.parametrize("reader, message", [
    (lambda tech: tech.primitives["NoPrimitive"].min_space, "does not give rule Gat.d"),
    (lambda tech: rules._spacing(tech, "NWell", "NoPrimitive"), "does not give rule Gat.d"),
    (lambda tech: None, "gives rule Gat.d the non-numeric value None"),
])
def test_pdkmaster_reader_failure(monkeypatch, reader, message):
    monkeypatch.setitem(rules.PDKMASTER, "Gat.d", reader)
    with pytest.raises(RuleError, match=message):
        rules.load(source="pdkmaster")


# ============================================================================
# Stricter value
# ============================================================================
@pytest.mark.parametrize("rule, pdkmaster, deck, expected", [
    ("M1.b",    0.19,           0.18, (0.19,           "pdkmaster")),
    ("M1.b",    0.18,           0.19, (0.19,           "deck")),
    ("LU.a",    15.0,           20.0, (15.0,           "pdkmaster")),
    ("LU.b",    20.0,           15.0, (15.0,           "deck")),
    ("M1.e_w",  0.25,           0.3,  (0.25,           "pdkmaster")),
    ("M1.e_cr", 1.0,            0.5,  (0.5,            "deck")),
    ("Cnt.a",   0.17,           0.16, (0.16,           "deck")),
    ("V1.a",    0.18,           0.19, (0.19,           "deck")),
    ("M1.b",    0.18 + 0.5e-6,  0.18, (0.18,           "equal")),
    ("M1.b",    0.18 + 2e-6,    0.18, (0.18 + 2e-6,    "pdkmaster")),
])
def test_stricter(rule, pdkmaster, deck, expected):
    assert rules.stricter(rule, pdkmaster, deck) == expected


# ============================================================================
# Deck source and fallback
# ============================================================================
def test_deck_source(kit_deck):
    table = rules.load(source="deck")
    deck = json.loads(kit_deck.read_text())["drc_rules"]
    assert table.source == f"deck {kit_deck}"
    assert table.comparisons == ()
    for rule in rules.RuleTable.USED:
        assert table[rule] == deck[deck_key(rule)]
    assert (table["M2.a"], table["M2.b"]) == (deck["Mn_a"], deck["Mn_b"])


def test_deck_names():
    table = rules.load(source="deck")
    assert (table["grid"], table["M1.e_w"], table["NW.f1_digibnd"]) == (0.005, 0.3, 0.24)


def test_auto_prefers_pdkmaster():
    assert rules.load().source.startswith("PDKMaster c4m-pdk-ihpsg13g2 ")


def test_auto_falls_back_to_deck(no_c4m, kit_deck):
    table = rules.load()
    assert table.source.startswith(f"deck {kit_deck} (c4m-pdk-ihpsg13g2 cannot be imported")
    assert table.comparisons == ()
    assert table["M1.b"] == 0.18


def test_pdkmaster_import_failure(no_c4m):
    message = "rule source pdkmaster: c4m-pdk-ihpsg13g2 cannot be imported"
    with pytest.raises(RuleError, match=message):
        rules.load(source="pdkmaster")


# ============================================================================
# Failures
# ============================================================================
def test_unknown_rule(pdkmaster_table):
    with pytest.raises(RuleError, match=r"rule 'M9\.z' not found in PDKMaster c4m-pdk-ihpsg13g2"):
        pdkmaster_table["M9.z"]


def test_unknown_kit():
    with pytest.raises(RuleError, match="kit 'nokit' is not supported"):
        rules.load(kit="nokit")


def test_unknown_source():
    with pytest.raises(RuleError, match="rule source 'nosource'"):
        rules.load(source="nosource")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    message = r"PDK_ROOT is not set, so \$PDK_ROOT/ihp-sg13g2/.*sg13g2_tech_default\.json"
    with pytest.raises(RuleError, match=message):
        rules.load()


def test_missing_deck_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(RuleError, match=f"rule deck {re.escape(str(path))} cannot be read"):
        rules.load(deck=path)


@pytest.mark.parametrize("rule, key", [("Cnt.g1", "Cnt_g1"), ("M2.a", "Mn_a"), ("grid", "grid")])
def test_deck_lacks_rule(kit_deck, tmp_path, rule, key):
    path = deck_copy(kit_deck, tmp_path, lambda deck: deck.pop(key))
    message = rf"rule deck {re.escape(str(path))} lacks rule {rule} \(key {key}\)"
    with pytest.raises(RuleError, match=message):
        rules.load(deck=path)


@pytest.mark.parametrize("value", ["0.18", None, True, float("nan")])
def test_deck_non_numeric_value(kit_deck, tmp_path, value):
    path = deck_copy(kit_deck, tmp_path, lambda deck: deck.update(M1_b=value))
    message = rf"rule deck {re.escape(str(path))} gives rule M1\.b \(key M1_b\) the non-numeric"
    with pytest.raises(RuleError, match=message):
        rules.load(deck=path)


@pytest.mark.parametrize("case, message", [
    ("not_json.json",     "is not JSON"),
    ("no_drc_rules.json", "has no drc_rules table"),
])
def test_garbled_deck(case, message):
    with pytest.raises(RuleError, match=f"rule deck {re.escape(str(CASES / case))} {message}"):
        rules.load(deck=CASES / case)


# ============================================================================
# Layer map
# ============================================================================
@pytest.mark.parametrize("name, expected", [
    ("Activ",       (1, 0)),     ("GatPoly",     (5, 0)),
    ("Cont",        (6, 0)),     ("nSD",         (7, 0)),
    ("Metal1",      (8, 0)),     ("Metal1.pin",  (8, 2)),
    ("Metal1.text", (8, 25)),    ("Metal2",      (10, 0)),
    ("Metal2.pin",  (10, 2)),    ("Metal2.text", (10, 25)),
    ("pSD",         (14, 0)),    ("Via1",        (19, 0)),
    ("NWell",       (31, 0)),    ("prBoundary",  (189, 4)),
])
def test_layer(pdkmaster_table, name, expected):
    assert pdkmaster_table.layer(name) == expected


def test_unknown_layer(pdkmaster_table):
    with pytest.raises(RuleError, match="layer 'Metal9'"):
        pdkmaster_table.layer("Metal9")


def test_layer_missing_from_kit_file(kit_layers, tmp_path):
    tree = ElementTree.parse(kit_layers)
    root = tree.getroot()
    for node in root.findall("properties"):
        if node.findtext("name") == "prBoundary.boundary":
            root.remove(node)
    path = tmp_path / "layers.lyp"
    tree.write(path)
    message = f"layer properties {re.escape(str(path))} lack prBoundary\\.boundary"
    with pytest.raises(RuleError, match=message):
        rules.load(layer_properties=path)


@pytest.mark.parametrize("path", [CASES / "garbled.lyp", CASES / "absent.lyp"])
def test_unreadable_layer_file(path):
    with pytest.raises(RuleError, match=f"layer properties {re.escape(str(path))} cannot be read"):
        rules.load(layer_properties=path)
