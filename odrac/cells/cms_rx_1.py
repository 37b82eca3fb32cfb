# ============================================================================
# cms_rx_1.py  Shorted-inverter termination and amplifier receiver
# ============================================================================

from odrac.cells.common import Cmos

SITES = 8

# ----------------------------------------------------------------------------
# Devices          wn      wp      l
# ----------------------------------------------------------------------------

TERMINATION  = ("0.40u", "0.80u", "0.13u")
OUTPUT_STAGE = ("0.50u", "1.00u", "0.13u")


def build():
    cell = Cmos("cms_rx_1", SITES)
    r, row = cell.rules, cell.row

    # termination and amplifier share one strip so their thresholds track
    pair = cell.strip(row.side_inset, *TERMINATION, fingers=4)
    columns, gates = pair["columns"], pair["gates"]
    for index in (0, 2, 4):
        cell.to_rails(pair, index)
    cell.output(pair, 1, track=2)
    cell.output(pair, 3)
    cell.gate_contact(columns[1], gates[0] - pair["l"] / 2, gates[3] + pair["l"] / 2)
    cell.pin("A", row.track_x(2), row.gate_center)

    # output inverter on the amplifier output
    out = cell.strip(pair["right"] + r["Act.b"], *OUTPUT_STAGE)
    cell.to_rails(out, 0)
    source = out["columns"][0]
    cell.gate_contact(source, source, out["gates"][0])
    cell.link(columns[3], source)
    cell.output(out, 1, track=7)
    cell.pin("Y", row.track_x(7), row.gate_center)
    return cell.finish()
