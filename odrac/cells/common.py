# ============================================================================
# common.py  Wiring shared by the static CMOS cells
# ============================================================================

from odrac import primitives
from odrac.layout import Builder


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
        """NMOS and PMOS finger stacks on one x, gates joined across the band."""
        b, r = self.builder, self.rules
        n = primitives.finger_stack(b, "n", wn, length, fingers, 1, x0, area=False)
        p = primitives.finger_stack(b, "p", wp, length, fingers, 1, x0, area=False)
        l = n["l"]
        for group in n["gates"]:
            for centre in group:
                b.box("GatPoly", centre - l / 2, n["activ"][3], centre + l / 2, p["activ"][1])
        return {"n": n, "p": p, "columns": n["columns"], "gates": [g[0] for g in n["gates"]],
                "l": l, "right": n["activ"][2]}

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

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
        b, r, y = self.builder, self.rules, self.row.gate_center
        cut = r["Cnt.a"] / 2
        pad = cut + r["Cnt.d"]
        b.box("GatPoly", min(poly_from, x - pad), y - pad, max(poly_to, x + pad), y + pad)
        b.box("Cont", x - cut, y - cut, x + cut, y + cut)
        end = cut + r["M1.c1"]
        left = x - end if metal_from is None else min(metal_from, x - end)
        right = x + end if metal_to is None else max(metal_to, x + end)
        return b.box("Metal1", left, y - end, right, y + end)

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

    def pin(self, name, x, y):
        self.pins[name] = (x, y)

    def finish(self):
        """Copy each pinned Metal1 net onto Metal1.pin and label it."""
        for name, (x, y) in self.pins.items():
            self.builder.pin_net(name, x, y)
        return self.builder
