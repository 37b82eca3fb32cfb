# ============================================================================
# config.py  Corners, levels and fixtures from the sign-off configuration
# ============================================================================

import ast
import operator
import pathlib
import re
import tomllib
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parents[2]
SIGNOFF = ROOT / "signoff" / "odrac.toml"
KIT = "ihp-sg13g2"

# model sections of cornerMOSlv.lib
PROCESS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class ConfigError(ValueError):
    pass


class Corner(NamedTuple):
    name: str
    process: str
    vdd: float
    temp: float


class CellSetup(NamedTuple):
    fixture: str
    levels: dict


def _load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None


def corners(path=SIGNOFF):
    """Corners that have a Liberty, from the configuration and the files it includes.

    A corner without one is run by the benches only, so it is not characterised.
    """
    entries = list(_corner_entries(path))
    named = {entry.get("name") for entry in entries if entry.get("lib")}
    found = []
    for entry in entries:
        if "process" not in entry:
            continue
        if entry["process"] not in PROCESS:
            raise ConfigError(f"corner {entry.get('name')}: unknown process {entry['process']!r}")
        if entry.get("name") not in named:
            continue
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise ConfigError(f"corner {entry.get('name')}: {error}") from None
    return found


def _corner_entries(path):
    config = _load(path)
    for included in _listed(config.get("include")):
        yield from _corner_entries(ROOT / included)
    yield from config.get("corner", [])


def corner(name, path=SIGNOFF):
    for item in corners(path):
        if item.name == name:
            return item
    raise ConfigError(f"no corner {name} in {path}")


def cell_setup(name, path=SIGNOFF):
    """Fixture lines and pin levels that the configuration gives a cell."""
    config = _load(path)
    fixture = config.get("library", {}).get("fixture", "")
    levels = dict(config.get("library", {}).get("levels", {}))
    for entry in config.get("cell", []):
        if entry.get("name") == name:
            fixture = entry.get("fixture", fixture)
            levels.update(entry.get("levels", {}))
    return CellSetup(fixture.strip(), levels)


def _listed(value):
    if value is None:
        return []
    return value if isinstance(value, list) else [value]


# ----------------------------------------------------------------------------
# Level expressions
# ----------------------------------------------------------------------------

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub,
              ast.Mult: operator.mul, ast.Div: operator.truediv}


def level(expression, vdd):
    """Value of a level such as '0.518 * vdd - 0.04' at a supply."""
    if isinstance(expression, (int, float)):
        return float(expression)
    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError:
        raise ConfigError(f"level {expression!r}: not an expression") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise ConfigError(f"level {expression!r}: only numbers, vdd and + - * / are allowed")

    return value(tree.body)


def pin_levels(setup, pin, vdd):
    """Low and high drive of an input pin."""
    if pin not in setup.levels:
        return (0.0, vdd)
    pair = setup.levels[pin]
    if not isinstance(pair, list) or len(pair) != 2:
        raise ConfigError(f"levels of {pin}: two values expected, got {pair!r}")
    low, high = (level(item, vdd) for item in pair)
    if not 0.0 <= low < high <= vdd:
        raise ConfigError(f"levels of {pin}: {low:.4g} V and {high:.4g} V are not in order within the supply")
    return (low, high)


def fixture_cells(fixture):
    """Cells that fixture lines instantiate, last word of each X line."""
    names = []
    for line in fixture.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 1:
            names.append(words[-1])
    return names


# ----------------------------------------------------------------------------
# Extracted netlists
# ----------------------------------------------------------------------------

_SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)((?:[ \t]+[^\s=]+)*)[ \t]*$", re.I | re.M)


def ports(netlist_text, name):
    """Port order of subcircuit NAME in a netlist."""
    netlist_text = re.sub(r"\n[ \t]*\+", " ", netlist_text)
    for match in _SUBCKT.finditer(netlist_text):
        if match.group(1) == name:
            found = match.group(2).split()
            if not found:
                raise ConfigError(f"subckt {name} has no ports")
            if not re.search(rf"^\s*\.ends\b", netlist_text[match.end():], re.I | re.M):
                raise ConfigError(f"subckt {name} has no .ends")
            return found
    raise ConfigError(f"no subckt {name} in the netlist")
