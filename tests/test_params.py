# ============================================================================
# test_params.py  String parameters of the PCells
# ============================================================================

import pytest

from odrac import params
from odrac.params import ParameterError


def refused(parse, name, value, **limits):
    with pytest.raises(ParameterError) as caught:
        parse(name, value, **limits)
    message = str(caught.value)
    assert message.startswith(f"{name} = {value!r}:"), message
    return message


# ============================================================================
# Lengths
# ============================================================================
@pytest.mark.parametrize("value", ["0.84u", "840n", "0.84", " 0.84u ", "8.4e-1u"])
def test_length_good_forms(value):
    assert params.length("w", value) == 0.84


@pytest.mark.parametrize("value, reason", [
    ("", "not a number"),
    (None, "not a number"),
    ("abc", "not a number"),
    ("0.8.4u", "not a number"),
    ("u", "not a number"),
    ("-0.84u", "greater than zero"),
    ("0u", "greater than zero"),
    ("0.841u", "not on the 0.005 um grid"),
    ("0.84m", "unknown unit 'm'"),
    ("0.84x", "unknown unit 'x'"),
])
def test_length_bad_forms(value, reason):
    assert reason in refused(params.length, "l", value)


def test_finger_width_on_its_step():
    assert params.length("w", "0.84u", step=params.WIDTH_STEP_UM) == 0.84
    message = refused(params.length, "w", "0.845u", step=params.WIDTH_STEP_UM)
    assert "not on the 0.01 um grid" in message


def test_length_least_and_most():
    assert "below the least value 0.13" in refused(params.length, "l", "0.125u", least=0.13)
    assert params.length("l", "0.13u", least=0.13) == 0.13
    assert params.length("l", "130n", least=0.13) == 0.13

    assert "above the greatest value 0.8" in refused(params.length, "w", "0.805u", most=0.80)
    assert params.length("w", "0.80u", most=0.80) == 0.80


def test_length_huge_exponent_fails_cleanly():
    refused(params.length, "w", "1e30u")


# ============================================================================
# Counts
# ============================================================================
@pytest.mark.parametrize("value, number", [("2", 2), (" 3 ", 3), (4, 4)])
def test_count_good_forms(value, number):
    assert params.count("fingers", value) == number


@pytest.mark.parametrize("value, reason", [
    ("", "not a whole number"),
    (None, "not a whole number"),
    ("2.5", "not a whole number"),
    ("two", "not a whole number"),
    ("-1", "not a whole number"),
    ("0", "below the least value 1"),
])
def test_count_bad_forms(value, reason):
    assert reason in refused(params.count, "fingers", value, least=1)


def test_count_least_and_most():
    assert "below the least value 2" in refused(params.count, "width", "1", least=2)
    assert params.count("width", "2", least=2) == 2

    assert "above the greatest value 64" in refused(params.count, "fingers", "65", most=64)
    assert params.count("fingers", "64", most=64) == 64


# ============================================================================
# Choices and cell names
# ============================================================================
def test_choice():
    assert params.choice("type", "n", ("n", "p")) == "n"
    assert params.choice("type", " p ", ("n", "p")) == "p"
    for value in ("x", "N", "", None):
        assert "not one of n, p" in refused(params.choice, "type", value, options=("n", "p"))


def test_cell_name():
    assert params.cell_name("cell_name", "finger_stack") == "finger_stack"
    assert params.cell_name("cell_name", " nand2_1 ") == "nand2_1"
    for value in ("1cell", "a b", "a-b", "_a", "", None):
        assert "not a cell name" in refused(params.cell_name, "cell_name", value)
