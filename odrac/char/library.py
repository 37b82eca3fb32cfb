# ============================================================================
# library.py  Liberty library of one corner from the figures
# ============================================================================

import pathlib
import re

from odrac.char import config, decks, liberty
from odrac.char.liberty import Group, numbers
from odrac.views import access

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"
DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "energy_7x7"
PASSIVE_TEMPLATE = "energy_7"

HEADER = """/* ==========================================================================
   {name}  Odrac cells at {corner}
   Written by odrac/char from ngspice runs on the netlists of signoff extract.
   Delay and slew of a reduced-swing pin are taken at the library's
   thresholds as a share of that pin's own settled swing.
   ========================================================================== */
"""


def kit_index(corner):
    """Slew and load index of the kit's delay tables at a corner."""
    path = decks.PDK_ROOT / config.KIT / KIT_LIBERTY.format(corner=corner)
    text = path.read_text()
    match = re.search(r"lu_table_template\s*\(\s*" + KIT_TEMPLATE + r"\s*\)\s*\{[^}]*\}", text)
    if not match:
        raise liberty.LibertyError(f"{path}: no template {KIT_TEMPLATE}")
    template = liberty.parse(f"library (kit) {{ {match.group(0)} }}").one("lu_table_template")
    slews, loads = template.index(1), template.index(2)
    if template.attributes.get("variable_1") != "input_net_transition" or len(slews) != 7 or len(loads) != 7:
        raise liberty.LibertyError(f"{path}: {KIT_TEMPLATE} is not a 7 by 7 table of slew and load")
    return slews, loads


def cell_area(lef_path, name):
    """Area in um2 of a macro, from the project's LEF reader (sizes in half nanometres)."""
    macros = access.read(lef_path)
    if name not in macros:
        raise liberty.LibertyError(f"{lef_path}: no MACRO {name}")
    (width, height), _ = macros[name]
    return width * height / 4e6


def condition(state):
    return "&".join(("" if value else "!") + pin for pin, value in state.items())


def _table(parent, kind, template, slews, loads, values):
    group = parent.add(kind, template)
    group.attributes["index_1"] = [numbers(slews)]
    if loads is not None:
        group.attributes["index_2"] = [numbers(loads)]
        group.attributes["values"] = [numbers(row) for row in values]
    else:
        group.attributes["values"] = [numbers(values)]
    return group


def header(name, corner, slews, loads):
    top = Group("library", [name])
    for key, value in (
            ("delay_model", "table_lookup"),
            ("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1uA"),
            ("leakage_power_unit", "1pW"), ("pulling_resistance_unit", "1kohm")):
        top.attributes[key] = value
    top.attributes["capacitive_load_unit"] = ["1", "pf"]
    for key, value in (
            ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
            ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
            ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
            ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
            ("slew_derate_from_library", 1),
            ("nom_process", 1), ("nom_temperature", corner.temp), ("nom_voltage", corner.vdd),
            ("default_max_transition", slews[-1]), ("default_max_capacitance", loads[-1])):
        top.attributes[key] = value
    conditions = top.add("operating_conditions", name)
    conditions.attributes.update(process=1, temperature=corner.temp, voltage=corner.vdd)
    top.attributes["default_operating_conditions"] = name
    delay = top.add("lu_table_template", DELAY_TEMPLATE)
    delay.attributes.update(variable_1="input_net_transition", variable_2="total_output_net_capacitance")
    delay.attributes["index_1"] = [numbers(slews)]
    delay.attributes["index_2"] = [numbers(loads)]
    power = top.add("power_lut_template", POWER_TEMPLATE)
    power.attributes.update(variable_1="input_transition_time", variable_2="total_output_net_capacitance")
    power.attributes["index_1"] = [numbers(slews)]
    power.attributes["index_2"] = [numbers(loads)]
    passive = top.add("power_lut_template", PASSIVE_TEMPLATE)
    passive.attributes["variable_1"] = "input_transition_time"
    passive.attributes["index_1"] = [numbers(slews)]
    return top


def add_cell(top, cell, area, leakage, inputs, arcs, slews, loads):
    """One cell group.

    leakage: [(state, pW)]; inputs: {pin: (rise pF, fall pF, passive energies or None)};
    arcs: [(Arc, ArcFigures)].
    """
    group = top.add("cell", cell.name)
    group.attributes["area"] = area
    if cell.footprint:
        group.attributes["cell_footprint"] = cell.footprint
    for key, value in cell.attributes:
        group.attributes[key] = value
    group.attributes["cell_leakage_power"] = sum(value for _, value in leakage) / len(leakage)
    if len(leakage) > 1:
        for state, value in leakage:
            item = group.add("leakage_power")
            item.attributes.update(value=value, when=condition(state))
    for pin in cell.inputs:
        rise, fall, passive = inputs[pin]
        entry = group.add("pin", pin)
        entry.attributes.update(direction="input", capacitance=(rise + fall) / 2,
                                rise_capacitance=rise, fall_capacitance=fall, max_transition=slews[-1])
        if passive is not None:
            power = entry.add("internal_power")
            _table(power, "rise_power", PASSIVE_TEMPLATE, slews, None, passive[0])
            _table(power, "fall_power", PASSIVE_TEMPLATE, slews, None, passive[1])
    for pin, function in cell.outputs:
        entry = group.add("pin", pin)
        entry.attributes.update(direction="output", function=function, max_capacitance=loads[-1])
        own = [(arc, figures) for arc, figures in arcs if arc.output == pin]
        for arc, figures in own:
            timing = entry.add("timing")
            timing.attributes["related_pin"] = arc.related
            if arc.sdf_cond:
                timing.attributes["sdf_cond"] = arc.sdf_cond
            timing.attributes.update(timing_sense=arc.sense, timing_type="combinational")
            if arc.when:
                timing.attributes["when"] = arc.when
            for kind, values in (("cell_rise", figures.cell_rise), ("rise_transition", figures.rise_transition),
                                 ("cell_fall", figures.cell_fall), ("fall_transition", figures.fall_transition)):
                _table(timing, kind, DELAY_TEMPLATE, slews, loads, values)
        for arc, figures in own:
            power = entry.add("internal_power")
            power.attributes["related_pin"] = arc.related
            if arc.when:
                power.attributes["when"] = arc.when
            _table(power, "rise_power", POWER_TEMPLATE, slews, loads, figures.rise_power)
            _table(power, "fall_power", POWER_TEMPLATE, slews, loads, figures.fall_power)
    return group


def write(top, path, corner):
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    liberty.write(top, path, HEADER.format(name=pathlib.Path(path).name, corner=corner.name))
