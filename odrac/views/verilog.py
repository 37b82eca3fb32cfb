# ============================================================================
# verilog.py  Verilog models with delays from the Liberty
# ============================================================================

import argparse
import pathlib
import re
import sys

from odrac.char import cells, config, liberty

ROOT       = pathlib.Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "cells"
LIBERTY    = "lib/odrac_typ_1p20V_25C.lib"
OUT        = "verilog"

SUPPLY     = ("VDD", "VSS")
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}

# middle of the 7x7 delay tables
SLEW_INDEX = 3
LOAD_INDEX = 3

_CONDITION = re.compile(r"\s*(\d+'[bB][01]|[A-Za-z_]\w*|==|!=|&&|\|\||[!~()])")


class VerilogError(ValueError):
    pass


# ============================================================================
# Schematic ports
# ============================================================================
def read_ports(schematic, name):
    """Signal ports of the cell's CDL in .SUBCKT order, with directions."""
    try:
        text = pathlib.Path(schematic).read_text()
    except OSError as error:
        raise VerilogError(f"{schematic}: cannot read the schematic ({error.strerror})") from None
    except UnicodeDecodeError:
        raise VerilogError(f"{schematic}: not a text schematic") from None

    try:
        order = config.ports(text, name)
    except config.ConfigError as error:
        raise VerilogError(f"{schematic}: {error}") from None
    directions = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == "*.PININFO":
            directions = dict(word.partition(":")[::2] for word in words[1:])
            if sorted(directions) == sorted(order):
                break
    if directions is None or sorted(directions) != sorted(order):
        raise VerilogError(f"{schematic}: the *.PININFO line of {name} does not list its ports")
    for pin, kind in directions.items():
        if kind not in DIRECTIONS:
            raise VerilogError(f"{schematic}: pin {pin} of {name} has no direction I, O or B")
    return [(pin, DIRECTIONS[directions[pin]]) for pin in order if pin not in SUPPLY]


# ============================================================================
# Liberty look-up
# ============================================================================
def check_units(top):
    if top.attributes.get("time_unit") != "1ns":
        raise VerilogError(f"library {top.args[0]}: time_unit must be 1ns")
    if [item.lower() for item in top.attributes.get("capacitive_load_unit", [])] != ["1", "pf"]:
        raise VerilogError(f"library {top.args[0]}: capacitive_load_unit must be (1, pf)")


def _axis(top, table, number):
    if f"index_{number}" in table.attributes:
        return table.index(number)
    templates = top.find("lu_table_template", table.args[0]) if table.args else []
    if not templates:
        raise VerilogError(f"{table.kind}: no index_{number} and no template")
    return templates[0].index(number)


def middle(top, timing, kind, where):
    """(value, slew, load) of one delay table at the middle index."""
    found = timing.find(kind)
    if len(found) != 1:
        raise VerilogError(f"{where}: {len(found)} {kind} tables, one expected")
    table = found[0]
    templates = top.find("lu_table_template", table.args[0]) if table.args else []
    if templates and (templates[0].attributes.get("variable_1") != "input_net_transition"
                      or templates[0].attributes.get("variable_2") != "total_output_net_capacitance"):
        raise VerilogError(f"{where}: {kind} is not indexed by input slew then load")
    try:
        rows = table.table()
        slews, loads = _axis(top, table, 1), _axis(top, table, 2)
    except ValueError as error:
        raise VerilogError(f"{where}: {kind} cannot be read ({error})") from None
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise VerilogError(f"{where}: {kind} values do not match its indices")
    if len(slews) <= SLEW_INDEX or len(loads) <= LOAD_INDEX:
        raise VerilogError(f"{where}: {kind} is smaller than {SLEW_INDEX + 1}x{LOAD_INDEX + 1}")
    return rows[SLEW_INDEX][LOAD_INDEX], slews[SLEW_INDEX], loads[LOAD_INDEX]


def _condition(text, inputs, where):
    position = 0
    while text[position:].strip():
        match = _CONDITION.match(text, position)
        if not match:
            raise VerilogError(f"{where}: sdf_cond {text!r} is not a Verilog condition")
        token = match.group(1)
        if re.fullmatch(r"[A-Za-z_]\w*", token) and token not in inputs:
            raise VerilogError(f"{where}: sdf_cond {text!r} names {token}, not an input")
        position = match.end()
    return " ".join(text.split())


def paths(top, cell, ports):
    """Timing paths of a cell as (condition, input, output, rise, fall)."""
    inputs = [pin for pin, direction in ports if direction == "input"]
    found, points = [], set()
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        output = pin.args[0]
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin", "")
            where = f"cell {cell.args[0]} pin {output} from {related or '?'}"
            if related not in inputs:
                raise VerilogError(f"{where}: related_pin is not an input of the cell")
            if timing.attributes.get("timing_type", "combinational") != "combinational":
                raise VerilogError(f"{where}: only combinational timing is modelled")
            if timing.attributes.get("timing_sense") != "positive_unate":
                raise VerilogError(f"{where}: only positive_unate timing is modelled")
            if "when" in timing.attributes and "sdf_cond" not in timing.attributes:
                raise VerilogError(f"{where}: a when without sdf_cond")
            condition = timing.attributes.get("sdf_cond")
            if condition is not None:
                condition = _condition(condition, inputs, where)
            rise, *rise_point = middle(top, timing, "cell_rise", where)
            fall, *fall_point = middle(top, timing, "cell_fall", where)
            points |= {tuple(rise_point), tuple(fall_point)}
            found.append((condition, related, output, rise, fall))
    if len(points) > 1:
        raise VerilogError(f"cell {cell.args[0]}: delay tables differ in their middle index")
    return found, (points.pop() if points else None)


# ============================================================================
# Verilog text
# ============================================================================
def _function(cell, output, inputs):
    text = "".join(output.attributes.get("function", "").split()).strip("()")
    if text not in inputs:
        raise VerilogError(f"cell {cell.args[0]} pin {output.args[0]}: "
                           f"function {text or 'missing'} is not a buffer of an input")
    return text


def model(top, name):
    """Verilog text of one cell."""
    found = top.find("cell", name)
    if len(found) != 1:
        raise VerilogError(f"library {top.args[0]}: {len(found)} cells {name}, one expected")
    cell = found[0]
    ports = read_ports(SCHEMATICS / f"{name}.cdl", name)

    listed = {pin.args[0]: pin.attributes.get("direction") for pin in cell.find("pin")}
    if listed != dict(ports):
        raise VerilogError(f"cell {name}: Liberty pins {listed} differ from schematic pins {dict(ports)}")
    inputs = [pin for pin, direction in ports if direction == "input"]
    timing, point = paths(top, cell, ports)

    lines = [
        "// " + "=" * 76,
        f"// {name}.v  Verilog model of {name}",
        "// " + "=" * 76,
        f"// Generated by odrac/views/verilog.py from the Liberty {top.args[0]}; do not edit.",
        "",
        "`timescale 1ns/10ps",
        "`celldefine",
        f"module {name} ({', '.join(pin for pin, _ in ports)});",
    ]
    for direction in ("input", "output", "inout"):
        pins = [pin for pin, kind in ports if kind == direction]
        if pins:
            lines.append(f"\t{direction} {', '.join(pins)};")
    if ports:
        lines.append("")
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") == "output":
            lines.append(f"\tbuf ({pin.args[0]}, {_function(cell, pin, inputs)});")
    if ports:
        lines.append("")
    if point:
        lines += [f"\t// cell_rise and cell_fall in ns at the middle of the tables,",
                  f"\t// {point[0]:g} ns input slew and {point[1]:g} pF load"]
    lines.append("\tspecify")
    for condition, related, output, rise, fall in timing:
        path = f"({related} => {output}) = ({rise:.3f}, {fall:.3f});"
        if condition:
            lines.append(f"\t\tif ({condition}) {path}")
        else:
            lines.append(f"\t\t{path}")
    lines += ["\tendspecify", "", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_all(lib, out):
    """Every model checked first, so a failure leaves no partial set."""
    try:
        top = liberty.read(lib)
    except OSError as error:
        raise VerilogError(f"{lib}: cannot read the Liberty ({error.strerror})") from None
    except UnicodeDecodeError:
        raise VerilogError(f"{lib}: not a text Liberty") from None
    except liberty.LibertyError as error:
        raise VerilogError(f"{lib}: {error}") from None
    check_units(top)

    texts = {name: model(top, name) for name in cells.CELLS}
    folder = pathlib.Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = folder / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written


# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.views.verilog")
    parser.add_argument("--lib", default=LIBERTY)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)

    try:
        written = write_all(args.lib, args.out)
    except (VerilogError, liberty.LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"verilog: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
