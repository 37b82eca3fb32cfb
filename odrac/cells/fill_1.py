# ============================================================================
# fill_1.py  One-site filler that carries rails and wells
# ============================================================================

from odrac import primitives
from odrac.layout import Builder

SITES = 1


def build():
    builder = Builder("fill_1")
    primitives.rail_pair(builder, SITES)
    return builder
