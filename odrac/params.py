# ============================================================================
# params.py  String parameters of the Odrac PCells
# ============================================================================

import re
from decimal import Decimal, InvalidOperation

GRID_UM = Decimal("0.005")
WIDTH_STEP_UM = Decimal("0.01")

_UNITS = {"": Decimal(1), "u": Decimal(1), "n": Decimal("0.001")}
_NUMBER = re.compile(r"^\s*([+-]?[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)\s*([a-zA-Z]*)\s*$")


class ParameterError(ValueError):
    pass


def length(name, value, step=GRID_UM, least=None, most=None):
    """Parse a length such as '0.84u' or '130n' into um, on its grid."""
    text = str(value) if value is not None else ""
    match = _NUMBER.match(text)
    if not match:
        raise ParameterError(f"{name} = {value!r}: not a number with an optional unit u or n")
    unit = match.group(2)
    if unit not in _UNITS:
        raise ParameterError(f"{name} = {value!r}: unknown unit {unit!r} (use u or n)")
    try:
        number = Decimal(match.group(1)) * _UNITS[unit]
    except InvalidOperation:
        raise ParameterError(f"{name} = {value!r}: not a number") from None
    if number <= 0:
        raise ParameterError(f"{name} = {value!r}: must be greater than zero")
    try:
        off_grid = number % step != 0
    except InvalidOperation:
        raise ParameterError(f"{name} = {value!r}: out of range") from None
    if off_grid:
        raise ParameterError(f"{name} = {value!r}: not on the {step} um grid")
    if least is not None and number < Decimal(str(least)):
        raise ParameterError(f"{name} = {value!r}: below the least value {least} um")
    if most is not None and number > Decimal(str(most)):
        raise ParameterError(f"{name} = {value!r}: above the greatest value {most} um")
    return float(number)


def count(name, value, least=1, most=None):
    """Parse a whole count such as '2'."""
    text = str(value).strip() if value is not None else ""
    if not re.fullmatch(r"[0-9]+", text):
        raise ParameterError(f"{name} = {value!r}: not a whole number")
    number = int(text)
    if number < least:
        raise ParameterError(f"{name} = {value!r}: below the least value {least}")
    if most is not None and number > most:
        raise ParameterError(f"{name} = {value!r}: above the greatest value {most}")
    return number


def choice(name, value, options):
    text = str(value).strip() if value is not None else ""
    if text not in options:
        raise ParameterError(f"{name} = {value!r}: not one of {', '.join(options)}")
    return text


def cell_name(name, value):
    text = str(value).strip() if value is not None else ""
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", text):
        raise ParameterError(f"{name} = {value!r}: not a cell name (a letter, then letters, digits or _)")
    return text
