# ============================================================================
# primitives.py  Finger stack, contact column, rail pair, tap strip
# ============================================================================

import math

from odrac import params
from odrac.params import ParameterError

# Greatest values keep the largest variant under 6 mm on a side, far inside
# the database's 32-bit range, and its drawing to a few thousand shapes
GREATEST_LENGTH  = 10.0     # gate length, um
GREATEST_HEIGHT  = 100.0    # contact column, um
GREATEST_FINGERS = 64
GREATEST_STACK   = 8
GREATEST_SITES   = 400

# ----------------------------------------------------------------------------
# Contact column
# ----------------------------------------------------------------------------


PAIRS = {
    "Activ/Metal1":   ("Cont", "Activ"),
    "GatPoly/Metal1": ("Cont", "GatPoly"),
    "Metal1/Metal2":  ("Via1", "Metal1"),
}


def contact_column(builder, x, y0, y1, pair="Activ/Metal1", area=True, lower=False):
    """Cuts at least pitch between y0 and y1, with the upper metal over them."""
    r = builder.rules
    pair = params.choice("layers", pair, tuple(PAIRS))
    cut, bottom_layer = PAIRS[pair]
    if cut == "Cont":
        size, space, end, side = r["Cnt.a"], r["Cnt.b"], r["M1.c1"], 0.0
        below = r["Cnt.c"] if bottom_layer == "Activ" else r["Cnt.d"]
        top_layer, least_area = "Metal1", r["M1.d"]
    else:
        size, space, end, side = r["V1.a"], r["V1.b"], r["V1.c1"], r["V1.c"]
        below, top_layer, least_area = r["V1.c1"], "Metal2", r["Mn.d"]
    height = round(y1 - y0, 6)
    if height < size - 1e-9:
        raise ParameterError(f"height = {height:.3f}u: below one cut of {size}u")
    pitch = size + space
    cuts = int(math.floor((height - size) / pitch + 1e-9)) + 1
    span = (cuts - 1) * pitch + size
    bottom = _grid(y0 + (height - span) / 2, r["grid"])
    for index in range(cuts):
        low = bottom + index * pitch
        builder.box(cut, x - size / 2, low, x + size / 2, low + size)
    metal_bottom, metal_top = bottom - end, bottom + span + end
    width = size + 2 * side
    if area:
        shortfall = least_area / width - (metal_top - metal_bottom)
        if shortfall > 0:
            extra = _grid_up(shortfall / 2, r["grid"])
            metal_bottom, metal_top = metal_bottom - extra, metal_top + extra
    metal = builder.box(top_layer, x - width / 2, metal_bottom, x + width / 2, metal_top)
    if cut == "Via1":
        builder.box("Metal1", x - width / 2, metal_bottom, x + width / 2, metal_top)
    if lower and cut == "Cont":
        lower_bottom, lower_top = bottom - below, bottom + span + below
        if area:
            least = r["Act.d"] if bottom_layer == "Activ" else r["Gat.e"]
            shortfall = least / (size + 2 * below) - (lower_top - lower_bottom)
            if shortfall > 0:
                extra = _grid_up(shortfall / 2, r["grid"])
                lower_bottom, lower_top = lower_bottom - extra, lower_top + extra
        builder.box(bottom_layer, x - size / 2 - below, lower_bottom, x + size / 2 + below, lower_top)
    return {"cuts": cuts, "metal": metal}


def _grid(value, grid):
    return round(round(value / grid) * grid, 4)


def _grid_up(value, grid):
    return round(math.ceil(value / grid - 1e-9) * grid, 4)


# ----------------------------------------------------------------------------
# Finger stack
# ----------------------------------------------------------------------------


def stack_pitch(rules, length, stack):
    """Distance from one contact column to the next across one finger."""
    return round(rules["Cnt.a"] + 2 * rules["Cnt.f"] + stack * length
                 + (stack - 1) * rules["Gat.b"], 4)


def check_stack(builder, kind, width, length, fingers, stack):
    kind = params.choice("type", kind, ("n", "p"))
    w = params.length("w", width, step=params.WIDTH_STEP_UM)
    l = params.length("l", length, least=builder.rules["Gat.a"], most=GREATEST_LENGTH)
    n = params.count("fingers", fingers, least=1, most=GREATEST_FINGERS)
    s = params.count("stack", stack, least=1, most=GREATEST_STACK)
    least = builder.rules["Cnt.a"] + 2 * builder.rules["Cnt.c"]
    most = builder.row.nmos_width_max if kind == "n" else builder.row.pmos_width_max
    if w < least - 1e-9:
        raise ParameterError(f"w = {width!r}: below {least:.2f}u, the least contacted finger")
    if w > most + 1e-9:
        raise ParameterError(f"w = {width!r}: above {most:.2f}u, the {kind.upper()}MOS band of the row")
    return kind, w, l, n, s


def gate_end(rules, w, l):
    """Poly added at each gate end so that a gate alone meets Gat.e."""
    shortfall = rules["Gat.e"] / l - (w + 2 * rules["Gat.c"])
    return _grid_up(shortfall / 2, rules["grid"]) if shortfall > 1e-9 else 0.0


def finger_stack(builder, kind, width, length, fingers, stack, x0, implants=False, area=True,
                 gate_area=False):
    """Straight gates over one Activ strip; x0 is the strip's left edge."""
    r, row = builder.rules, builder.row
    kind, w, l, fingers, stack = check_stack(builder, kind, width, length, fingers, stack)
    end = r["Gat.c"]
    if gate_area:
        end += gate_end(r, w, l)
    if kind == "n":
        y0, y1 = row.nmos_bottom, row.nmos_bottom + w
    else:
        y0, y1 = row.pmos_top - w, row.pmos_top
    edge = r["Cnt.a"] / 2 + r["Cnt.c"]
    pitch = stack_pitch(r, l, stack)
    columns = [round(x0 + edge + index * pitch, 4) for index in range(fingers + 1)]
    gates = []
    for column in columns[:-1]:
        first = column + r["Cnt.a"] / 2 + r["Cnt.f"] + l / 2
        gates.append([round(first + index * (l + r["Gat.b"]), 4) for index in range(stack)])
    x1 = round(columns[-1] + edge, 4)

    builder.box("Activ", x0, y0, x1, y1)
    for group in gates:
        for centre in group:
            builder.box("GatPoly", centre - l / 2, y0 - end, centre + l / 2, y1 + end)
    straps = [contact_column(builder, column, y0 + r["Cnt.c"], y1 - r["Cnt.c"], area=area)["metal"]
              for column in columns]

    if implants and kind == "p":
        well = r["NW.c"]
        builder.box("NWell", x0 - well, y0 - well, x1 + well, y1 + well)
        grow = max(r["pSD.c"], r["pSD.i"])
        builder.box("pSD", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    return {"kind": kind, "w": w, "l": l, "columns": columns, "gates": gates,
            "activ": (x0, y0, x1, y1), "straps": straps}


# ----------------------------------------------------------------------------
# Rail pair
# ----------------------------------------------------------------------------


def rail_pair(builder, sites, implant="pmos"):
    """Rails, NWell, pSD and boundary of a cell so many sites wide."""
    r, row = builder.rules, builder.row
    sites = params.count("width", sites, least=1, most=GREATEST_SITES)
    implant = params.choice("implant", implant, ("pmos", "tap"))
    width = round(sites * row.site_width, 4)
    half = row.rail_width / 2
    vss = builder.box("Metal1", 0, -half, width, half)
    vdd = builder.box("Metal1", 0, row.height - half, width, row.height + half)
    builder.pin("VSS", vss)
    builder.pin("VDD", vdd)
    builder.box("NWell", -row.nwell_overhang, row.nwell_bottom, width + row.nwell_overhang, row.height)
    if implant == "pmos":
        builder.box("pSD", 0, row.psd_bottom, width, row.height)
    else:
        builder.box("pSD", 0, row.tap_psd_bottom, width, row.psd_bottom - r["pSD.b"])
        builder.box("pSD", 0, row.tap_psd_top, width, row.height)
    builder.box("prBoundary", 0, 0, width, row.height)
    return {"width": width, "vss": vss, "vdd": vdd}


# ----------------------------------------------------------------------------
# Tap strip
# ----------------------------------------------------------------------------


def tap_strip(builder, sites):
    """N+ tie in the NWell to VDD and P+ tie to VSS, across the cell."""
    r, row = builder.rules, builder.row
    sites = params.count("width", sites, least=2, most=GREATEST_SITES)
    width = round(sites * row.site_width, 4)
    x0, x1 = row.side_inset, round(width - row.side_inset, 4)
    pitch = r["Cnt.a"] + r["Cnt.b"]
    usable = x1 - x0 - 2 * r["Cnt.c"]
    cuts = int(math.floor((usable - r["Cnt.a"]) / pitch + 1e-9)) + 1
    span = (cuts - 1) * pitch
    centres = [round(width / 2 - span / 2 + index * pitch, 4) for index in range(cuts)]
    half = row.rail_width / 2
    ties = {}
    for net, (y0, y1) in (("VSS", row.ptie), ("VDD", row.ntie)):
        builder.box("Activ", x0, y0, x1, y1)
        middle = (y0 + y1) / 2
        for centre in centres:
            builder.box("Cont", centre - r["Cnt.a"] / 2, middle - r["Cnt.a"] / 2,
                        centre + r["Cnt.a"] / 2, middle + r["Cnt.a"] / 2)
        low = middle - r["Cnt.a"] / 2 - r["M1.c1"]
        high = middle + r["Cnt.a"] / 2 + r["M1.c1"]
        left = centres[0] - r["Cnt.a"] / 2 - r["M1.c1"]
        right = centres[-1] + r["Cnt.a"] / 2 + r["M1.c1"]
        if net == "VSS":
            ties[net] = builder.box("Metal1", left, -half, right, high)
        else:
            ties[net] = builder.box("Metal1", left, low, right, row.height + half)
    return {"width": width, "cuts": cuts, "ties": ties}
