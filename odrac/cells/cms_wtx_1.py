# ============================================================================
# cms_wtx_1.py  Weak driver of the current-mode link
# ============================================================================

from odrac.cells.grid import GridCell

SITES = 24
FINGERS = 6
ROUNDS = 60

# ----------------------------------------------------------------------------
# Devices          w        l
# ----------------------------------------------------------------------------

# The stacks leave rows 3 and 4 between the bands to the gate contacts and the
# wires that cross them: NMOS at most 0.72 um, PMOS at most 1.13 um.
INPUT_N      = ("0.40u", "0.13u")
INPUT_P      = ("0.80u", "0.13u")
STACK_N      = ("0.72u", "0.13u")
STACK_P      = ("1.13u", "0.13u")

NETS = ("nA", "Z", "A")


def stack(rail):
    """Fingers mirrored about Z and rail columns, a Z column at each end."""
    nets = ["Z"]
    for finger in range(FINGERS):
        nets += [["Z", "nA"], rail] if finger % 2 == 0 else [["nA", "Z"], "Z"]
    return nets


def build(nets=NETS):
    cell = GridCell("cms_wtx_1", SITES)
    cell.device("n", 1, ["nA", "A", "VSS"], *INPUT_N)
    cell.device("p", 1, ["nA", "A", "VDD"], *INPUT_P)

    # Both stacks stand on the same lines with the same gate nets, so every
    # gate is one straight column through both bands, as in an inverter. nA
    # and Z change rows where they cross each other between the bands.
    cell.device("n", 5, stack("VSS"), *STACK_N)
    cell.device("p", 5, stack("VDD"), *STACK_P)

    cell.pin("A", 2, 3)
    cell.pin("Z", 11, 2)
    cell.route(list(nets), ROUNDS)
    return cell.finish()
