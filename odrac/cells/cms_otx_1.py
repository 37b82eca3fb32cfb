# ============================================================================
# cms_otx_1.py  Dynamic-overdrive strong driver of the current-mode link
# ============================================================================

from odrac.cells.grid import GridCell

SITES = 39

# ----------------------------------------------------------------------------
# Devices          w        l
# ----------------------------------------------------------------------------

FEEDBACK_N   = ("0.40u", "0.13u")
FEEDBACK_P   = ("0.80u", "0.13u")
NAND         = ("0.40u", "0.35u")
NOR_N        = ("0.40u", "0.50u")
NOR_P        = ("0.80u", "0.35u")
OUTPUT_N     = ("0.80u", "0.13u")
OUTPUT_P     = ("1.33u", "0.13u")


def build():
    cell = GridCell("cms_otx_1", SITES)

    # NAND2 (A, fb) to the pull-up gate pg
    cell.device("n", 1, ["VSS", "A", "xn", "fb", "pg"], *NAND)
    cell.device("p", 1, ["VDD", "A", "pg", "fb", "VDD"], *NAND)

    # The output devices and the feedback inverter stand in one band each, so
    # the empty band beside them carries fb and A between the two gates.
    cell.device("p", 7, ["VDD", "pg", "Z", "pg", "VDD"], *OUTPUT_P)
    cell.device("p", 13, ["VDD", "Z", "fb"], *FEEDBACK_P)
    cell.device("n", 17, ["fb", "Z", "VSS"], *FEEDBACK_N)
    cell.device("n", 21, ["VSS", "ng", "Z", "ng", "VSS", "ng", "Z"], *OUTPUT_N)

    # NOR2 (A, fb) to the pull-down gate ng, series PMOS in two fingers
    cell.device("n", 29, ["VSS", "A", "ng", "fb", "VSS"], *NOR_N)
    cell.device("p", 29, ["VDD", "A", "xp", "fb", "ng", "fb", "xq", "A", "VDD"], *NOR_P)

    cell.pin("A", 2, 3)
    cell.pin("Z", 9, 2)
    cell.route(["Z", "fb", "pg", "ng", "A"])
    return cell.finish()
