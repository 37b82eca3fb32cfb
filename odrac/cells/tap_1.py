# ============================================================================
# tap_1.py  Well and substrate tie cell
# ============================================================================

from odrac import primitives
from odrac.layout import Builder

SITES = 2


def build():
    builder = Builder("tap_1")
    primitives.rail_pair(builder, SITES, implant="tap")
    primitives.tap_strip(builder, SITES)
    return builder
