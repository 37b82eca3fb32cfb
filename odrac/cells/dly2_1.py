# ============================================================================
# dly2_1.py  Four-inverter delay, narrow first pair
# ============================================================================

from odrac.cells.common import Cmos, between, snap

SITES = 7

# ----------------------------------------------------------------------------
# Devices            wn      wp      l
# ----------------------------------------------------------------------------

# Each pair shares one strip and so its widths. Only the third stage has a
# long channel, and rise and fall then stay within 2% at all three corners.
NARROW_PAIR    = ("0.30u", "0.60u", "0.13u")
WIDE_PAIR      = ("0.80u", "1.25u", ("0.275u", "0.13u"))

A_TRACK = 2
X_TRACK = 6


def build():
    cell = Cmos("dly2_1", SITES)
    b, r, row = cell.builder, cell.rules, cell.row
    cut = r["Cnt.a"] / 2
    pad = cut + r["Cnt.d"]
    end = cut + r["M1.c1"]
    # a cut whose Metal1 meets a column's strap at M1.b
    beside = 2 * cut + r["M1.b"]

    # ------------------------------------------------------------------------
    # Narrow pair: A to n1 to n2
    # ------------------------------------------------------------------------

    narrow = cell.inverter_pair(row.side_inset, *NARROW_PAIR)
    n1, _, n2 = narrow["columns"]
    gate_a, gate_n1 = narrow["gates"]
    half = narrow["l"] / 2

    # A is contacted below n1, clear of the rail strap. Its Via1 landing on
    # track 2 stands on end, which keeps it M1.b from the n2 column.
    landing_x = r["V1.a"] / 2 + r["V1.c"]
    landing_y = r["V1.a"] / 2 + r["V1.c1"]
    x_a = n1 + beside
    y_a = snap(max(narrow["n"]["activ"][3] + r["Cnt.e"] + cut,
                    narrow["n"]["straps"][1][3] + r["M1.b"] + landing_y), r["grid"])
    cell.poly_contact(x_a, y_a, gate_a - half, gate_a)
    b.box("Metal1", x_a - cut, y_a - landing_y, row.track_x(A_TRACK) + landing_x, y_a + landing_y)

    # n1 is contacted above A's pad, Gat.b clear of it
    x_n1 = n2 - beside
    y_n1 = snap(y_a + 2 * pad + r["Gat.b"], r["grid"])
    if x_n1 - pad < gate_a + half + r["Gat.b"] - 1e-9:
        raise ValueError("dly2_1: the n1 contact comes under Gat.b of gate A")
    cell.poly_contact(x_n1, y_n1, gate_n1, gate_n1 + half)
    b.box("Metal1", x_n1 - cut, y_n1 - end, x_n1 + cut, y_n1 + end)
    b.box("Metal1", n1, y_n1 - cut, x_n1 + cut, y_n1 + cut)

    # ------------------------------------------------------------------------
    # Wide pair: n2 to n3 to X
    # ------------------------------------------------------------------------

    wide = cell.strip(narrow["right"] + r["Act.b"], *WIDE_PAIR)
    n3, _, output = wide["columns"]
    gate_n2, gate_n3 = wide["gates"]
    long_half, short_half = wide["lengths"][0] / 2, wide["lengths"][1] / 2
    cell.to_rails(wide, 1)
    cell.output(wide, 0)
    cell.output(wide, 2)

    # n2 reaches its gate on a poly strap under the n3 column, from a contact
    # beside the n2 column
    x_n2 = between("dly2_1", "n2", gate_n1 + half + r["Gat.b"] + pad, n3 - beside, r["grid"])
    # the long gate's centre lies on half the grid, so the strap stops on the
    # grid inside that gate
    cell.poly_contact(x_n2, row.gate_center, x_n2, snap(gate_n2, r["grid"]))
    cell.link(n2, x_n2 + cut)

    # n3 to the short gate
    low = gate_n2 + long_half + r["Gat.b"] + pad
    x_n3 = between("dly2_1", "n3", low, output - beside, r["grid"])
    cell.poly_contact(x_n3, row.gate_center, x_n3, gate_n3 + short_half)
    cell.link(n3, x_n3 + cut)

    # X meets track 6 over its NMOS strap only, as the n3 contact takes the band
    strap = wide["n"]["straps"][2]
    landing = (row.track_x(X_TRACK) - landing_x, strap[1], strap[2], strap[3])
    b.box("Metal1", *landing)

    cell.pin("A", row.track_x(A_TRACK), y_a)
    cell.pin("X", row.track_x(X_TRACK), (strap[1] + strap[3]) / 2, box=landing)
    return cell.finish()
