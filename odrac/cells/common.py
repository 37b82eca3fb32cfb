# ============================================================================
# common.py  Wiring shared by the static CMOS cells
# ============================================================================

from odrac import primitives
from odrac.layout import Builder


def snap(value, grid):
    return round(round(value / grid) * grid, 4)


def between(cell, net, low, high, grid):
    """A contact centre on the grid halfway between two edges."""
    if low > high + 1e-9:
        raise ValueError(f"{cell}: no room for the {net} contact ({low:.3f} to {high:.3f} um)")
    return snap((low + high) / 2, grid)


class Cmos:
    """A row cell of complementary strips whose gates run through the band."""

    def __init__(self, name, sites):
        self.builder = Builder(name)
        self.rules, self.row = self.builder.rules, self.builder.row
        self.frame = primitives.rail_pair(self.builder, sites)
        self.width = self.frame["width"]
        self.pins = {}

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    def strip(self, x0, wn, wp, length, fingers=1):
        """NMOS and PMOS finger stacks on one x, gates joined across the band.

        length may instead be a tuple of one length a finger, left to right.
        """
        if isinstance(length, tuple):
            n = self._mixed_stack("n", wn, length, x0)
            p = self._mixed_stack("p", wp, length, x0)
        else:
            n = primitives.finger_stack(self.builder, "n", wn, length, fingers, 1, x0, area=False)
            p = primitives.finger_stack(self.builder, "p", wp, length, fingers, 1, x0, area=False)
        lengths = n["lengths"] if isinstance(length, tuple) else (n["l"],) * fingers
        for group, l in zip(n["gates"], lengths):
            for centre in group:
                self.builder.box("GatPoly", centre - l / 2, n["activ"][3], centre + l / 2, p["activ"][1])
        return {"n": n, "p": p, "columns": n["columns"], "gates": [g[0] for g in n["gates"]],
                "l": n["l"], "lengths": lengths, "right": n["activ"][2]}

    def _mixed_stack(self, kind, width, lengths, x0):
        """One Activ strip whose single-gate fingers differ in length."""
        b, r, row = self.builder, self.rules, self.row
        checked = [primitives.check_stack(b, kind, width, l, 1, 1) for l in lengths]
        w, lengths = checked[0][1], tuple(item[2] for item in checked)
        if kind == "n":
            y0, y1 = row.nmos_bottom, row.nmos_bottom + w
        else:
            y0, y1 = row.pmos_top - w, row.pmos_top
        edge = r["Cnt.a"] / 2 + r["Cnt.c"]
        columns, gates = [round(x0 + edge, 4)], []
        for l in lengths:
            gates.append([round(columns[-1] + r["Cnt.a"] / 2 + r["Cnt.f"] + l / 2, 4)])
            columns.append(round(columns[-1] + primitives.stack_pitch(r, l, 1), 4))
        x1 = round(columns[-1] + edge, 4)

        b.box("Activ", x0, y0, x1, y1)
        for (centre,), l in zip(gates, lengths):
            b.box("GatPoly", centre - l / 2, y0 - r["Gat.c"], centre + l / 2, y1 + r["Gat.c"])
        straps = [primitives.contact_column(b, column, y0 + r["Cnt.c"], y1 - r["Cnt.c"], area=False)["metal"]
                  for column in columns]
        return {"kind": kind, "w": w, "l": lengths, "lengths": lengths, "columns": columns,
                "gates": gates, "activ": (x0, y0, x1, y1), "straps": straps}

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    def inverter_pair(self, x0, wn, wp, length):
        """Two inverters on a two-finger strip around a shared rail column."""
        pair = self.strip(x0, wn, wp, length, fingers=2)
        self.to_rails(pair, 1)
        self.output(pair, 0)
        self.output(pair, 2)
        return pair

    def to_rails(self, strip, index):
        """Source column to VSS below and VDD above."""
        b, row = self.builder, self.row
        half = self.rules["Cnt.a"] / 2
        x = strip["columns"][index]
        b.box("Metal1", x - half, 0, x + half, strip["n"]["straps"][index][3])
        b.box("Metal1", x - half, strip["p"]["straps"][index][1], x + half, row.height)

    def output(self, strip, index, track=None):
        """Drain column joined across the band, widened over a Metal2 track."""
        b, r = self.builder, self.rules
        half = r["Cnt.a"] / 2
        x = strip["columns"][index]
        bottom = strip["n"]["straps"][index][1]
        top = strip["p"]["straps"][index][3]
        left, right = x - half, x + half
        if track is not None:
            t = self.row.track_x(track)
            reach = r["V1.a"] / 2 + r["V1.c"]
            left, right = min(left, t - reach), max(right, t + reach)
        return b.box("Metal1", left, bottom, right, top)

    def gate_contact(self, x, poly_from, poly_to, metal_from=None, metal_to=None):
        """Poly pad and contact in the band at x; Metal1 pad spans the given x range."""
        r, y = self.rules, self.row.gate_center
        self.poly_contact(x, y, poly_from, poly_to)
        end = r["Cnt.a"] / 2 + r["M1.c1"]
        left = x - end if metal_from is None else min(metal_from, x - end)
        right = x + end if metal_to is None else max(metal_to, x + end)
        return self.builder.box("Metal1", left, y - end, right, y + end)

    def poly_contact(self, x, y, poly_from, poly_to):
        """Cont on a poly pad at (x, y), the pad stretched from poly_from to poly_to."""
        b, r = self.builder, self.rules
        cut = r["Cnt.a"] / 2
        pad = cut + r["Cnt.d"]
        b.box("GatPoly", min(poly_from, x - pad), y - pad, max(poly_to, x + pad), y + pad)
        return b.box("Cont", x - cut, y - cut, x + cut, y + cut)

    def link(self, x0, x1):
        """Metal1 across the band between two columns."""
        r, y = self.rules, self.row.gate_center
        end = r["Cnt.a"] / 2 + r["M1.c1"]
        return self.builder.box("Metal1", x0, y - end, x1, y + end)

    def track_pad(self, track):
        """Metal1 x range that holds a Via1 on the given Metal2 track."""
        r = self.rules
        t = self.row.track_x(track)
        reach = r["V1.a"] / 2 + r["V1.c1"]
        return t - reach, t + reach

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    def pin(self, name, x, y, box=None):
        """Pin at (x, y), on the given rectangle of its Metal1 or on a Via1 landing box."""
        self.pins[name] = (x, y, box)

    def finish(self):
        """One pin box under each label: the given one, or where a Via1 lands, upright or across."""
        r = self.rules
        narrow, wide = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
        for name, (x, y, box) in self.pins.items():
            if box is None:
                self.builder.pin_box(name, x, y, ((narrow, wide), (wide, narrow)))
            else:
                self.builder.pin(name, box)
        return self.builder
