# ============================================================================
# cms_rx_1.py  Shorted-inverter termination and amplifier receiver
# ============================================================================

from odrac.cells.common import Cmos, between

SITES = 11

# ----------------------------------------------------------------------------
# Devices          wn      wp      l
# ----------------------------------------------------------------------------

# The gain pair has the N:P ratio of the termination, so both its thresholds
# sit at the termination point.
TERMINATION  = ("0.40u", "0.80u", "0.13u")
GAIN_PAIR    = ("0.40u", "0.80u", "0.13u")
OUTPUT_STAGE = ("0.50u", "1.00u", "0.13u")

Y_TRACK = 10


def build():
    cell = Cmos("cms_rx_1", SITES)
    r, row = cell.rules, cell.row
    cut = r["Cnt.a"] / 2
    pad = cut + r["Cnt.d"]
    # a cut whose Metal1 meets a column's strap at M1.b
    beside = 2 * cut + r["M1.b"]

    # ------------------------------------------------------------------------
    # Termination and amplifier: A to amp
    # ------------------------------------------------------------------------

    # termination and amplifier share one strip so their thresholds track
    pair = cell.strip(row.side_inset, *TERMINATION, fingers=4)
    columns, gates = pair["columns"], pair["gates"]
    for index in (0, 2, 4):
        cell.to_rails(pair, index)
    cell.output(pair, 1, track=2)
    cell.output(pair, 3)
    cell.gate_contact(columns[1], gates[0] - pair["l"] / 2, gates[3] + pair["l"] / 2)
    cell.pin("A", row.track_x(2), row.gate_center)

    # ------------------------------------------------------------------------
    # Gain pair: amp to s0 to s1
    # ------------------------------------------------------------------------

    gain = cell.inverter_pair(pair["right"] + r["Act.b"], *GAIN_PAIR)
    s0, _, s1 = gain["columns"]
    gate_amp, gate_s0 = gain["gates"]
    half = gain["l"] / 2

    # amp reaches its gate on a poly strap under the s0 column, from a contact
    # between the pair strip and the s0 column
    low = gates[3] + pair["l"] / 2 + r["Gat.b"] + pad
    x_amp = between("cms_rx_1", "amp", low, s0 - beside, r["grid"])
    cell.poly_contact(x_amp, row.gate_center, x_amp, gate_amp)
    cell.link(columns[3], x_amp + cut)

    # s0 to the second gate
    x_s0 = between("cms_rx_1", "s0", gate_amp + half + r["Gat.b"] + pad, s1 - beside, r["grid"])
    cell.poly_contact(x_s0, row.gate_center, x_s0, gate_s0 + half)
    cell.link(s0, x_s0 + cut)

    # ------------------------------------------------------------------------
    # Output inverter on s1
    # ------------------------------------------------------------------------

    out = cell.strip(gain["right"] + r["Act.b"], *OUTPUT_STAGE)
    cell.to_rails(out, 0)
    source = out["columns"][0]

    # The gate contact on the source column has Metal1 on its s1 side only,
    # so that it keeps M1.b from the Y landing on its track.
    cell.poly_contact(source, row.gate_center, source, out["gates"][0])
    cell.link(s1, source + cut)
    cell.output(out, 1, track=Y_TRACK)
    cell.pin("Y", row.track_x(Y_TRACK), row.gate_center)
    return cell.finish()
