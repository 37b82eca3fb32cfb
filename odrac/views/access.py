# ============================================================================
# access.py  Metal2 track access of every signal pin
# ============================================================================
import sys
from decimal import Decimal
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

from odrac import rules
from odrac.row import METAL2_PITCH

# half nanometres, so half of any via width is whole
UNIT  = Decimal("0.0005")
REACH = 10 ** 6   # nanometres, far beyond any cell

STATEMENTS = {
    "LIBRARY": {"VERSION", "BUSBITCHARS", "DIVIDERCHAR"},
    "SITE":    {"CLASS", "SYMMETRY", "SIZE"},
    "MACRO":   {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE"},
    "PIN":     {"DIRECTION", "USE", "SHAPE"},
    "PORT":    {"LAYER", "RECT"},
    "OBS":     {"LAYER", "RECT"},
}
BLOCKS = {"LIBRARY": {"MACRO", "SITE"}, "MACRO": {"PIN", "OBS"}, "PIN": {"PORT"}}
SUPPLY = ("POWER", "GROUND")


class AccessError(ValueError):
    pass


def _units(word, where):
    try:
        nanometres = Decimal(word) * 1000
    except ArithmeticError:
        nanometres = Decimal("NaN")
    if not nanometres.is_finite() or nanometres != nanometres.to_integral_value():
        raise AccessError(f"{where}: {word!r} is not a length in whole nanometres")
    if abs(nanometres) > REACH:
        raise AccessError(f"{where}: {word!r} lies beyond {REACH} nm")
    return int(nanometres) * 2


PITCH = _units(str(METAL2_PITCH), "METAL2_PITCH")


# ============================================================================
# LEF reader, only what odrac/views/lef.py writes
# ============================================================================
def read(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise AccessError(f"{path}: cannot be read: {reason}") from None

    macros, sizes, stack = {}, {}, [("LIBRARY", "LIBRARY")]
    cell = pin = layer = None
    for number, line in enumerate(text.splitlines(), 1):
        words, line, where = line.split(), line.strip(), f"{path}:{number}"
        if not words or words[0].startswith("#"):
            continue
        if not stack:
            raise AccessError(f"{where}: {line!r} after END LIBRARY")
        (kind, name), keyword = stack[-1], words[0]

        if keyword == "END":
            if words != (["END"] if kind in ("PORT", "OBS") else ["END", name]):
                raise AccessError(f"{where}: {line!r} does not close {kind} {name}")
            if kind == "MACRO" and name not in sizes:
                raise AccessError(f"{where}: MACRO {name} has no SIZE")
            if kind == "PIN" and pin.metal1.is_empty():
                raise AccessError(f"{where}: PIN {name} of {stack[-2][1]} has no Metal1 PORT")
            stack.pop()
        elif keyword in BLOCKS.get(kind, ()) and len(words) == (1 if keyword in ("PORT", "OBS") else 2):
            opened = words[1] if len(words) == 2 else name
            if opened in {"MACRO": macros, "PIN": cell}.get(keyword, ()):
                raise AccessError(f"{where}: {keyword} {opened} repeats")
            if keyword == "MACRO":
                cell = macros[opened] = {}
            elif keyword == "PIN":
                pin = cell[opened] = SimpleNamespace(use="SIGNAL", metal1=db.Region())
            stack.append((keyword, opened))
            layer = None
        elif keyword in STATEMENTS[kind] and len(words) >= 3 and words[-1] == ";":
            if keyword == "SIZE" and kind == "MACRO":
                if len(words) != 5 or words[2] != "BY":
                    raise AccessError(f"{where}: cannot parse {line!r}")
                sizes[name] = (_units(words[1], where), _units(words[3], where))
            elif keyword == "USE":
                pin.use = words[1]
            elif keyword == "LAYER":
                layer = words[1]
            elif keyword == "RECT":
                if len(words) != 6 or layer is None:
                    raise AccessError(f"{where}: cannot parse {line!r}")
                left, bottom, right, top = (_units(word, where) for word in words[1:5])
                if left >= right or bottom >= top:
                    raise AccessError(f"{where}: {line!r} is empty")
                if kind == "PORT" and layer == "Metal1":
                    pin.metal1.insert(db.Box(left, bottom, right, top))
        else:
            raise AccessError(f"{where}: cannot parse {line!r} in {kind} {name}")

    if stack:
        kind, name = stack[-1]
        missing = "END LIBRARY" if kind == "LIBRARY" else f"the END of {kind} {name}"
        raise AccessError(f"{path}: ends before {missing}")
    return {name: (sizes[name], pins) for name, pins in macros.items()}


# ============================================================================
# Via1 landings
# ============================================================================
def tracks(size, metal1, table):
    """Tracks where the Metal1 holds a Via1 with its end cap either way."""
    via, side, end = (_units(str(table[rule]), f"rule {rule}") for rule in ("V1.a", "V1.c", "V1.c1"))
    landings = ((via // 2 + side, via // 2 + end), (via // 2 + end, via // 2 + side))
    width, height = size
    region = metal1.merged() & db.Region(db.Box(0, 0, width, height))

    # a landing that fits slides down until its bottom meets a Metal1 edge
    bottoms = sorted({edge.y1 for edge in region.edges()})

    found = []
    for index in range(width // PITCH + 1):
        x = index * PITCH
        for half_x, half_y in landings:
            boxes = (db.Box(x - half_x, y, x + half_x, y + 2 * half_y) for y in bottoms)
            if any((db.Region(box) - region).is_empty() for box in boxes):
                found.append(float(x * UNIT))
                break
    return tuple(found)


def check(lef_path, table):
    result = []
    for cell, (size, pins) in read(lef_path).items():
        if size[0] % PITCH:
            # a flipped cell would move its tracks off the routing grid
            raise AccessError(f"{lef_path}: {cell} is not a whole number of {METAL2_PITCH} um wide")
        for name, pin in pins.items():
            if pin.use not in SUPPLY:
                result.append((cell, name, tracks(size, pin.metal1, table)))
    return result


# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    paths = sys.argv[1:] if argv is None else list(argv)
    if not paths:
        print("usage: python -m odrac.views.access LEF...", file=sys.stderr)
        return 1
    try:
        table = rules.load()
    except rules.RuleError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1

    rows, failures = [], []
    for path in paths:
        try:
            rows += check(path, table)
        except (AccessError, rules.RuleError) as error:
            failures.append(str(error))
    failures += [f"{cell} pin {pin}: no Metal2 track lands a Via1 on it"
                 for cell, pin, found in rows if not found]

    cells = max([len("cell")] + [len(row[0]) for row in rows])
    pins = max([len("pin")] + [len(row[1]) for row in rows])
    print(f"{'cell':<{cells}}  {'pin':<{pins}}  tracks")
    for cell, pin, found in rows:
        print(f"{cell:<{cells}}  {pin:<{pins}}  {' '.join(f'{x:g}' for x in found) or 'none'}")
    for failure in failures:
        print(f"access: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
