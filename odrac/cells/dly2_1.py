# ============================================================================
# dly2_1.py  Cascaded-inverter delay, long-channel first stage
# ============================================================================

from odrac.cells.common import Cmos

SITES = 7

# ----------------------------------------------------------------------------
# Devices            wn      wp      l
# ----------------------------------------------------------------------------

# Two output NMOS fingers set the fall slew. The output PMOS is kept narrower
# than the NMOS so that rise and fall delays stay within 5% at both corners.
SLOW_STAGE     = ("0.30u", "0.46u", "0.55u")
OUTPUT_STAGE   = ("0.80u", "0.50u", "0.13u")
OUTPUT_FINGERS = 2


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
    # X meets track 5 with Metal1 space on both sides only for slow-stage
    # lengths from 0.525 to 0.79 um in seven sites.
    out = cell.strip(slow["right"] + space, *OUTPUT_STAGE, fingers=OUTPUT_FINGERS)
    cell.to_rails(out, 0)
    cell.to_rails(out, 2)
    source = out["columns"][0]
    cell.gate_contact(source, source, out["gates"][-1])
    cell.link(slow["columns"][1], source)
    cell.output(out, 1, track=5)
    cell.pin("X", row.track_x(5), row.gate_center)
    return cell.finish()
