# ============================================================================
# cms_wtx_1.py  Weak driver of the current-mode link
# ============================================================================

from odrac.cells.grid import GridCell

SITES = 45
FINGERS = 6

# ----------------------------------------------------------------------------
# Devices          w        l
# ----------------------------------------------------------------------------

INPUT_N      = ("0.40u", "0.13u")
INPUT_P      = ("0.80u", "0.13u")
STACK_N      = ("0.80u", "0.13u")
STACK_P      = ("1.33u", "0.13u")


def stack(rail):
    """Switch at the rail, line-gated device next to Z, fingers mirrored."""
    nets = [rail]
    for finger in range(FINGERS):
        nets += [["nA", "Z"], "Z"] if finger % 2 == 0 else [["Z", "nA"], rail]
    return nets


def build():
    cell = GridCell("cms_wtx_1", SITES)
    cell.device("n", 1, ["VSS", "A", "nA"], *INPUT_N)
    cell.device("p", 1, ["VDD", "A", "nA"], *INPUT_P)

    # Each stack stands in one band, so nA crosses the NMOS stack in the
    # empty PMOS band on its way to the PMOS switches.
    cell.device("n", 5, stack("VSS"), *STACK_N)
    cell.device("p", 25, stack("VDD"), *STACK_P)

    cell.pin("A", 2, 3)
    cell.pin("Z", 23, 4)
    cell.route(["nA", "Z", "A"])
    return cell.finish()
