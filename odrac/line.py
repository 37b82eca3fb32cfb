# ============================================================================
# line.py  Per-mm RLC of the link test line
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from odrac.rules import RuleError, kit_file

# ----------------------------------------------------------------------------
# Test line and kit files
# ----------------------------------------------------------------------------

LAYER             = "Metal5"
PLANE             = "Metal4"
WIDTH             = 0.42        # um
SPACING           = 0.42        # um, to each grounded shield
LENGTH            = 6.0         # mm
SECTIONS          = 60
ROOM              = 25.0        # C, temperature of the ITF and the rules
SLOW_TEMPERATURE  = 125.0       # C
FAST_TEMPERATURE  = -40.0       # C

ITF               = "libs.tech/parasitics/itf/sg13g2_typ.itf"
RULES             = "libs.tech/librelane/openrcx/ihp-sg13g2.{corner}.magic.rules"
MODELS            = "libs.tech/ngspice/models/resistors_mod.lib"

RULE_METAL        = 5           # Metal5 in the OpenRCX numbering
RESISTANCE_TABLE  = "RESOVER 0"
CAPACITANCE_TABLE = "OVER 4"
# a corner's res and cap setting and the rule set read over the nominal one
RULE_SETS         = {"wcs": "max", "bcs": "min"}
SETTINGS          = ("typ", *RULE_SETS)

EPSILON0          = 8.8541878128e-12    # F/m
MU0               = 1.25663706212e-6    # H/m
LIMIT             = 1e-9                # um, slack on WMIN and SMIN

DOCUMENT          = (244.0, 1.5, 201.0)  # ohm, nH, fF per mm


class LineError(ValueError):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LineError(f"{path} cannot be read: {getattr(error, 'strerror', None) or error}") from None


def _kit(relative):
    try:
        return kit_file(relative)
    except RuleError as error:
        raise LineError(str(error)) from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LineError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LineError(f"{where}: {text!r} is not a finite number")
    return value


# ============================================================================
# ITF metal stack
# ============================================================================

STATEMENTS        = ("CONDUCTOR", "DIELECTRIC", "VIA")
TEXT_KEYS         = ("LAYER_TYPE", "FROM", "TO")
REQUIRED          = {"CONDUCTOR": ("THICKNESS", "WMIN", "SMIN", "RPSQ"),
                     "DIELECTRIC": ("THICKNESS", "ER"), "VIA": ()}
ENTRY             = re.compile(r"(\w+)\s+([^\s{}]+)\s*\{(.*)\}")


@dataclass(frozen=True)
class Entry:
    kind: str
    name: str
    values: dict
    where: str


def _statements(text, path):
    """Non-comment statements with their first line number, braces balanced."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("$"):
            continue
        pending = (number, line) if pending is None else (pending[0], pending[1] + " " + line)
        opened, closed = pending[1].count("{"), pending[1].count("}")
        if opened > 1 or closed > opened:
            raise LineError(f"{path}:{pending[0]}: unbalanced brace")
        if opened == closed:
            yield pending
            pending = None
    if pending is not None:
        raise LineError(f"{path}:{pending[0]}: entry not closed before the end of the file")


def _entry(number, line, path):
    where = f"{path}:{number}"
    match = ENTRY.fullmatch(line)
    keyword = line.split()[0]
    if keyword not in STATEMENTS:
        raise LineError(f"{where}: unknown statement {keyword!r}")
    if match is None or match[1] != keyword:
        raise LineError(f"{where}: {keyword} entry is not NAME {{KEY=VALUE ...}}")

    values = {}
    for token in re.sub(r"\s*=\s*", "=", match[3]).split():
        key, _, text = token.partition("=")
        if not re.fullmatch(r"\w+", key) or not text:
            raise LineError(f"{where}: {token!r} is not KEY=VALUE")
        if key in values:
            raise LineError(f"{where}: {key} given twice")
        values[key] = text if key in TEXT_KEYS else _number(text, f"{where}: {key}")

    for key in REQUIRED[keyword]:
        if key not in values:
            raise LineError(f"{where}: {keyword} {match[2]} has no {key}")
        if values[key] <= 0:
            raise LineError(f"{where}: {keyword} {match[2]} {key} {values[key]} is not above zero")
    return Entry(keyword, match[2], values, where)


class Stack:
    def __init__(self, entries, source):
        self.entries = tuple(entries)
        self.source = source
        names = [entry.name for entry in self.entries if entry.kind == "CONDUCTOR"]
        for name in names:
            if names.count(name) > 1:
                raise LineError(f"{source}: CONDUCTOR {name} appears twice")

    def _index(self, name):
        for index, entry in enumerate(self.entries):
            if entry.kind == "CONDUCTOR" and entry.name == name:
                return index
        raise LineError(f"{self.source}: no CONDUCTOR {name}")

    def conductor(self, name):
        return self.entries[self._index(name)]

    def dielectric_between(self, upper, lower):
        """Total thickness and the one ER of the dielectrics from lower to upper."""
        top, bottom = self._index(upper), self._index(lower)
        if top > bottom:
            raise LineError(f"{self.source}: {upper} is listed below {lower}")
        between = self.entries[top + 1:bottom]
        if any(entry.kind == "CONDUCTOR" for entry in between):
            raise LineError(f"{self.source}: a conductor lies between {upper} and {lower}")
        layers = [entry for entry in between if entry.kind == "DIELECTRIC"]
        if not layers:
            raise LineError(f"{self.source}: no dielectric between {upper} and {lower}")
        permittivities = sorted({entry.values["ER"] for entry in layers})
        if len(permittivities) > 1:
            raise LineError(f"{self.source}: dielectrics between {upper} and {lower} have ER "
                            f"{', '.join(f'{er:g}' for er in permittivities)}; the formula takes one")
        return sum(entry.values["THICKNESS"] for entry in layers), permittivities[0]


def read_itf(path):
    text = _read(path)
    entries = []
    for number, line in _statements(text, path):
        if re.fullmatch(r"TECHNOLOGY\s*=\s*\S+", line):
            continue
        entries.append(_entry(number, line, path))
    return Stack(entries, str(path))


# ============================================================================
# Closed forms
# ============================================================================

def closed_form_capacitance(width, spacing, thickness, height, permittivity):
    """fF/mm of a wire between two grounded neighbours over a ground plane.

    Three-wire model of Multilevel Metal Capacitance Models for CAD Design
    Synthesis Systems (IEEE Electron Device Letters, 1992), lengths in um.
    """
    w, s, t, h = width, spacing, thickness, height
    ground = (w / h + 2.217 * (s / (s + 0.702 * h)) ** 3.193
              + 1.171 * (s / (s + 1.510 * h)) ** 0.7642 * (t / (t + 4.532 * h)) ** 0.1204)
    couple = (1.144 * (t / s) * (h / (h + 2.059 * s)) ** 0.0944
              + 0.7428 * (w / (w + 1.592 * s)) ** 1.144
              + 1.158 * (w / (w + 1.874 * s)) ** 0.1612 * (h / (h + 0.9801 * s)) ** 1.179)
    return (ground + 2 * couple) * permittivity * EPSILON0 * 1e12


def loop_inductance(width, spacing, thickness):
    """nH/mm with the return current split equally between the two shields."""
    # L = mu0/(2 pi) ln(d^2 / (g sqrt(g 2d))) from geometric mean distances, with
    # d the centre distance to a shield and g = 0.2235 (w + t) the GMR of a bar.
    distance = width + spacing
    radius = 0.2235 * (width + thickness)
    ratio = distance ** 2 / (radius * math.sqrt(radius * 2 * distance))
    return MU0 / (2 * math.pi) * math.log(ratio) * 1e6


def typical_values(stack, width=WIDTH, spacing=SPACING):
    """R ohm, L nH and C fF per mm of the line on the ITF stack at 25 C."""
    metal = stack.conductor(LAYER)
    if width < metal.values["WMIN"] - LIMIT:
        raise LineError(f"width {width} um is below {LAYER} WMIN {metal.values['WMIN']} um")
    if spacing < metal.values["SMIN"] - LIMIT:
        raise LineError(f"spacing {spacing} um is below {LAYER} SMIN {metal.values['SMIN']} um")
    height, permittivity = stack.dielectric_between(LAYER, PLANE)
    thickness = metal.values["THICKNESS"]
    return (metal.values["RPSQ"] / width * 1000,
            loop_inductance(width, spacing, thickness),
            closed_form_capacitance(width, spacing, thickness, height, permittivity))


# ============================================================================
# OpenRCX rules
# ============================================================================

HEADER            = re.compile(r"Metal\s+(\d+)\s+(\S.*)")
COUNT             = re.compile(r"DIST\s+count\s+(\S+)\s+width\s+(\S+)")


@dataclass(frozen=True)
class Table:
    width: float
    rows: tuple        # (dist, coupling pF/um, fringe pF/um, res kohm/um)
    where: str


def read_rules(path):
    """Every DIST table of a rules file, keyed by (metal, context)."""
    lines = _read(path).splitlines()
    tables = {}
    context = None
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        header = HEADER.fullmatch(line)
        if header:
            context = (int(header[1]), " ".join(header[2].split()), f"{path}:{index}")
            continue
        if not line.startswith("DIST"):
            continue

        where = f"{path}:{index}"
        size = COUNT.fullmatch(line)
        if size is None or context is None:
            raise LineError(f"{where}: DIST line without a Metal header or not 'DIST count N width W'")
        count = _number(size[1], f"{where}: count")
        width = _number(size[2], f"{where}: width")
        rows = []
        while True:
            if index >= len(lines):
                raise LineError(f"{where}: no END DIST before the end of the file")
            row = lines[index].strip()
            index += 1
            if row == "END DIST":
                break
            if not row or row.startswith(("Metal", "DIST", "END")):
                raise LineError(f"{where}: no END DIST before line {index}")
            fields = row.split()
            if len(fields) != 4:
                raise LineError(f"{path}:{index}: {len(fields)} numbers in a DIST row, not four")
            rows.append(tuple(_number(field, f"{path}:{index}") for field in fields))
        if count != len(rows):
            raise LineError(f"{where}: count {size[1]} but {len(rows)} rows")

        key = context[:2]
        if key in tables:
            raise LineError(f"{where}: second table for Metal {key[0]} {key[1]}")
        tables[key] = Table(width, tuple(rows), context[2])
        context = None
    return tables


def rule_table(tables, metal, context, source):
    try:
        return tables[(metal, context)]
    except KeyError:
        raise LineError(f"{source}: no table Metal {metal} {context}") from None


def shielded_total(coupling, fringe):
    """Total capacitance of the middle wire of a rule row."""
    # OpenRCX adds both columns once for each side (study/line/rcx.sh), so a
    # wire with a neighbour on either side has twice their sum.
    return 2 * (coupling + fringe)


def rule_capacitance(table, spacing):
    """pF/um of a shielded wire at spacing, linear between rows."""
    rows = table.rows
    if any(upper[0] <= lower[0] for lower, upper in zip(rows, rows[1:])):
        raise LineError(f"{table.where}: spacings do not rise from row to row")
    totals = [(row[0], shielded_total(row[1], row[2])) for row in rows]
    for dist, total in totals:
        if abs(dist - spacing) <= LIMIT:
            return total
    for (low, low_total), (high, high_total) in zip(totals, totals[1:]):
        if low < spacing < high:
            return low_total + (high_total - low_total) * (spacing - low) / (high - low)
    span = f"{rows[0][0]} to {rows[-1][0]}" if rows else "no rows"
    raise LineError(f"{table.where}: spacing {spacing} um is outside the table ({span} um)")


def rule_resistance(table):
    """kohm/um from the res column, which must be one value."""
    values = {row[3] for row in table.rows}
    if len(values) != 1:
        raise LineError(f"{table.where}: res column holds {len(values)} values, not one")
    return values.pop()


@dataclass(frozen=True)
class Ratios:
    resistance: float
    capacitance: float
    resistance_width: float
    capacitance_width: float
    spacing: float


def corner_ratios(nominal, other, spacing=SPACING, sources=("nominal rules", "other rules")):
    """Another rule set over the nominal one for R and C, read at each table's own width."""
    pairs = {}
    for context in (RESISTANCE_TABLE, CAPACITANCE_TABLE):
        pair = tuple(rule_table(tables, RULE_METAL, context, source)
                     for tables, source in zip((nominal, other), sources))
        if pair[0].width != pair[1].width:
            raise LineError(f"Metal {RULE_METAL} {context} is {pair[0].width} um wide in "
                            f"{pair[0].where} but {pair[1].width} um in {pair[1].where}")
        pairs[context] = pair
    resistance = [rule_resistance(table) for table in pairs[RESISTANCE_TABLE]]
    capacitance = [rule_capacitance(table, spacing) for table in pairs[CAPACITANCE_TABLE]]
    return Ratios(resistance[1] / resistance[0], capacitance[1] / capacitance[0],
                  pairs[RESISTANCE_TABLE][0].width, pairs[CAPACITANCE_TABLE][0].width, spacing)


# ============================================================================
# Temperature coefficient
# ============================================================================

def read_tc1(path):
    """TC1 per kelvin of the Rparasitic subcircuit."""
    statements = []
    for raw in _read(path).splitlines():
        line = raw.strip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    body = None
    for statement in statements:
        words = statement.lower().split()
        if body is None:
            if words[:2] == [".subckt", "rparasitic"]:
                body = []
        elif words[:1] == [".ends"]:
            break
        else:
            body.append(statement)
    else:
        raise LineError(f"{path}: no .subckt Rparasitic" if body is None
                        else f"{path}: Rparasitic has no .ends")

    parameters = " ".join(line for line in body if line.lower().startswith(".param"))
    match = re.search(r"(?i)\bTC1\s*=\s*(\S+)", parameters)
    if match is None:
        raise LineError(f"{path}: Rparasitic has no TC1 parameter")
    return _number(match[1], f"{path}: Rparasitic TC1")


# ============================================================================
# Lines
# ============================================================================

@dataclass(frozen=True)
class Line:
    name: str
    r_ohm_per_mm: float
    l_nh_per_mm: float
    c_ff_per_mm: float
    note: str


def kit_line(res="typ", cap="typ", temp=ROOM, width=WIDTH, spacing=SPACING, name=None):
    """The line at a corner's SIGNOFF_RES and SIGNOFF_CAP and a temperature."""
    for setting, value in (("res", res), ("cap", cap)):
        if value not in SETTINGS:
            raise LineError(f"{setting} setting {value!r} is not one of {', '.join(SETTINGS)}")
    resistance, inductance, capacitance = typical_values(read_itf(_kit(ITF)), width, spacing)
    notes = [f"{LAYER} {width:g} um wide, grounded shields {spacing:g} um away, over {PLANE}, "
             f"from {ITF}"]

    if res != "typ":
        ratios, rule_set = _ratios(res, spacing)
        resistance *= ratios.resistance
        notes.append(f"R x {ratios.resistance:.4f} {rule_set}/nom {RESISTANCE_TABLE} at width "
                     f"{ratios.resistance_width:g} um")
    if cap != "typ":
        ratios, rule_set = _ratios(cap, spacing)
        capacitance *= ratios.capacitance
        notes.append(f"C x {ratios.capacitance:.4f} {rule_set}/nom {CAPACITANCE_TABLE} at width "
                     f"{ratios.capacitance_width:g} um, spacing {spacing:g} um")

    if temp != ROOM:
        tc1 = read_tc1(_kit(MODELS))
        factor = 1 + tc1 * (temp - ROOM)
        if factor <= 0:
            raise LineError(f"{temp} C gives a resistance factor of {factor:.3f}")
        resistance *= factor
        notes.append(f"R at {temp:g} C with Rparasitic TC1 {tc1:g} per K")

    if name is None:
        name = f"kit res {res}, cap {cap}, {temp:g} C"
    return Line(name, resistance, inductance, capacitance, "; ".join(notes))


def _ratios(setting, spacing=SPACING):
    """Ratios of a res or cap setting's rule set over the nominal one, and the set's name."""
    rule_set = RULE_SETS[setting]
    nominal = _kit(RULES.format(corner="nom"))
    other = _kit(RULES.format(corner=rule_set))
    return corner_ratios(read_rules(nominal), read_rules(other), spacing,
                         (str(nominal), str(other))), rule_set


def typical_line():
    return kit_line("typ", "typ", ROOM, name="kit typical")


def slow_line():
    return kit_line("wcs", "wcs", SLOW_TEMPERATURE, name="kit slow")


def fast_line():
    return kit_line("bcs", "bcs", FAST_TEMPERATURE, name="kit fast")


def document_line():
    return Line("document", *DOCUMENT, "Current Mode Interconnect, section 2.7")


def subcircuit(line, name, length_mm=LENGTH, sections=SECTIONS):
    """ngspice text of .subckt NAME near far in equal pi sections."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise LineError(f"subcircuit name {name!r} is not a plain identifier")
    if not isinstance(sections, int) or sections < 1 or not length_mm > 0:
        raise LineError(f"{sections} sections of {length_mm} mm cannot be written")
    step = length_mm / sections
    resistance = line.r_ohm_per_mm * step
    inductance = line.l_nh_per_mm * step
    half = line.c_ff_per_mm * step / 2

    out = [
        "* " + "=" * 76,
        f"* {name}  {line.name} line, generated by odrac.line",
        "* " + "=" * 76,
        f"* {length_mm:g} mm in {sections} pi sections of {line.r_ohm_per_mm:.4g} ohm, "
        f"{line.l_nh_per_mm:.4g} nH and {line.c_ff_per_mm:.4g} fF per mm",
        f"* {line.note}",
        f".subckt {name} near far",
    ]
    for index in range(1, sections + 1):
        start = "near" if index == 1 else f"n{index - 1}"
        end = "far" if index == sections else f"n{index}"
        middle = f"m{index}"
        out.append(f"r{index:<4d} {start:5s} {middle:5s} {resistance:.9g}")
        out.append(f"l{index:<4d} {middle:5s} {end:5s} {inductance:.9g}n")
        out.append(f"ca{index:<3d} {start:5s} 0     {half:.9g}f")
        out.append(f"cb{index:<3d} {end:5s} 0     {half:.9g}f")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


# ============================================================================
# Command
# ============================================================================

# name of each line's subcircuit and file, in the order of the report's columns
NAMES = ("line_typ", "line_slow", "line_fast", "line_doc")


def report():
    lines = (typical_line(), slow_line(), fast_line(), document_line())
    nominal_path = _kit(RULES.format(corner="nom"))
    nominal = read_rules(nominal_path)
    tc1 = read_tc1(_kit(MODELS))

    stack = read_itf(_kit(ITF))
    height, permittivity = stack.dielectric_between(LAYER, PLANE)
    table = rule_table(nominal, RULE_METAL, CAPACITANCE_TABLE, nominal_path)
    thickness = stack.conductor(LAYER).values["THICKNESS"]
    closed = closed_form_capacitance(table.width, SPACING, thickness, height, permittivity)
    rule = rule_capacitance(table, SPACING) * 1e6

    rows = (("R, ohm", "r_ohm_per_mm", 1, ".1f"), ("L, nH", "l_nh_per_mm", 1, ".4f"),
            ("C, fF", "c_ff_per_mm", 1, ".1f"), (f"{LENGTH:g} mm", None, 0, ""),
            ("R, ohm", "r_ohm_per_mm", LENGTH, ".0f"), ("L, nH", "l_nh_per_mm", LENGTH, ".3f"),
            ("C, pF", "c_ff_per_mm", LENGTH / 1000, ".4f"))
    out = [f"{'per mm':14s}" + "".join(f"{line.name:>14s}" for line in lines)]
    for label, field, scale, form in rows:
        values = [format(getattr(line, field) * scale, form) for line in lines] if field else []
        out.append((f"{label:14s}" + "".join(f"{value:>14s}" for value in values)).rstrip())
    out.append("")
    for corner, setting, temperature in (("slow", "wcs", SLOW_TEMPERATURE),
                                         ("fast", "bcs", FAST_TEMPERATURE)):
        ratios, rule_set = _ratios(setting)
        heat = 1 + tc1 * (temperature - ROOM)
        out.append(f"{corner} R ratio  {ratios.resistance:.4f}  {rule_set}/nom, Metal {RULE_METAL} "
                   f"{RESISTANCE_TABLE} at width {ratios.resistance_width:g} um")
        out.append(f"{corner} C ratio  {ratios.capacitance:.4f}  {rule_set}/nom, Metal {RULE_METAL} "
                   f"{CAPACITANCE_TABLE} at width {ratios.capacitance_width:g} um, "
                   f"spacing {ratios.spacing:g} um")
        out.append(f"{corner} heat     R x {heat:.4f} at {temperature:g} C")
    out.append(f"TC1           {tc1:g} per K (Rparasitic)")
    out.append(f"C at width {table.width:g} um, spacing {SPACING:g} um: closed form {closed:.1f} "
               f"fF/mm, nominal rule {rule:.1f} fF/mm as OpenRCX applies it, ratio {closed / rule:.3f}")
    return lines, "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.line")
    parser.add_argument("--out", help="directory for the .inc file of each line")
    args = parser.parse_args(argv)

    lines, text = report()
    sys.stdout.write(text)
    if args.out:
        directory = Path(args.out)
        directory.mkdir(parents=True, exist_ok=True)
        for line, name in zip(lines, NAMES):
            (directory / f"{name}.inc").write_text(subcircuit(line, name))
            print(f"line: {directory / name}.inc")


if __name__ == "__main__":
    try:
        main()
    except LineError as error:
        sys.stderr.write(f"line: {error}\n")
        sys.exit(1)
