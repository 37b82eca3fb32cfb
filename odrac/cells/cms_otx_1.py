# ============================================================================
# cms_otx_1.py  Dynamic-overdrive strong driver of the current-mode link
# ============================================================================

from odrac.cells.grid import GridCell

SITES  = 26
ROUNDS = 40

# ----------------------------------------------------------------------------
# Devices          w        l
# ----------------------------------------------------------------------------

FEEDBACK_N   = ("0.40u", "0.13u")
FEEDBACK_P   = ("0.80u", "0.13u")
NAND         = ("0.40u", "0.35u")
NOR_N        = ("0.40u", "0.50u")
NOR_P        = ("0.80u", "0.35u")
OUTPUT_N     = ("0.80u", "0.13u")
OUTPUT_P     = FEEDBACK_P

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# The output stage stands at the left end, so no other net has to cross it.
# The feedback PMOS heads the output PMOS strip and Z reaches its gate inside
# the strip. A shared strip has one width, so the three output PMOS fingers
# are 0.80 um like the feedback PMOS. The NAND2 and the NOR2 follow in the
# PMOS band. The feedback NMOS stands beside the output NMOS, and the NAND2
# and NOR2 NMOS share a VSS column under the NOR2 PMOS.
#
# line 1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  16  17  18  19  20  21  22  23  24  25
# PMOS fb  Z   VDD pg  Z   pg  VDD pg  Z   .   VDD fb  pg  A   VDD .   VDD A   xp  fb  ng  fb  xq  A   VDD
# NMOS .   .   VSS ng  Z   ng  VSS ng  Z   .   .   VSS Z   fb  .   pg  fb  xn  A   VSS A   ng  fb  VSS .

PINS = {"A": (22, 3), "Z": (9, 3)}

# committed routing order
NETS = ("Z", "fb", "pg", "ng", "A")


def build(nets=NETS):
    cell = GridCell("cms_otx_1", SITES)

    # output stage and feedback inverter
    cell.device("p", 1, ["fb", "Z", "VDD", "pg", "Z", "pg", "VDD", "pg", "Z"], *OUTPUT_P)
    cell.device("n", 3, ["VSS", "ng", "Z", "ng", "VSS", "ng", "Z"], *OUTPUT_N)
    cell.device("n", 12, ["VSS", "Z", "fb"], *FEEDBACK_N)

    # NAND2 (A, fb) to the pull-up gate pg
    cell.device("p", 11, ["VDD", "fb", "pg", "A", "VDD"], *NAND)
    cell.device("n", 16, ["pg", "fb", "xn", "A", "VSS"], *NAND)

    # NOR2 (A, fb) to the pull-down gate ng, series PMOS in two fingers
    cell.device("p", 17, ["VDD", "A", "xp", "fb", "ng", "fb", "xq", "A", "VDD"], *NOR_P)
    cell.device("n", 20, ["VSS", "A", "ng", "fb", "VSS"], *NOR_N)

    for name, (line, row) in PINS.items():
        cell.pin(name, line, row)
    cell.route(nets, ROUNDS)
    return cell.finish()
