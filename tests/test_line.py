# ============================================================================
# test_line.py  Test line model, kit readers and subcircuit
# ============================================================================
import pathlib
import re

import pytest

from odrac import line, rules
from odrac.line import LineError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "line"


def case(name):
    return CASES / name


@pytest.fixture(scope="module")
def typical():
    return line.typical_line()


@pytest.fixture(scope="module")
def slow():
    return line.slow_line()


@pytest.fixture(scope="module")
def fast():
    return line.fast_line()


# ============================================================================
# ITF reader
# ============================================================================
def test_good_itf():
    stack = line.read_itf(case("good.itf"))
    assert [entry.name for entry in stack.entries] == [
        "ox5", "Metal5", "ox4upper", "ox4lower", "Metal4", "ox3", "GatPoly", "Via4"]
    assert stack.conductor("GatPoly").values["LAYER_TYPE"] == "GATE"
    assert stack.dielectric_between("Metal5", "Metal4") == pytest.approx((1.03, 4.1))

    resistance, inductance, capacitance = line.typical_values(stack)
    assert resistance == pytest.approx(0.088 / 0.42 * 1000)
    assert capacitance == pytest.approx(185.2, abs=0.1)
    assert inductance == pytest.approx(0.356, abs=0.001)


@pytest.mark.parametrize("name, message", [
    ("garbled_number.itf", r"garbled_number.itf:6: RPSQ: '0.0.88' is not a number"),
    ("no_number.itf", r"no_number.itf:6: RPSQ: 'low' is not a number"),
    ("unclosed_brace.itf", r"unclosed_brace.itf:6: unbalanced brace"),
    ("unknown_statement.itf", r"unknown_statement.itf:6: unknown statement 'CONDUCTER'"),
    ("no_rpsq.itf", r"no_rpsq.itf:6: CONDUCTOR Metal5 has no RPSQ"),
    ("garbled_via.itf", r"garbled_via.itf:13: VIA entry"),
    ("truncated.itf", r"truncated.itf:9: entry not closed before the end of the file"),
])
def test_garbled_itf(name, message):
    with pytest.raises(LineError, match=message):
        line.read_itf(case(name))


@pytest.mark.parametrize("name, missing", [("no_metal5.itf", "Metal5"), ("cut.itf", "Metal4")])
def test_missing_layer(name, missing):
    stack = line.read_itf(case(name))
    with pytest.raises(LineError, match=f"no CONDUCTOR {missing}"):
        line.typical_values(stack)


def test_mixed_permittivity_refused():
    stack = line.read_itf(case("mixed_er.itf"))
    with pytest.raises(LineError, match="have ER 3.9, 4.1"):
        line.typical_values(stack)


def test_missing_itf():
    with pytest.raises(LineError, match="cannot be read"):
        line.read_itf(case("absent.itf"))


# ============================================================================
# Width and spacing limits
# ============================================================================
@pytest.mark.parametrize("width, spacing", [(0.2, 0.42), (0.42, 0.21)])
def test_at_the_limit(width, spacing):
    line.kit_line(width=width, spacing=spacing)


@pytest.mark.parametrize("width, spacing, named", [
    (0.199, 0.42, "WMIN 0.2"),
    (0.42, 0.209, "SMIN 0.21"),
])
def test_past_the_limit(width, spacing, named):
    with pytest.raises(LineError, match=named):
        line.kit_line(width=width, spacing=spacing)


# ============================================================================
# OpenRCX rules
# ============================================================================
def test_good_rules():
    tables = line.read_rules(case("nom.rules"))
    assert set(tables) == {(4, "OVER 3"), (5, "RESOVER 0"), (5, "OVER 4")}
    table = line.rule_table(tables, 5, "OVER 4", "nom.rules")
    assert table.width == 0.2
    assert table.rows[1] == (0.42, 0.000243934, 3.12308e-05, 0.000222222)


def test_case_ratios():
    ratios = line.corner_ratios(line.read_rules(case("nom.rules")), line.read_rules(case("max.rules")))
    assert ratios.resistance == pytest.approx(0.000520202 / 0.000444444)
    assert ratios.capacitance == pytest.approx((0.000269334 + 3.66285e-05)
                                               / (0.000243934 + 3.12308e-05))
    assert (ratios.resistance_width, ratios.capacitance_width) == (0.2, 0.2)


def test_case_fast_ratios():
    ratios = line.corner_ratios(line.read_rules(case("nom.rules")), line.read_rules(case("min.rules")))
    assert ratios.resistance == pytest.approx(0.000368687 / 0.000444444)
    assert ratios.capacitance == pytest.approx((0.0002235 + 2.62184e-05)
                                               / (0.000243934 + 3.12308e-05))
    assert ratios.resistance < 1 and ratios.capacitance < 1


@pytest.mark.parametrize("name, message", [
    ("short_row.rules", r"short_row.rules:29: 3 numbers in a DIST row, not four"),
    ("garbled_number.rules", r"garbled_number.rules:29: '0.00024x934' is not a number"),
    ("count_mismatch.rules", r"count_mismatch.rules:27: count 5 but 4 rows"),
    ("no_end.rules", r"no_end.rules:17: no END DIST before line 21"),
    ("truncated.rules", r"truncated.rules:27: no END DIST before the end of the file"),
])
def test_garbled_rules(name, message):
    with pytest.raises(LineError, match=message):
        line.read_rules(case(name))


def test_missing_table():
    tables = line.read_rules(case("no_over4.rules"))
    with pytest.raises(LineError, match="no table Metal 5 OVER 4"):
        line.corner_ratios(tables, line.read_rules(case("max.rules")))


def test_res_column_must_be_one_value():
    with pytest.raises(LineError, match="res column holds 2 values"):
        line.corner_ratios(line.read_rules(case("res_varies.rules")),
                         line.read_rules(case("max.rules")))


def test_table_widths_must_agree():
    with pytest.raises(LineError, match="0.2 um wide .* but 0.4 um"):
        line.corner_ratios(line.read_rules(case("nom.rules")), line.read_rules(case("wide.rules")))


def test_interpolation():
    table = line.rule_table(line.read_rules(case("nom.rules")), 5, "OVER 4", "nom.rules")
    low = 2 * (0.000243934 + 3.12308e-05)
    high = 2 * (0.000196938 + 3.45004e-05)
    assert line.rule_capacitance(table, 0.4725) == pytest.approx((low + high) / 2)
    assert line.rule_capacitance(table, 0.42) == pytest.approx(low)
    for spacing in (0.2, 2.53):
        with pytest.raises(LineError, match="outside the table"):
            line.rule_capacitance(table, spacing)


# ============================================================================
# Temperature coefficient
# ============================================================================
def test_tc1():
    assert line.read_tc1(case("rparasitic.lib")) == 0.00353


@pytest.mark.parametrize("name, message", [
    ("no_rparasitic.lib", "no .subckt Rparasitic"),
    ("no_tc1.lib", "Rparasitic has no TC1"),
    ("garbled_tc1.lib", "'0.00x53' is not a number"),
])
def test_tc1_missing(name, message):
    with pytest.raises(LineError, match=message):
        line.read_tc1(case(name))


# ============================================================================
# Kit lines
# ============================================================================
def test_kit_typical(typical):
    assert typical.r_ohm_per_mm == pytest.approx(209.52, abs=0.01)
    assert typical.c_ff_per_mm == pytest.approx(185.2, abs=0.1)
    assert typical.l_nh_per_mm == pytest.approx(0.356, abs=0.001)


def test_slow_against_hand_calculation(typical, slow):
    resistance = 0.088 / 0.42 * 1000 * (0.000520202 / 0.000444444) * (1 + 0.00353 * (125 - 25))
    assert resistance == pytest.approx(331.8, abs=0.1)
    assert slow.r_ohm_per_mm == pytest.approx(resistance, rel=1e-3)

    ratio = (0.000269334 + 3.66285e-05) / (0.000243934 + 3.12308e-05)
    assert slow.c_ff_per_mm == pytest.approx(typical.c_ff_per_mm * ratio, rel=1e-3)
    assert slow.l_nh_per_mm == typical.l_nh_per_mm


def test_fast_against_hand_calculation(typical, fast):
    resistance = 0.088 / 0.42 * 1000 * (0.000368687 / 0.000444444) * (1 + 0.00353 * (-40 - 25))
    assert resistance == pytest.approx(133.9, abs=0.1)
    assert fast.r_ohm_per_mm == pytest.approx(resistance, rel=1e-3)

    ratio = (0.0002235 + 2.62184e-05) / (0.000243934 + 3.12308e-05)
    assert fast.c_ff_per_mm == pytest.approx(typical.c_ff_per_mm * ratio, rel=1e-3)
    assert fast.l_nh_per_mm == typical.l_nh_per_mm


def test_corners_order_the_line(typical, slow, fast):
    assert fast.r_ohm_per_mm < typical.r_ohm_per_mm < slow.r_ohm_per_mm
    assert fast.c_ff_per_mm < typical.c_ff_per_mm < slow.c_ff_per_mm


@pytest.mark.parametrize("res, cap", [("bcs", "typ"), ("typ", "bcs"), ("wcs", "bcs")])
def test_settings_move_their_own_quantity(typical, slow, fast, res, cap):
    mixed = line.kit_line(res, cap)
    by_setting = {"typ": typical, "wcs": line.kit_line("wcs", "wcs"), "bcs": line.kit_line("bcs", "bcs")}
    assert mixed.r_ohm_per_mm == pytest.approx(by_setting[res].r_ohm_per_mm)
    assert mixed.c_ff_per_mm == pytest.approx(by_setting[cap].c_ff_per_mm)


def test_cold_resistance_factor():
    cold = line.kit_line("typ", "typ", -40.0)
    assert cold.r_ohm_per_mm == pytest.approx(line.typical_line().r_ohm_per_mm * (1 - 0.00353 * 65))


def test_temperature_only_moves_resistance(typical):
    hot = line.kit_line("typ", "typ", 125.0)
    assert hot.r_ohm_per_mm == pytest.approx(typical.r_ohm_per_mm * 1.353)
    assert (hot.l_nh_per_mm, hot.c_ff_per_mm) == (typical.l_nh_per_mm, typical.c_ff_per_mm)


@pytest.mark.parametrize("res, cap", [("max", "typ"), ("typ", "slow"), ("", "wcs"), ("min", "bcs"),
                                      ("bcs", "fast")])
def test_unknown_setting(res, cap):
    with pytest.raises(LineError, match="setting"):
        line.kit_line(res, cap)


def test_document_line():
    document = line.document_line()
    assert (document.r_ohm_per_mm, document.l_nh_per_mm, document.c_ff_per_mm) == (244, 1.5, 201)


def test_wrong_kit(monkeypatch):
    monkeypatch.setattr(rules, "KIT", "nokit")
    with pytest.raises(LineError, match="nokit.*cannot be read"):
        line.kit_line()


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LineError, match="PDK_ROOT is not set"):
        line.kit_line()


# totals in fF/mm from study/line/run.sh, grid pitch 0.005 um, box 20 um away
FIELD_SOLVE = [(0.42, 0.42, 186.94), (0.2, 0.42, 168.02), (0.2, 2.1, 94.61)]


@pytest.mark.parametrize("width, spacing, solved", FIELD_SOLVE)
def test_closed_form_against_field_solve(width, spacing, solved):
    stack = line.read_itf(rules.kit_file(line.ITF))
    height, permittivity = stack.dielectric_between("Metal5", "Metal4")
    closed = line.closed_form_capacitance(width, spacing, 0.49, height, permittivity)
    assert closed == pytest.approx(solved, rel=0.05)


@pytest.mark.xfail(strict=True, reason="closed form 165.4 fF/mm against 550.3 fF/mm from the "
                                       "nominal Metal 5 OVER 4 rule as OpenRCX applies it at "
                                       "w 0.2 um, s 0.42 um, ratio 0.30")
def test_closed_form_against_nominal_rule():
    stack = line.read_itf(rules.kit_file(line.ITF))
    height, permittivity = stack.dielectric_between("Metal5", "Metal4")
    tables = line.read_rules(rules.kit_file(line.RULES.format(corner="nom")))
    table = line.rule_table(tables, 5, "OVER 4", "nominal rules")
    assert table.width == 0.2

    closed = line.closed_form_capacitance(0.2, 0.42, 0.49, height, permittivity)
    rule = line.rule_capacitance(table, 0.42) * 1e6
    assert closed == pytest.approx(rule, rel=0.3)


# ============================================================================
# Subcircuit
# ============================================================================
SCALE = {"": 1.0, "n": 1e-9, "f": 1e-15}


def parse(text):
    elements = {}
    for row in text.splitlines():
        match = re.fullmatch(r"([rlc])\w*\s+(\S+)\s+(\S+)\s+([0-9.e+-]+)([nf]?)", row)
        if match:
            elements.setdefault(match[1], []).append(
                (match[2], match[3], float(match[4]) * SCALE[match[5]]))
    return elements


def test_subcircuit_sums_to_the_line(slow):
    text = line.subcircuit(slow, "line_slow")
    assert text.startswith("* ====")
    assert "generated by odrac.line" in text.splitlines()[1]
    assert ".subckt line_slow near far" in text and text.rstrip().endswith(".ends line_slow")

    elements = parse(text)
    assert len(elements["r"]) == len(elements["l"]) == 60
    assert len(elements["c"]) == 120
    assert all(node == "0" for _, node, _ in elements["c"])
    assert sum(value for *_, value in elements["r"]) == pytest.approx(6 * slow.r_ohm_per_mm)
    assert sum(value for *_, value in elements["l"]) == pytest.approx(6e-9 * slow.l_nh_per_mm)
    assert sum(value for *_, value in elements["c"]) == pytest.approx(6e-15 * slow.c_ff_per_mm)

    # the sections chain from near to far
    chain = [(start, end) for (start, middle, _), (_, end, _) in zip(elements["r"], elements["l"])]
    assert chain[0][0] == "near" and chain[-1][1] == "far"
    assert all(first[1] == second[0] for first, second in zip(chain, chain[1:]))


def test_subcircuit_name_and_sections():
    document = line.document_line()
    with pytest.raises(LineError, match="not a plain identifier"):
        line.subcircuit(document, "line doc")
    with pytest.raises(LineError, match="cannot be written"):
        line.subcircuit(document, "line_doc", sections=0)
    text = line.subcircuit(document, "line_doc", length_mm=1.0, sections=4)
    assert sum(value for *_, value in parse(text)["r"]) == pytest.approx(244)


def test_command_writes_four_lines(tmp_path, capsys):
    line.main(["--out", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "RESOVER 0 at width 0.2 um" in printed and "ratio 0.301" in printed
    assert "fast R ratio  0.8295  min/nom" in printed and "R x 0.7705 at -40 C" in printed
    for name in ("line_typ", "line_slow", "line_fast", "line_doc"):
        assert f".subckt {name} near far" in (tmp_path / f"{name}.inc").read_text()
