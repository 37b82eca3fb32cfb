# ============================================================================
# dlyp4_1.py  Four-tap delay line with a transmission-gate mux
# ============================================================================

from odrac.cells.grid import GridCell

SITES  = 66
ROUNDS = 60

# ----------------------------------------------------------------------------
# Devices          wn       wp       l
# ----------------------------------------------------------------------------

# A PMOS of 0.30 um keeps its gate contact on row 6 and leaves row 5 to the
# router, which the mux needs. The output stage has two fingers of OUTPUT.
CHAIN        = ("0.30u", "0.70u", "0.20u")
PASS         = ("0.30u", "0.30u", "0.13u")
SELECT       = ("0.30u", "0.30u", "0.13u")
OUTPUT       = ("0.80u", "0.60u", "0.13u")

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Strips from left to right, each followed by a spare line, and a number adds
# that many more. Each level-1 pair has its own select inverter, so only S0
# runs between the pairs, and inverters 6 and 7 stand apart because three
# nets pass them.
PLAN = (
    # output inverter and level 2
    (OUTPUT, "X mo VSS mo X",     "X mo VDD mo X"),
    (PASS,   "mo s1b m0",         "mo S1 m0"),
    (SELECT, "VSS S1 s1b",        "VDD S1 s1b"),
    # level 1 for n5 and n7, sharing m1 with level 2
    (PASS,   "mo S1 m1 S0 n7",    "mo s1b m1 s0b1 n7"),
    (SELECT, "VSS S0 s0b1",       "VDD S0 s0b1"),
    1,
    (PASS,   "m1 s0b1 n5",        "m1 S0 n5"),
    1,
    # inverters 7 to 4
    (CHAIN,  "n7 n6 VSS",         "n7 n6 VDD"),
    (CHAIN,  "VSS n5 n6",         "VDD n5 n6"),
    (CHAIN,  "n5 n4 VSS n3 n4",   "n5 n4 VDD n3 n4"),
    # level 1 for n1 and n3
    (PASS,   "m0 S0 n3",          "m0 s0b0 n3"),
    (SELECT, "VSS S0 s0b0",       "VDD S0 s0b0"),
    (PASS,   "m0 s0b0 n1",        "m0 S0 n1"),
    # inverters 3 to 1
    (CHAIN,  "n3 n2 VSS n1 n2",   "n3 n2 VDD n1 n2"),
    (CHAIN,  "n1 A VSS",          "n1 A VDD"),
)

PINS = {"X": (1, 4), "S1": (12, 3), "S0": (18, 3), "A": (64, 3)}

# selects first, they reach the most gates
NETS = ("S0", "S1", "s0b0", "s0b1", "s1b", "m0", "m1", "mo",
        "n1", "n2", "n3", "n4", "n5", "n6", "n7", "A", "X")


def build(nets=NETS):
    cell = GridCell("dlyp4_1", SITES)
    line = 1
    for entry in PLAN:
        if isinstance(entry, int):
            line += entry
            continue
        (wn, wp, l), nmos, pmos = entry
        cell.device("n", line, nmos.split(), wn, l)
        cell.device("p", line, pmos.split(), wp, l)
        line += len(nmos.split()) + 1

    for name, (line, row) in PINS.items():
        cell.pin(name, line, row)
    cell.route(list(nets), ROUNDS)
    return cell.finish()
