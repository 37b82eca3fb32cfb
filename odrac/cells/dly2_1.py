# ============================================================================
# dly2_1.py  Cascaded-inverter delay, long-channel first stage
# ============================================================================

from odrac.cells.common import Cmos

SITES = 6

# ----------------------------------------------------------------------------
# Devices          wn      wp      l
# ----------------------------------------------------------------------------

SLOW_STAGE   = ("0.30u", "0.60u", "0.50u")
OUTPUT_STAGE = ("0.50u", "1.00u", "0.13u")


def build():
    cell = Cmos("dly2_1", SITES)
    r, row = cell.rules, cell.row
    space = r["Act.b"]

    # slow stage, A to mid
    slow = cell.strip(row.side_inset, *SLOW_STAGE)
    cell.to_rails(slow, 0)
    cell.output(slow, 1)
    gate = slow["gates"][0]
    left, right = cell.track_pad(1)
    cell.gate_contact(gate, gate, gate, metal_from=left, metal_to=right)
    cell.pin("A", row.track_x(1), row.gate_center)

    # output stage, mid to X
    out = cell.strip(slow["right"] + space, *OUTPUT_STAGE)
    cell.to_rails(out, 0)
    source = out["columns"][0]
    cell.gate_contact(source, source, out["gates"][0])
    cell.link(slow["columns"][1], source)
    cell.output(out, 1, track=5)
    cell.pin("X", row.track_x(5), row.gate_center)
    return cell.finish()
