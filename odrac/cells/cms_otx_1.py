# ============================================================================
# cms_otx_1.py  Dynamic-overdrive strong driver of the current-mode link
# ============================================================================

from odrac.cells.grid import GridCell

SITES  = 28
ROUNDS = 40

# ----------------------------------------------------------------------------
# Devices          w        l
# ----------------------------------------------------------------------------

FEEDBACK_N   = ("0.80u", "0.13u")
FEEDBACK_P   = ("0.80u", "0.13u")     # two fingers
NAND         = ("0.40u", "0.35u")
NOR_N        = ("0.40u", "0.50u")
NOR_P        = ("0.80u", "0.35u")
OUTPUT_N     = ("0.80u", "0.13u")
OUTPUT_P     = FEEDBACK_P

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# The output stage stands at the left end, so no other net has to cross it.
# The two feedback PMOS fingers head the output PMOS strip and share its
# first VDD column. Their first Z gate runs on into the feedback NMOS, one
# 0.80 um finger. A shared strip has one width, so the three output PMOS
# fingers are 0.80 um like the feedback PMOS. The NAND2 and the NOR2 follow
# in the PMOS band, and their NMOS share a VSS column.
#
# line 1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  16  17  18  19  20  21  22  23  24  25  26  27
# PMOS VDD Z   fb  Z   VDD pg  Z   pg  VDD pg  Z   .   VDD fb  pg  A   VDD .   VDD A   xp  fb  ng  fb  xq  A   VDD
# NMOS VSS Z   fb  .   VSS ng  Z   ng  VSS ng  Z   .   .   .   .   .   .   pg  fb  xn  A   VSS A   ng  fb  VSS .

PINS = {"A": (24, 3), "Z": (11, 3)}

# committed routing order
NETS = ("Z", "fb", "pg", "ng", "A")


def build(nets=NETS):
    cell = GridCell("cms_otx_1", SITES)

    # feedback inverter and output stage
    cell.device("p", 1, ["VDD", "Z", "fb", "Z", "VDD", "pg", "Z", "pg", "VDD", "pg", "Z"], *OUTPUT_P)
    cell.device("n", 1, ["VSS", "Z", "fb"], *FEEDBACK_N)
    cell.device("n", 5, ["VSS", "ng", "Z", "ng", "VSS", "ng", "Z"], *OUTPUT_N)

    # NAND2 (A, fb) to the pull-up gate pg
    cell.device("p", 13, ["VDD", "fb", "pg", "A", "VDD"], *NAND)
    cell.device("n", 18, ["pg", "fb", "xn", "A", "VSS"], *NAND)

    # NOR2 (A, fb) to the pull-down gate ng, series PMOS in two fingers
    cell.device("p", 19, ["VDD", "A", "xp", "fb", "ng", "fb", "xq", "A", "VDD"], *NOR_P)
    cell.device("n", 22, ["VSS", "A", "ng", "fb", "VSS"], *NOR_N)

    for name, (line, row) in PINS.items():
        cell.pin(name, line, row)
    cell.route(nets, ROUNDS)
    return cell.finish()
