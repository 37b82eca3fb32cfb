# ============================================================================
# test_char_second.py  Second computation of characterised figures
# ============================================================================
import ast
import math
import operator
import os
import re
from pathlib import Path

import pytest

from odrac.char import config, decks, liberty
from odrac.char.liberty import LibertyError
from odrac.char.run import run

from cdl import spice_subcircuit

ROOT        = Path(__file__).parent.parent
CASES       = Path(__file__).parent / "cases" / "second"
CELLS       = ROOT / "cells"
TYPICAL_LIB = ROOT / "lib" / "odrac_typ_1p20V_25C.lib"
TERMINATION = ROOT / "lib" / "odrac_termination.txt"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT      = PDK_ROOT / "ihp-sg13g2"
MODELS   = KIT / "libs.tech" / "ngspice" / "models"

# typical corner
CORNER      = "typ_1p20V_25C"
SECTION     = "mos_tt"
TEMPERATURE = 25
VDD         = 1.2

EPSILON_0 = 8.8541878128e-12
EPSILON_R = 3.9

MODEL_CARDS         = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
TERMINATION_DEVICES = ("MNT0", "MNT1", "MPT0", "MPT1")

# The channel of either input device holds charge only above threshold, about
# two thirds of the swing, so it counts 0.65 of its oxide. The overlaps hold
# charge over the whole swing, and the drain side twice because the drain
# swings the other way, so the overlap oxide counts 1.5 times. A factor of
# 1.41 either side admits the wiring and fringe left out of the estimate and
# still rejects half and double.
CHANNEL_SHARE    = 0.65
OVERLAP_SHARE    = 1.5
CAPACITANCE_BAND = (1 / math.sqrt(2), math.sqrt(2))

# Both resistances come from the same devices at the same point and differ
# only by the extracted wiring and the finite 1 uA step of the report, so 25%
# either way is loose enough and still rejects half and double.
RESISTANCE_BAND = (0.8, 1.25)
POINT_LIMIT     = 0.020


class ReportError(ValueError):
    pass


def accepted(ratio, band):
    return band[0] <= ratio <= band[1]


# ============================================================================
# Readers
# ============================================================================
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def schematic_devices(path, cell):
    """MOS lines of one subcircuit: name, nodes, model and parameters."""
    found, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "mM":
            parameters = dict(word.lower().split("=", 1) for word in words[6:])
            found.append({"name": words[0], "nodes": words[1:5], "model": words[5], "parameters": parameters})
    if not found:
        raise ValueError(f"{path}: no devices in {cell}")
    return found


def liberty_capacitance(path, cell, pin):
    """Pin capacitance in farads."""
    top = liberty.read(path)
    if top.attributes.get("capacitive_load_unit") != ["1", "pf"]:
        raise LibertyError(f"{path}: capacitance is not in pF")
    text = top.one("cell", cell).one("pin", pin).attributes.get("capacitance")
    if text is None:
        raise LibertyError(f"{path}: {cell} pin {pin} has no capacitance")
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{path}: {cell} pin {pin} capacitance {text!r} is not a number") from None
    if not value > 0:
        raise LibertyError(f"{path}: {cell} pin {pin} capacitance {value} is not positive")
    return value * 1e-12


_REPORT_COLUMNS = ["corner", "cell", "pin", "point_V", "resistance_kohm"]


def read_termination(path):
    """{(corner, cell, pin): (point in V, resistance in ohm)} of the termination report."""
    entries, columns = {}, False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if line.startswith("#"):
            columns = columns or words[1:] == _REPORT_COLUMNS
            continue
        if not words:
            continue
        if not columns:
            raise ReportError(f"{path}:{number}: row before the column line")
        if len(words) != len(_REPORT_COLUMNS):
            raise ReportError(f"{path}:{number}: {len(words)} columns, {len(_REPORT_COLUMNS)} expected")
        try:
            point, resistance = float(words[3]), float(words[4]) * 1e3
        except ValueError:
            raise ReportError(f"{path}:{number}: {words[3]!r} or {words[4]!r} is not a number") from None
        if not (0 < point and 0 < resistance < math.inf):
            raise ReportError(f"{path}:{number}: point and resistance must be positive")
        key = tuple(words[:3])
        if key in entries:
            raise ReportError(f"{path}:{number}: {' '.join(key)} given twice")
        entries[key] = (point, resistance)
    if not columns:
        raise ReportError(f"{path}: no column line {' '.join(_REPORT_COLUMNS)}")
    if not entries:
        raise ReportError(f"{path}: no rows")
    return entries


# ============================================================================
# Model parameters
# ============================================================================
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, names):
    """Value of a model expression such as '2.2404e-09*sg13g2_lv_nmos_toxo'."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return value(node.operand) * (-1 if isinstance(node.op, ast.USub) else 1)
        raise ValueError(f"cannot evaluate {expression!r}")

    return value(ast.parse(expression.strip("'\" "), mode="eval").body)


def corner_parameters(section):
    """The .param values of one section of cornerMOSlv.lib."""
    text = (MODELS / "cornerMOSlv.lib").read_text()
    match = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\b", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"cornerMOSlv.lib has no section {section}")
    return {name: float(value)
            for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", match.group(1), re.M)}


def model_card(name):
    """Parameter texts of one .model card of sg13g2_moslv_parm.lib."""
    text = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    match = re.search(rf"^\.model\s+{name}\s+\S+(.*\n(?:\+.*\n)*)", text, re.M | re.I)
    if not match:
        raise ValueError(f"sg13g2_moslv_parm.lib has no model {name}")
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", match.group(1))}


def oxide(device_model, names):
    """Oxide capacitance per area (F/m2) of channel and overlap, and overlap length."""
    card = model_card(MODEL_CARDS[device_model])
    toxo, toxovo, lov = (evaluate(card[key], names) for key in ("toxo", "toxovo", "lov"))
    permittivity = EPSILON_0 * EPSILON_R
    return permittivity / toxo, permittivity / toxovo, lov


# ============================================================================
# Input capacitance of dly2_1 A
# ============================================================================
def gate_estimate(cell, pin):
    """Charge over swing of every gate on PIN, and the oxide of its channel and overlaps."""
    # Schematic devices keep the kit's pre_layout default of 1; the extracted
    # ones behind the Liberty set 0, which shortens LOV by about 9 nm.
    names = {**corner_parameters(SECTION), "pre_layout": 1.0}
    total, parts = 0.0, []
    for device in schematic_devices(CELLS / f"{cell}.cdl", cell):
        if device["nodes"][1] != pin:
            continue
        width = spice_number(device["parameters"]["w"]) * int(device["parameters"].get("m", "1"))
        length = spice_number(device["parameters"]["l"])
        channel_per_area, overlap_per_area, overlap_length = oxide(device["model"], names)
        channel = channel_per_area * width * (length - 2 * overlap_length)
        overlap = overlap_per_area * width * 2 * overlap_length
        total += CHANNEL_SHARE * channel + OVERLAP_SHARE * overlap
        parts.append((device["name"], channel, overlap))
    if not parts:
        raise ValueError(f"no gate on {cell} {pin}")
    return total, parts


@pytest.fixture(scope="module")
def capacitance_ratio():
    # outer fringe (CFRW) and the wiring on A (extracted only) are left out
    estimate, parts = gate_estimate("dly2_1", "A")
    value = liberty_capacitance(TYPICAL_LIB, "dly2_1", "A")
    for name, channel, overlap in parts:
        print(f"{name}: channel {channel * 1e15:.3f} fF, overlap {overlap * 1e15:.3f} fF")
    print(f"dly2_1 A: Liberty {value * 1e15:.3f} fF, estimate {estimate * 1e15:.3f} fF, "
          f"ratio {value / estimate:.3f}")
    return value / estimate


def test_gate_devices_of_dly2_1():
    _, parts = gate_estimate("dly2_1", "A")
    assert sorted(name for name, _, _ in parts) == ["MN0", "MP0"]


def test_dly2_1_capacitance_matches_estimate(capacitance_ratio):
    assert accepted(capacitance_ratio, CAPACITANCE_BAND), f"ratio {capacitance_ratio:.3f}"


def test_capacitance_band_catches_factor_two(capacitance_ratio):
    assert not accepted(capacitance_ratio * 2, CAPACITANCE_BAND)
    assert not accepted(capacitance_ratio / 2, CAPACITANCE_BAND)


# ============================================================================
# Termination of cms_rx_1 A
# ============================================================================
def device_path(device, instance="xdut"):
    inner = device["model"].lower()
    return f"@n.{instance}.x{device['name'].lower()}.n{inner}"


def termination_deck(devices):
    lines = [
        "* cms_rx_1 termination operating point",
        f".lib {MODELS / 'cornerMOSlv.lib'} {SECTION}",
        f".temp {TEMPERATURE}",
        ".include cms_rx_1.sp",
        "xdut A Y VDD VSS cms_rx_1",
        f"vvdd VDD 0 {VDD}",
        "vvss VSS 0 0",
        ".control",
        "op",
        "let value = v(a)",
        'echo "odrac point = $&value"',
    ]
    names = ["point"]
    for device in devices:
        for quantity in ("gm", "gds"):
            name = f"{quantity}_{device['name'].lower()}"
            lines.append(f"let value = {device_path(device)}[{quantity}]")
            lines.append(f'echo "odrac {name} = $&value"')
            names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run_ngspice(folder, deck, names):
    """Values printed by a deck, through the characteriser's own run folder."""
    (folder / "deck.cir").write_text(deck)
    (folder / "expected.txt").write_text("\n".join(names) + "\n")
    (folder / ".spiceinit").write_text(decks.spiceinit())
    return run(folder)


def termination_devices():
    devices = {device["name"]: device for device in schematic_devices(CELLS / "cms_rx_1.cdl", "cms_rx_1")}
    chosen = [devices[name] for name in TERMINATION_DEVICES]
    for device in chosen:
        assert device["nodes"][:2] == ["A", "A"], f"{device['name']} is not shorted at A"
    return chosen


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cms_rx_1_op")
    devices = termination_devices()
    deck, names = termination_deck(devices)
    (folder / "cms_rx_1.sp").write_text(spice_subcircuit(CELLS / "cms_rx_1.cdl"))
    return run_ngspice(folder, deck, names)


@pytest.fixture(scope="module")
def resistance_ratio(operating_point):
    # gds is counted because each device has its drain on A as well as its
    # gate, so a step on A moves vgs and vds together.
    conductance = sum(operating_point[f"{quantity}_{name.lower()}"]
                      for name in TERMINATION_DEVICES for quantity in ("gm", "gds"))
    point, reported = read_termination(TERMINATION)[(CORNER, "cms_rx_1", "A")]
    computed = 1 / conductance
    print(f"cms_rx_1 A: report {reported:.1f} ohm at {point:.4f} V, 1/(gm+gds) {computed:.1f} ohm "
          f"at {operating_point['point']:.4f} V, ratio {reported / computed:.4f}")
    return reported / computed


def test_termination_point_matches(operating_point):
    point, _ = read_termination(TERMINATION)[(CORNER, "cms_rx_1", "A")]
    assert abs(operating_point["point"] - point) <= POINT_LIMIT


def test_termination_resistance_matches(resistance_ratio):
    assert accepted(resistance_ratio, RESISTANCE_BAND), f"ratio {resistance_ratio:.3f}"


def test_resistance_band_catches_factor_two(resistance_ratio):
    assert not accepted(resistance_ratio * 2, RESISTANCE_BAND)
    assert not accepted(resistance_ratio / 2, RESISTANCE_BAND)


# ============================================================================
# Input capacitance of cms_rx_1 A
# ============================================================================
# Stands in for the arcs check on this pin (a 'tool:' row of signoff/pending).
# The input is terminated, so a DC current flows at every level and the
# charge over swing depends on how that current is taken out. Here the charge
# is the integral of the small-signal capacitance of an ac analysis over the
# levels of A, which holds no DC term. The schematic has no wiring (about
# 1.3 fF on A after extraction) and estimates its own diffusion areas.
RX_CORNERS = {corner.name: (config.PROCESS[corner.process], corner.temp, corner.vdd)
              for corner in config.corners()}
RX_LEVELS           = (0.518, 0.04)
RX_POINTS           = 17
RX_FREQUENCY        = 1e7
RX_CAPACITANCE_BAND = (1 / 1.35, 1.35)


def admittance_deck(section, temperature, vdd, levels):
    lines = [
        "* cms_rx_1 input capacitance over the levels of A",
        f".lib {MODELS / 'cornerMOSlv.lib'} {section}",
        f".temp {temperature}",
        ".include cms_rx_1.sp",
        "xdut A Y VDD VSS cms_rx_1",
        f"vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        "va A 0 dc 0 ac 1",
        ".control",
    ]
    names = []
    for number, level in enumerate(levels):
        lines += [
            f"alter va dc = {level:.6g}",
            f"ac lin 1 {RX_FREQUENCY:g} {RX_FREQUENCY:g}",
            "let value = imag(-i(va)) / (2 * pi * frequency)",
            f'echo "odrac capacitance_{number} = $&value"',
            "destroy all",
        ]
        names.append(f"capacitance_{number}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def charge_over_swing(values):
    """Mean of equally spaced values by the trapezoid rule."""
    if len(values) < 2:
        raise ValueError("two values at least")
    return (sum(values) - (values[0] + values[-1]) / 2) / (len(values) - 1)


def test_charge_over_swing_by_hand():
    # a capacitance rising linearly from 10 to 20 fF averages 15 fF
    assert charge_over_swing([10.0, 12.5, 15.0, 17.5, 20.0]) == pytest.approx(15.0)
    assert charge_over_swing([20.0, 10.0]) == pytest.approx(15.0)
    with pytest.raises(ValueError):
        charge_over_swing([15.0])


@pytest.fixture(scope="module", params=sorted(RX_CORNERS))
def rx_capacitance(request, tmp_path_factory):
    corner = request.param
    section, temperature, vdd = RX_CORNERS[corner]
    middle, half = RX_LEVELS[0] * vdd, RX_LEVELS[1]
    levels = [middle - half + 2 * half * number / (RX_POINTS - 1) for number in range(RX_POINTS)]
    folder = tmp_path_factory.mktemp(f"cms_rx_1_ac_{corner}")
    (folder / "cms_rx_1.sp").write_text(spice_subcircuit(CELLS / "cms_rx_1.cdl"))
    deck, names = admittance_deck(section, temperature, vdd, levels)
    values = run_ngspice(folder, deck, names)
    computed = charge_over_swing([values[name] for name in names])
    value = liberty_capacitance(ROOT / "lib" / f"odrac_{corner}.lib", "cms_rx_1", "A")
    print(f"cms_rx_1 A at {corner}: Liberty {value * 1e15:.2f} fF, ac over the levels {computed * 1e15:.2f} fF, "
          f"from {values[names[0]] * 1e15:.2f} to {max(values.values()) * 1e15:.2f} fF")
    return value / computed


def test_rx_capacitance_matches_ac(rx_capacitance):
    assert accepted(rx_capacitance, RX_CAPACITANCE_BAND), f"ratio {rx_capacitance:.3f}"


def test_rx_capacitance_band_catches_factor_two(rx_capacitance):
    assert not accepted(rx_capacitance * 2, RX_CAPACITANCE_BAND)
    assert not accepted(rx_capacitance / 2, RX_CAPACITANCE_BAND)


# ============================================================================
# Failures
# ============================================================================
@pytest.mark.parametrize("case, message", [
    ("termination_garbled_number.txt", "is not a number"),
    ("termination_short_row.txt",      "4 columns, 5 expected"),
    ("termination_no_rows.txt",        "no rows"),
    ("termination_ohm_column.txt",     "row before the column line"),
    ("termination_twice.txt",          "given twice"),
])
def test_garbled_termination_report(case, message):
    with pytest.raises(ReportError, match=message):
        read_termination(CASES / case)


def test_missing_termination_report(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_termination(tmp_path / "odrac_termination.txt")


@pytest.mark.parametrize("case, message", [
    ("liberty_truncated.lib",      "no closing brace"),
    ("liberty_no_capacitance.lib", "has no capacitance"),
    ("liberty_no_cell.lib",        "0 groups cell"),
])
def test_garbled_liberty(case, message):
    with pytest.raises(LibertyError, match=message):
        liberty_capacitance(CASES / case, "dly2_1", "A")


def test_missing_liberty(tmp_path):
    with pytest.raises(FileNotFoundError):
        liberty_capacitance(tmp_path / "odrac_typ_1p20V_25C.lib", "dly2_1", "A")
